# Review table

The project's own table of review findings, each with the test or run that shows it and its
result: the plan's design review ("moire-trip: design review of the plan", DR1-DR8), the second
review of the plan (review cases 1 and 2), the review of the first build (B1-B6) and the review of
the plans for the drawn core (P1, P3, P5; P2 and P4 belong to the model and the trim-search
logic, not built yet). Runs are `signoff sim signoff/monitor.toml BENCH --corner C` at the commit
named in each line: up to 6d02181 on the schematic (four leaves as transistors, estimated wire
loads), from 44d4caf on the drawn core's extraction with the other three leaves' schematics; the
whole CI run's figures are in README.md ("Results").

| finding | test or run | result |
|---|---|---|
| DR1: a PMOS-input StrongARM (outputs rest low) into a NAND SR latch forces FLAG at every reset | `srlatch` holds while both outputs rest low (cells/srlatch.spice); `ramp` at tt, codes 0, 32 and 63; the plotted cycle docs/cycle.png (`make plots`) | met: cycle_ok = 1 at codes 0, 32 and 63 at tt, and at ss_cold and ff_hot too (ramp, 6d02181); FLAG steady through every comparator reset in the plotted cycle (docs/cycle.png, 6d02181). The first build met it at tt only; at the corners the NOR latch and DONE switched inside the comparator's common-mode rise, and the plot showed a 0.11 V notch on FLAG when PH1 rose: both fixed (docs/failures.md). The latch is now a NAND latch behind high-threshold inverters, DR1's second fix |
| DR2: benches carried FLAG's state from step to step | tests/test_search.py (stand-in with known T, R and window; both step orders, both starting states); `latency` and `hyst` at tt print T, compared with `ramp` | met: the search tests pass (`make test`, tests/test_search.py); T at code 32: hyst 1206.64 mV, latency 1206.64 mV, ramp 1206 mV (the ramp's 1 mV step: its trip lies in 1206-1207 mV) at tt; 1201.8 / 1201.8 / 1201 mV at ss_cold; 1214.14 / 1214.14 / 1214 mV at ff_hot (6d02181) |
| DR3: the array's arithmetic did not close | `python3 -m moire.arraycheck` reads cells/array.spice (tests/test_arraycheck.py); `ramp` at codes 0 and 63 | met: 168 / 304 / 1-32 / 8 units, C_Y 543, trip(0) 1.0857 V, trip(63) 1.3107 V, LSB 3.571 mV, window 28.57 mV (arithmetic); ramp trips at 1091.7 mV (code 0) and 1317.7 mV (code 63) at tt, 1086.7 / 1311.7 mV at ss_cold, 1098.7 / 1325.7 mV at ff_hot (6d02181) |
| DR4: the bootstrap's drive budget was too small | `boot` at ss_cold with estimated wire loads | met on the schematic: 1.483 V at VMON 1.5 V, ss_cold (budget 1.35 V, row 1.20 V) (boot, 6d02181). The extracted core is not drawn yet (pending: core_layout) |
| DR5: the SOA rule was wrong and missed M5A's stress | `soa` (own rows soa_hot at ff_hot, soa_cold at 1.98 V, -20 C) | run, not met: least margin -0.082 V at ff_hot (M5A, Vgs), -0.135 V at tt and -0.118 V at ff process at 1.98 V, -20 C (M4B, Vgd), on the bootstrap as redesigned (soa, 6d02181's cells). The plan's topology gave -0.356 V (MS, Vgs 2.34 V); two recorded attempts in docs/failures.md; the rows stay pending |
| DR6: the comparator's delay had no current budget | `supply` at tt: each supply and each block | met: 1.368 uA in all (VDD 0.669, VMON 0.699); clockgen 0.351, ctrl 0.073, core from VDD 0.235, srlatch 0.009 uA (supply, tt, 6d02181); budget 1.7 uA. No block draws static current (block benches, docs/blocks/) |
| DR7: the trip rows alone could overrun CI | docs/ci-cost.md; the whole CI measured once | measured: the whole CI of 9f7a340 took 49 minutes (2950 s) on 8 cores (SIGNOFF OPEN monitor (not signed off)), over the 30 min aim; the run before it (98f3960) timed out in the noise bench (docs/ci-cost.md) |
| DR8: the noise row tested its unsafe side once | `noise` runs A-D, each counted, at tt | met: 0 false decisions in each of runs A, B, C, D at tt, ss_cold and ff_hot (noise, 713f0ef, and the CI run of 9f7a340); each run's count is printed (false_a_inphase ... false_d_antiphase) with the total false_decisions. The thermal noise at X is an estimate (docs/noise.md) |
| Review case 1: no timing from a TRIM change to its FLAG | docs/design.md ("Trim and FLAG timing at the ports") states it; `trimstep` (own row trim_timing): TRIM set at rising edge n, FLAG read 10 ns before edge n+1, code 0 to 63 and back at VMON 1.20 V | met: FLAG 1.8 V before edge 5 (code 63's), 0 V before edge 7 (code 0's), follows = 1 at tt (713f0ef) and at tt, ss_cold and ff_hot (6d02181). The trim bench's search steps the same way. The tester's FSM and the model are not built yet: the rule stands in their pending entries |
| Review case 2: the noise bench rang VSS only in phase with VDD | `noise` runs A-D twice, VSS in phase and in antiphase with VDD (VDD - VSS rings 200 mVpp), false decisions of each run and their total | fixed: the bench makes runs A-D with VSS in phase and again in antiphase and judges the total; 0 of 160 decisions false at each of tt, ss_cold and ff_hot (noise, 713f0ef, and the CI run of 9f7a340) |
| Finding of this build: the plan's bootstrap topology over-stresses MS (VGATE - VBOT 2.34 V at ff_hot) | `soa`; docs/design.md, "Departures from the plan's device table" | M3, M4A, M4C referred to VBOT; MS within 1.98 V since; other edges still over (soa rows pending) |
| Finding of this build: S_X (w=0.42) leaves X short of VREF at the sample when its threshold is high (ss_cold, -20 C, seed 3) | `trim` at ss_cold, -20 C, seed 3, and a probe of X during track | open: trip_over_corners pending; fix with corner closing (wider, matched S_X and S_Y) |
