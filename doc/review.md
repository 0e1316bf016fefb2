# Review table

The project's own table of review findings, each with the test or run that shows it and its
result: the plan's design review ("moire-trip: design review of the plan", DR1-DR8), the second
review of the plan (review cases 1 and 2), the review of the first build (B1-B6), the review of
the plans for the drawn core, the model and the trim-search logic (P1-P5), and findings met while
building. Runs are `signoff sim signoff/monitor.toml BENCH --corner C` at the commit named in
each line: up to 6d02181 on the schematic (four leaves as transistors, estimated wire loads),
from 44d4caf on the drawn core's extraction with the other three leaves' schematics; the whole CI
run's figures are in README.md ("Results").

| finding | test or run | result |
|---|---|---|
| DR1: a PMOS-input StrongARM (outputs rest low) into a NAND SR latch forces FLAG at every reset | `srlatch` holds while both outputs rest low (cells/srlatch.spice); `ramp` at tt, codes 0, 32 and 63; the plotted cycle doc/cycle.png (`make plots`) | met: cycle_ok = 1 at codes 0, 32 and 63 at tt, and at ss_cold and ff_hot too (ramp, 6d02181); FLAG steady through every comparator reset in the plotted cycle (doc/cycle.png, 6d02181). The first build met it at tt only; at the corners the NOR latch and DONE switched inside the comparator's common-mode rise, and the plot showed a 0.11 V notch on FLAG when PH1 rose: both fixed (doc/failures.md). The latch is now a NAND latch behind high-threshold inverters, DR1's second fix |
| DR2: benches carried FLAG's state from step to step | tests/test_search.py (stand-in with known T, R and window; both step orders, both starting states); `latency` and `hyst` at tt print T, compared with `ramp` | met: the search tests pass (`make test`, tests/test_search.py); T at code 32: hyst 1206.64 mV, latency 1206.64 mV, ramp 1206 mV (the ramp's 1 mV step: its trip lies in 1206-1207 mV) at tt; 1201.8 / 1201.8 / 1201 mV at ss_cold; 1214.14 / 1214.14 / 1214 mV at ff_hot (6d02181) |
| DR3: the array's arithmetic did not close | `python3 -m moire.arraycheck` reads cells/array.spice (tests/test_arraycheck.py); `ramp` at codes 0 and 63 | met: 168 / 304 / 1-32 / 8 units, C_Y 543, trip(0) 1.0857 V, trip(63) 1.3107 V, LSB 3.571 mV, window 28.57 mV (arithmetic); ramp trips at 1091.7 mV (code 0) and 1317.7 mV (code 63) at tt, 1086.7 / 1311.7 mV at ss_cold, 1098.7 / 1325.7 mV at ff_hot (6d02181) |
| DR4: the bootstrap's drive budget was too small | `boot` at ss_cold with estimated wire loads | met on the schematic: 1.483 V at VMON 1.5 V, ss_cold (budget 1.35 V, row 1.20 V) (boot, 6d02181). The extracted core is not drawn yet (pending: core_layout) |
| DR5: the SOA rule was wrong and missed M5A's stress | `soa` (own rows soa_hot at ff_hot, soa_cold at 1.98 V, -20 C) | run, not met: least margin -0.082 V at ff_hot (M5A, Vgs), -0.135 V at tt and -0.118 V at ff process at 1.98 V, -20 C (M4B, Vgd), on the bootstrap as redesigned (soa, 6d02181's cells). The plan's topology gave -0.356 V (MS, Vgs 2.34 V); two recorded attempts in doc/failures.md; the rows stay pending |
| DR6: the comparator's delay had no current budget | `supply` at tt: each supply and each block | met: 1.368 uA in all (VDD 0.669, VMON 0.699); clockgen 0.351, ctrl 0.073, core from VDD 0.235, srlatch 0.009 uA (supply, tt, 6d02181); budget 1.7 uA. No block draws static current (block benches, doc/blocks/) |
| DR7: the trip rows alone could overrun CI | doc/ci-cost.md; the whole CI measured once | measured: the whole CI of 9f7a340 took 49 minutes (2950 s) on 8 cores (SIGNOFF OPEN monitor (not signed off)), over the 30 min aim; the run before it (98f3960) timed out in the noise bench (doc/ci-cost.md) |
| DR8: the noise row tested its unsafe side once | `noise` runs A-D, each counted, at tt | met: 0 false decisions in each of runs A, B, C, D at tt, ss_cold and ff_hot (noise, 713f0ef, and the CI run of 9f7a340); each run's count is printed (false_a_inphase ... false_d_antiphase) with the total false_decisions. The thermal noise at X is an estimate (doc/noise.md) |
| Review case 1: no timing from a TRIM change to its FLAG | doc/design.md ("Trim and FLAG timing at the ports") states it; `trimstep` (own row trim_timing): TRIM set at rising edge n, FLAG read 10 ns before edge n+1, code 0 to 63 and back at VMON 1.20 V | met: FLAG 1.8 V before edge 5 (code 63's), 0 V before edge 7 (code 0's), follows = 1 at tt (713f0ef) and at tt, ss_cold and ff_hot (6d02181). The trim bench's search steps the same way. The tester's FSM (rtl/trim_search.sv) sets CODE at a rising edge and reads FLAG at the next one, which logic_bench checks at every bit (0 failures, the CI run of 3bb7ac8); the model takes TRIM and HYST_EN at CLK's falling edge and gives an unknown FLAG for a change within 50 ns of it (tests/test_model.py, its port-timing bench) |
| Review case 2: the noise bench rang VSS only in phase with VDD | `noise` runs A-D twice, VSS in phase and in antiphase with VDD (VDD - VSS rings 200 mVpp), false decisions of each run and their total | fixed: the bench makes runs A-D with VSS in phase and again in antiphase and judges the total; 0 of 160 decisions false at each of tt, ss_cold and ff_hot (noise, 713f0ef, and the CI run of 9f7a340) |
| Finding of the first build: the plan's bootstrap topology over-stresses MS (VGATE - VBOT 2.34 V at ff_hot) | `soa`; doc/design.md, "Departures from the plan's device table" | M3, M4A, M4C referred to VBOT; MS within 1.98 V since; other edges still over (soa rows pending) |
| Finding of the first build: S_X (w=0.42) leaves X short of VREF at the sample when its threshold is high (ss_cold, -20 C, seed 3) | see B4 below | closed by B4 |
| DR4 on the drawn core: the bootstrap's drive with extracted wires | `boot` and `core_boot` (signoff/core.toml) on the extraction, tt, ss_cold, ff_hot | met: boot 1.632 / 1.471 / 1.782 V, core_boot 1.471 V at ss_cold (row 1.20 V, budget 1.35 V) (the CI run of 1519f14) |
| B1: the trip point followed VREF's source impedance | `vref` (own row vref_source: the shift within 2 mV either way, every corner); one plotted cycle at 10 and 1 kOhm (doc/vref-cycle.png, `make plots`); doc/failures.md, "The trip point followed the reference's source impedance" | met: shift +0.16, 0, 0 mV at tt, ss_cold, ff_hot (T 1196.56 / 1197.36 / 1195.28 mV through both sources; the CI run of 1519f14), from +12 to +22 mV. Fixes: C_S's plates fall on a stiff VREFN before C_R's move (a reference phase PHR, PH2 delayed about 4 to 9 ns, and a latch PHN that holds the plates on VREFN from the track phase to PHR), and Y's replica plates split 336 on VREF / 207 on VREFN, each group behind an always-on copy of X's switch. No VREF decoupling capacitor (P3). The plot shows X stepping to 0.22 V and VREF to 0.24 V at 10 kOhm at PHR, recovering in about 30 ns, and X, Y and VREF moving together through the decision |
| B2: CI took 49 min before the core was drawn | doc/ci-cost.md: one cycle timed on the schematic and on the first extraction before any row was re-run on it (extraction about 10 % more a cycle), the cuts (simulator options checked against the tighter ones, narrower search brackets with wider retries, shorter ramp and latency starts, one warm-up cycle, at most 6 runs at once), the whole CI measured | met: the CI run of 1519f14: about 10,190 core-seconds of runs (10,240 s of CPU), make check 2137 s on 8 cores, longest run 20 min (noise); within 12,000 core-seconds; the 30-minute aim missed by 6 minutes (the noise runs start last). With the model, the trim search's bench and flow, the power-up row and two more faults, the CI run of 0459f7c passed but counted 13,201 core-seconds of CPU at 6 runs at once, over the budget; with at most 4 runs at once, the flow on one core, a narrower trimmed-T bracket and a shorter ramp (doc/ci-cost.md), the CI run of 3bb7ac8 counted 10,966 core-seconds (make check 2915 s) |
| B3: project files named an issue, a person and a lead | doc/review.md's header and doc/blocks/bootstrap.md reworded; `git grep` for issue numbers, people, leads and briefs | fixed: no match outside the planted faults' patches |
| B4: S_X/S_Y left X short of VREF at ss_cold, -20 C (seed 3) | S_X and S_Y w=1.5 (from 0.42), matched; `trim` over all 140 runs on the extraction | met: trip_over_corners 0.1 to 5.5 mV over all 140 runs (worst ff_hot, 85 C, seed 14; ss_cold -20 C, seed 3: 1.5 mV), every run with a figure (the CI run of 1519f14) |
| B5: the bootstrap's SOA rows pending after two attempts | a third recorded attempt (XMGN1 l=0.5, XMHP w=0.84; doc/failures.md, "Bootstrap SOA", attempt 3 and the analysis); on the extraction CLKSB shielded from PH1 in the layout | not met, three attempts recorded: soa_hot -0.0717 V (M1, Vgs) at ff_hot, soa_cold -0.112 V (tt) / -0.099 V (ff) at 1.98 V, -20 C (the CI run of 1519f14); from -0.082 / -0.135 V on the schematic of the first build. The rows stay in signoff/pending with these figures: every gate's edge overshoots a 1.98 V rail at a 1.98 V supply, and PH1 itself comes 13-17 mV over VDD; the next step is a device or topology change |
| B6: the README's first command did not set itself up and said nothing for 12 minutes | `make demo` and `make check` make their own venv (build/venv: numpy, pytest, matplotlib) and draw and extract the core; the demo prints each code's start and end; `.ci/run` calls `make check` | fixed: the CI run of 1519f14 made its venv on a clean clone with an empty HOME; `make demo` on another clean clone of 1519f14 with an empty HOME made its venv, drew and extracted the core and ran the three codes in 2 min 42 s on 8 cores, printing each code's start and end: trips 1080.7 / 1196.0 / 1307.7 mV, cycle_ok 1 at codes 0, 32, 63, build/demo/ramp.png written |
| P1: planted circuit faults aimed at a view that is no longer simulated | one source: layout/array.py imports the unit counts of tools/gen_array.py and reads the switches from cells/array.spice; layout/bootstrap.py takes M1/M4's well net from cells/bootstrap.spice; VGATE, X, Y and VBOT labelled in the core's top cell (VGATE also made a net of the core); both faults tried on copies first; `signoff run signoff/core.toml` | met: faults caught in the CI run of 1519f14: wells_to_vdd (the patch changes cells/bootstrap.spice, `make layout` redraws the well tap) fails boot_drive at 0.806 V (ss_cold; all three corners outside); missing_via3 (layout/array.py) fails LVS (a floating C_S top plate, 54 nets against 53) The third circuit fault, trim4_half (tests/faults/trim4_half.patch), patches tools/gen_array.py, the one source of the unit counts of cells/array.spice and layout/array.py; its build `make views` remakes both (the bit switches' widths follow the bit, not its count, so the drawing stays in place); trim_dnl fails at 9.05 to 9.10 LSB at all three corners (the model bench's bit-4 step 28.7 mV against 57.2 mV) (the CI run of 3bb7ac8) |
| P2: the model's offset terms, taken from isolated blocks, miss the measured trip offset | the model bench `model` (moire/model.py): the drawn core's extraction in place (benches/core_fixture.spice: phases and bottom-plate lines from kit copies of clockgen's and ctrl's output stages with the monitor's edges at the run's corner, VREF through the bench's 1 kOhm); the weights from a charge step on X for C_S, C_R, each trim bit and C_H; the comparator's threshold in place by bisection at codes 16 and 47, the pedestal from every cycle; the model (model/monitor.sv) in Icarus against the whole monitor's T at codes 0, 32 and 63 (row model_agreement) | met: model_agreement 0.075 mV at tt, 0.167 mV at ss_cold, 0.190 mV at ff_hot (the CI run of 3bb7ac8). The threshold in place is +0.91 to +1.05 mV at X at tt, +0.77 to +0.79 mV at ss_cold and +1.23 to +1.40 mV at ff_hot (codes 47 and 16; about 3 to 5 mV at VMON: the trip points' -3 to -6 mV offset from the ideal ratio), where the StrongARM alone is symmetric: measured in place it carries the kickback. The first model bench at ss_cold read the comparator's lean before it had decided and agreed only to 2.04 mV (doc/failures.md, "model: the core in place had not decided at ss_cold"); fixed before the row was judged |
| P4: the trim search's untrimmable flag could not be decided | rtl/trim_search.sv ends with two checks of the final code, VMON forced at 1.200 V (FLAG must read 0) and 1.192 V (FLAG must read 1), asking the tester for each level; REJECT when either reads wrong; `logic_bench` (tb/, Icarus): 82 parts around the model, their trip points across the trim range, past both ends and within 0.1 mV of 1.192 and 1.200 V, the expected code and reject flag from that definition (two reference copies of each part's model read at every code), and the reset test; the planted fault search_keeps_on_flag1 | met: 0 failures in 95,763 checks (the CI run of 3bb7ac8); the fault gives 1517 failures and fails logic_bench. The procedure: doc/trim-procedure.md. The transistor benches' own search (moire.search) keeps no reject flag: its trip_error_mv shows a part outside the range |
| P3: a VREF decoupling capacitor would fail vref_source | B1 mended without one (sequencing and matched bottom-plate impedance) | met: vref_source within 0.16 mV at every corner (the CI run of 1519f14) |
| P5: CI time measured only at the end | one extracted cycle timed before any row was re-run on the extraction (doc/ci-cost.md); the noise row kept as one bench (a split would change wall time, not core-seconds) | done: see B2 |
| Finding of the first build: comparator leakage of 134 nA at ff_hot after a decision | strongarm_tran at the crossings (doc/corners.md) | closed, with its reason: still 134 nA at ff_hot (0.7 nA at tt) until CMPCLK falls, about 67 nA averaged over a cycle at ff_hot; the supply rows are judged at tt (2.788 uA, the CI run of 1519f14) |
| Finding of the first build: the StrongARM's offset sigma met on the point estimate only | strongarm_offset over 20 seeds at tt (doc/corners.md); the untrimmed trip sigma over 20 seeds of the whole monitor | closed: the trip sigma at code 32 before trim is 6.00 mV at VMON (stretch row 10 mV, the CI run of 1519f14), which holds the comparator's offset with the rest; the block's 2.25 mV against its 2.5 mV budget stays a point estimate (95 % interval 1.71-3.29 mV) |
| Finding of the first build: the block runner knew only three corners | moire/blocks.py --crossings (tests/test_blocks.py) | fixed: doc/corners.md, 16 corners and crossings x 4 blocks |
| Finding of the power-up bench: below about 1.5 V of VDD the top-plate switch S_X (NMOS, gate at VDD) does not return X to VREF within the track phase, so the first decisions of a ramping supply read FLAG = 1 whatever VMON is | `powerup` (own row: VDD 0 to 1.62 V in 10 us, VMON 1.0 and 1.45 V); a copy of its deck that also writes X and Y, at tt, ss_cold and ff_hot | closed, with its reason: X sat 138 mV above VREF at VDD 1.17 V at ss_cold, 54 mV at tt, under 1 mV from 1.5 V at every corner; the wrong FLAG = 1 is the safe side, it clears at the next decision once VDD is up, and the row is met at every corner: FLAG right from the second clock after VDD settles (the CI run of 3bb7ac8). Stated in doc/datasheet.md ("Power-up") |
| Finding of the power-up bench: OUTP and OUTN dip about 0.19 V below VSS at each comparator clock edge, in every cycle | read off the power-up bench's waveforms at tt, ss_cold and ff_hot (after VDD settles as well) | read, not mended: 0.19 V forward bias on the comparator's output junctions passes no current worth counting (the supply row counts every cycle's current), and srlatch's input inverters read it as a 0 |
| Finding of the logic bench: a START held high restarted the search at the edge after DONE, losing the result | `logic_bench` | fixed: the search starts on START's rising edge (rtl/trim_search.sv); logic_bench 0 failures after it. The tester's side (LEVEL_READY answers one LEVEL_REQ; the tester's logic is reset with the FSM) is written in doc/trim-procedure.md |
