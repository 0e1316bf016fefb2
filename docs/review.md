# Review table

The project's own table of review findings: each finding of the plan's design review
("moire-trip: design review of the plan", DR1-DR8) and of the second review of the plan (the
person's cases of issue 4), with the test or run that shows it and its result. Runs are
`signoff sim signoff/monitor.toml BENCH --corner C` on the schematic (the four leaves as
transistors, estimated wire loads), at the commit named in each line; the whole CI run's figures
are in README.md.

| finding | test or run | result |
|---|---|---|
| DR1: a PMOS-input StrongARM (outputs rest low) into a NAND SR latch forces FLAG at every reset | `srlatch` is a NOR latch (cells/srlatch.spice); `ramp` at tt, codes 0, 32 and 63; the plotted cycle docs/cycle.png (`make plots`) | met at tt: cycle_ok = 1 at codes 0, 32 and 63 (ramp, tt, 713f0ef); FLAG steady through every comparator reset in the plotted cycle. One finding from the plot: a 0.11 V notch on FLAG when PH1 rises (see docs/failures.md) |
| DR2: benches carried FLAG's state from step to step | tests/test_search.py (stand-in with known T, R and window; both step orders, both starting states); `latency` and `hyst` at tt print T, compared with `ramp` | met: the search tests pass (`make test`); T at code 32: hyst 1206.8 mV, latency 1206.8 mV, ramp 1206 mV (the ramp's 1 mV step: its trip lies in 1206-1207 mV), all at tt, 713f0ef |
| DR3: the array's arithmetic did not close | `python3 -m moire.arraycheck` reads cells/array.spice (tests/test_arraycheck.py); `ramp` at codes 0 and 63 | met: 168 / 304 / 1-32 / 8 units, trip(0) 1.0857 V, trip(63) 1.3107 V, LSB 3.571 mV, window 28.57 mV (arithmetic); ramp at tt trips at 1091.7 mV (code 0) and 1317.7 mV (code 63) (713f0ef) |
| DR4: the bootstrap's drive budget was too small | `boot` at ss_cold with estimated wire loads | met on the schematic: 1.4995 V at VMON 1.5 V, ss_cold (budget 1.35 V, row 1.20 V) (713f0ef). The extracted core is not drawn yet (pending) |
| DR5: the SOA rule was wrong and missed M5A's stress | `soa` (own rows soa_hot at ff_hot, soa_cold at 1.98 V, -20 C) | SOA_RESULT |
| DR6: the comparator's delay had no current budget | `supply` at tt: each supply and each block | met: 1.5014 uA in all (VDD 0.788, VMON 0.713); clockgen 0.458, ctrl 0.074, core from VDD 0.257, srlatch 0.0005 uA (supply, tt, 713f0ef); budget 1.7 uA |
| DR7: the trip rows alone could overrun CI | docs/ci-cost.md; the whole CI measured once | CI_RESULT |
| DR8: the noise row tested its unsafe side once | `noise` runs A-D, each counted, at tt | NOISE_RESULT |
| Review case 1: no timing from a TRIM change to its FLAG | docs/design.md ("Trim and FLAG timing at the ports") states it; `trimstep` (own row trim_timing): TRIM set at rising edge n, FLAG read 10 ns before edge n+1, code 0 to 63 and back at VMON 1.20 V | met at tt: FLAG 1.8 V before edge 5 (code 63's), 0 V before edge 7 (code 0's), follows = 1 (trimstep, tt, 713f0ef). The trim bench's search steps the same way. The tester's FSM and the model are not built yet: the rule stands in their pending entries |
| Review case 2: the noise bench rang VSS only in phase with VDD | `noise` runs A-D twice, VSS in phase and in antiphase with VDD (VDD - VSS rings 200 mVpp), false decisions of each run and their total | NOISE2_RESULT |
