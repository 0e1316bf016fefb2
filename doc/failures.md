# Design failures

Each failure met while building moire-trip: what was seen, why, and what changed. Bench and
tool slips are kept too, where they gave a wrong figure or none.

## Benches

- **Simulator tolerances that moved the answer.** Symptom: at ss_cold the vref bench gave T =
  1194.9 mV through 1 kOhm and 1181.8 mV through 10 kOhm with reltol=1e-3, and 1186.8 / 1148.7 mV
  with trtol=7, where reltol=1e-4 with trtol=1 or 3 gave 1199.9 / 1199.9 mV; a steady-state deck
  at VMON 1.188 V read FLAG = 1 with 3.5 mV to spare at X in both cases. Cause: at ss_cold the
  comparator takes about 40 ns to decide a few mV, and a looser local-error bound lets the
  integrator take steps through that slow regeneration that change its outcome. Fix: the
  configuration keeps reltol=1e-4 and Gear, with trtol=3 (checked against trtol=1: vref at tt and
  ss_cold, trim at ss_cold -20 C over four seeds, the same trip points within one 0.16 mV search
  step) and KLU. Timing of 10 cycles at tt: trtol=1 24.4 s, trtol=1 with KLU 19.9 s, trtol=3
  with KLU 15.6 s, trtol=7 with KLU 13.9 s; the 1086 MIM instances cost about 1 s of the 24
  (the same deck with each capacitor group lumped).

- **supply: VDD counted twice.** Symptom: `supply` at tt gave 1.577 uA from VDD while the four
  blocks of the bench's second copy summed to 0.79 uA. Cause: the second copy (one ammeter a
  block, design-review finding DR6) drew from the node behind VIDD, so VIDD measured both copies.
  Fix: the copy's ammeters hang from `vdd_m`, ahead of VIDD; the bench prints `copy_total_ua`
  beside `current_ua` (1.5014 and 1.5014 uA after the fix).
- **supply: measures not seen by the control script.** Symptom: `Error: RHS "i_vdd * 1e6"
  invalid` though the `.meas` lines had printed their values, and the transient ran twice. Cause:
  in batch mode the deck's `.meas` results are not vectors of the `.control` script. Fix: `meas`
  inside `.control` after `run`; a failed measure leaves no vector and fails the run.
- **trimstep: one breakpoint stopped the run three times.** Symptom: the measures at 5.24 us and
  later were "out of interval". Cause: a `stop when time > t` condition stays met after `resume`;
  both conditions were set at the start. Fix: `delete all` and a new `stop` after each stop.
  Then `let follows = (f4 < hi) ...` failed because `<` is a redirection in ngspice's control
  language: the comparison is written `lt`/`gt`.
- **Two `signoff sim` runs of one bench at once.** Symptom: the second run emptied the first's run
  folder. Cause: both used the default out folder `build/signoff/monitor.sim.BENCH`, which each run
  empties first. Fix: one `signoff sim` with a sweep (`--at trim_code=0,63 -j 2`) or `--out` a
  folder each.

- **core_boot's phases came out 2 to 3 times too slow.** Symptom: with 1 ns source edges the
  core alone saw PH1E fall in 0.27 ns against the monitor's 0.10 ns at tt, and drive_min_v at
  ss_cold read 4.4 mV low. Cause: the sources' own edges, through kit copies of clockgen's output
  inverters, set the pins' edges. Fix: each source copies the slope of its driver's input as
  measured in the monitor (P1B, N1B, P2B, CKB, PHRN, PHNB); the pins' edges then agree within
  0.03 ns (benches/core_fixture.spice, then in core_boot.sp).
- **Edge times read through the demo's header missed the passive corners.** Symptom: the
  decision edges of a local run at ss_cold differed by up to 180 ps from signoff's. Cause:
  moire.ngspice's local header loaded the plain ss/ff sections with nominal R and C, signoff's
  header loads caps high at ss_cold and low at ff_hot. Fix: the edges were measured through
  `signoff sim`; the local header now serves typical only (make demo, make plots).
- **Probes that could not reach the drawn core.** Symptom: on the extraction the boot bench
  failed with "no such vector xdut.xcore.xboot.vgate". Cause: the extraction is flat and LVS
  names its nets after the schematic (xboot_vgate); signoff rewrites a probe only for instances
  written in the deck, not inside the monitor. Fix: VGATE made a port of the bootstrap and so a
  net of the core (v(xdut.xcore.vgate) on both views, and the name that the top cell's label
  gives it under a wiring fault); the soa bench probes the bootstrap's inner nets by the
  extraction's names (xboot_cb_top, ...).

- **model: the core in place had not decided at ss_cold.** Symptom: the first model bench at
  ss_cold read every one of the core's 28 cycles as undecided (OUTP and OUTN both near 0.1 V 1 ns
  before CMPCLK fell) and put the model 1.6 to 2.0 mV below the whole monitor's trip points
  (trip_agreement_mv 2.04; tt 0.90, ff_hot 0.07). Cause: the core fixture drives CMPCLK's fall,
  and the track phase, at the times the whole monitor gives them for a large input (the
  bootstrap bench's timing), 27 ns after the decision starts at ss_cold; in the monitor they wait
  for DONE, and near the threshold the comparator takes longer. The bisection then followed the
  comparator's lean, not its decision. Fix: the fixture's edges after the decision move later by
  a parameter (t_late, 0 for core_boot, whose figures did not change: 1.471 V at ss_cold, 1.632 V
  at tt); the model bench sets 100 ns and reads the decision 1 ns before the later CMPCLK fall.
  At ss_cold every cycle then decided and the model agreed within 0.17 mV.
- **An Icarus quirk in the model's unknown-input test.** Symptom: the model's FLAG stayed X
  though TRIM and HYST_EN were known. Cause: Icarus 13's $isunknown on a concatenation
  ({trim, hyst_en}) in that `if` returned 1; the same call elsewhere returned 0. Fix: the model
  tests the reduction XOR of the inputs against 1'bx, which is 1'bx exactly when an input bit is
  X or Z.

- **CI over its core-seconds with the model and the logic.** Symptom: the whole `.ci/run` of
  0459f7c passed, but the shell counted 13,201 core-seconds of CPU against the budget of 12,000.
  Cause: the new benches added about 1,000 core-seconds (model, power-up, the flow, the trim4_half
  fault's three model runs), and every old bench's runs took longer than in the CI of 1519f14 at
  the same 6 runs at once (trim 31.0 s a run against 25.8 s): on this machine a run's seconds grow
  with the runs beside it (trim at tt: 31.4 s at 4 at once, 38.9 s at 8). Fix: at most 4 runs at
  once, the flow on one core, a trimmed part's T bracketed at +/-6.4 mV, the ramp's margins cut to
  4 mV; the CI of 3bb7ac8 counted 10,966 core-seconds (doc/ci-cost.md).

- **A noise run held every node in memory.** Symptom: an in-phase noise run at ss_cold grew to 5.4
  GB of memory (a check run of the CI cuts), where nine noise runs at once on a machine of 23 GB
  would not fit. Cause: moire/ngspice.py cleared its last stop with `delete all`, which in ngspice
  also drops the deck's `.save` list, so the transient kept every node of the monitor (about 800
  vectors). Fix: the session deletes its own stop alone, by the number that `status` gives it. Ten
  cycles of the monitor then keep two vectors, and a hyst run at tt peaked at 339 MB with the same
  trip points.
- **Cuts that moved a figure (review R2).** Each cut of CI was judged by a pair of runs before and
  after it, and kept only where no figure moved by more than one search step. One entry cycle
  before a release step, in place of two, moved the noise bench's R at tt from 1224.4 to 1225.8 mV
  (seven steps), because R depends on how long FLAG has been 1 before the step. Two entry cycles
  stay. trtol=5 moved trimmed trip points at ss_cold by up to 0.8 mV and trtol=4 one at tt, 85 C by
  0.4 mV, so trtol=3 stays, and a tolerance change now needs the trim bench at several corners as
  its proof, not the vref bench alone. A ringing source written as a behavioural trapezoid, with no
  breakpoints, took more iterations than the pulse source, and Gear of order 3 or 4 changed
  nothing.

- **KLU.** Symptom: in the first whole CI on the 5 V bootstrap, function_corners failed at ss_cold,
  code 0: FLAG rose at 36.790 us and fell 9 ns later with no decision between, while the SR
  latch's inputs PB and NB both sat at VDD (a copy of the run's deck that also wrote OUTP, OUTN,
  PB, NB and X - Y). With the largest step at its default, the same deck flipped the latch the
  other way at 74.79 us. The latency runs at tt and ss_cold took 350 to 490 s against 60 s at
  ff_hot: every cycle with HYS = 1 and FLAG = 1 took about 4,500 time points and 50 s instead of
  630 points and 1.7 s. Cause: the KLU solver on the extraction with the 5 V bootstrap. The same
  cycles took 1.7 s with the schematic bootstrap put into the same extraction, 2.1 s with the
  default Sparse solver, and the ramp was clean with Sparse, or with KLU and bypass off. A latch
  that flips with both inputs high, and a slowdown that follows the order of the netlist's
  devices, are the solver's, not the circuit's. Fix: the configurations use the Sparse solver.
  The trip points are the same (hyst at tt, every T and R equal to the last 0.1 mV), the ramp at
  ss_cold, code 0 passes, and a latency run at tt takes 110 s. Sparse costs about 30 % more in
  ordinary cycles (two trim runs at tt, 299 against 227 s).

- **A latch held balanced by bypass.** Symptom: with hvi moved by 0.06 um in the bootstrap, which
  changed the extraction's device order and some couplings by up to 0.16 fF, vref_source at ss_cold
  read -3.12 mV (limits -2 and 2 mV) in the CI run of 3ee80fc: T at code 0 through 1 kOhm was
  1084.75 mV, against 1082.0 mV on the extraction of 77c404b (signoff sim vref, ss_cold) and 1081.6
  mV through 10 kOhm in both. A copy of the run's deck that also wrote OUTP, OUTN, X and Y showed
  the first decision at code 0 (X - Y +0.81 mV) with both StrongARM outputs at 0.727 V, 0.38 mV
  apart and unmoving, for the whole 500 ns of CMPCLK. With no DONE, the clock generator skipped the
  next track and redistribution, so the next step read the stale X - Y at VMON 2.6 mV above T and
  FLAG stayed 1. Cause: bypass. A device is not evaluated again while its terminal voltages move by
  less than reltol times their size, and the latch's slow start from balance stayed under that, so
  it never grew. Fix: the monitor's configuration runs without bypass. The same deck then decides
  that cycle in 50 ns, and vref at ss_cold gives T at code 0 of 1082.2 mV through 1 kOhm and a
  largest shift of -0.56 mV (the CI run of 68e0c94). A cycle takes about 25 % longer (the copied
  deck's first 14 steps at ss_cold, alone on the machine: 55.0 against 43.8 s).

## Layout

- **A wider pfet outgrew its well.** Symptom: the bootstrap alone failed DRC and LVS and the
  core's VDD was shorted to VSS once XMHP became w=0.84. Cause: the VDD n-well and p-implant of
  that row were sized for 0.42 um devices. Fix: the well and implant follow the widest device in
  the row (layout/bootstrap.py).
- **The array's early cuts.** Magic's met2 wide-metal rule flagged every hole corner of a
  perforated VREFN shield: the shield is slotted between columns. An off-grid via1 centre grew
  the cut to 0.155 um: centres are snapped first. Shield slivers under 0.14 um were left between
  holes of adjacent rows: holes closer than 0.3 um are merged. 0.32 um via1 pads broke met1
  spacing at the 0.34 um track pitch: they are 0.32 x 0.26 um.
- **X and Y coupled by 99 fF.** Symptom: the array's extraction gave 99 fF between X's and Y's
  met4 column lines. Fix: a met4 line on VREFN between every two columns (0.07 fF left).
- **StrongARM outputs and inputs unequal.** OUTP's track ran beside the full-width RG track and
  OUTN's beside short DA/DB segments (9 % apart): RG has two tracks, one on each side of the
  output pair. INP's poly bar spanned fingers 1-16 and INN's 3-14 (4 % apart): INN's bar spans
  the same fingers. Extracted after: DA/DB 12.76/12.83 fF, OUTP/OUTN 7.30/7.30 fF, INP/INN
  10.34/10.38 fF.
- **Dummy fingers failed LVS.** Dummies with source = drain but the gate on VDD were not dropped
  by netgen: every dummy has gate, source and drain on one net.
- **CLKSB kicked above VDD by PH1.** Symptom: the extraction coupled 1.94 fF of CLKSB's 4.8 fF
  of wiring to PH1 (the bootstrap's CLKS); at ff_hot CLKSB reached 2.11 V at a 1.98 V supply and
  M2 (Vgs) and MIN (Vds) were the worst devices of the soa rows (-0.132 V). Cause: the gate drops
  of XMIN/XMIP and XMGN1/XMGP1 ran the channel's height 0.18 to 0.4 um beside the drain drops of
  CLKSB, and the CLKS and CLKSB tracks were neighbours. Moving the tracks apart alone took it only
  to 1.54 fF, and jogging the gate drops 0.45 to 0.7 um away to 1.08 fF (Magic counts met1
  coupling well past 0.7 um). Fix (layout/bootstrap.py): the VDD track between CLKSB's and
  CLKS's, the four gates jogged to drops left of their diffusion (a 0.7 um gap after the
  inverter), and a VDD drop midway either side of CLKSB's drops: 0.29 fF to PH1, CLKSB's top 2.02
  V at ff_hot; PH1 to G5 0.79 -> 0.51 fF.
- **A wider gap in the bootstrap hit the array's VDD jumper.** Symptom: `make layout` stopped with
  "the array's VDD jumper meets the bootstrap's met2" once the gap after the inverter was 1.0 um.
  Cause: the rotated bootstrap grows towards that jumper, which passes 0.3 um past the end of
  its CB_BOT track. Fix: a 0.7 um gap (met2 ends at 24.98 um of the 25.05 that the jumper allows).
- **VBOT's wiring at 800 fF.** Symptom: the extraction gave 798 fF on VBOT, charged from VMON every
  cycle (about 1.2 uA of the 3.0 uA supply at tt). Cause: each row's VBOT track sat at the via2,
  0.2 um from C_R's track, under the VREFN shield over the array's width, and crossed seven
  other buses to reach its own. Fix (layout/array.py): VBOT's track raised up to 0.5 um above
  the via2 (as far as the row above's islands allow, 0.7 um clear), slot 0 left empty, and VBOT's
  bus nearest the array: 712 fF (to C_R 297 -> 167 fF). Most of what is left is the track under
  the shield (VREFN 304 fF, VSS 71 fF); raising it further traded C_R's coupling for the row
  above's and the islands' (745 to 755 fF at 0.34 to 1.0 um without the bus move).

- **VBOT's wiring at 712 fF (review R4).** Symptom: the extraction gave 712 fF on VBOT against C_S's
  445 fF, and VMON drew 1.84 of the 2.79 uA at tt, so the stretch row (2.5 uA) was missed. Cause:
  every row had its own VBOT track, 0.6 to 0.9 um from its neighbours' tracks and under the VREFN
  shield, about 2,900 um in all. Track length and the neighbouring tracks, not the shield alone,
  set the figure. These attempts did not get there (layout/array.py, `make wiring`, tt):
  a slot in the shield over each track gave 551 to 615 fF and broke the shield into floating
  pieces; one VBOT track for two rows gave 505 fF (413 fF with a slot), because the upper row's
  islands crossed four to six band tracks; VBOT on met2 gave 294 to 304 fF with Y's coupling to
  VBOT up to 2.4 fF; separate tracks for the first and last rows cost 9.5 fF; a lower track height
  left Y's coupling at 1.3 fF and added 1 to 3 fF. Several drawings of the holes split the shield
  (401, 133 and 8 pieces) or left the ring dummies' via2 with no met2 under them (32 KLayout and
  256 Magic via2 errors). Fix: the other nets' tracks sit in shielded bands, each shared by a pair
  of rows, and one VBOT track runs alone in the open gap between two bands, at least 1.5 um from
  any band (16 tracks for 34 rows). Each row pair puts its islands on two lines so that their
  holes never merge, the tabs are only as wide as their via2 needs, and VBOT's bus is 0.37 um
  wide. VBOT's wiring became 295.5 fF and X's and Y's 337 fF (from 358), and the supply row 2.081
  uA at tt (supply, the tree of 603ce5d). Y now couples 1.78 fF to VBOT (from 0.05 fF), a new
  difference between X and Y that the trim takes with the rest.
- **hvi short of the VSS rail's p-tap.** Symptom: the kit's KLayout deck `sky130A.lydrc`, with its
  front-end rules on, gave one hvdifftap.22 marker (hvi around diffusion or tap, 0.18 um) at
  (-5.063, 56.44) in the core of 77c404b, while signoff's DRC passed. Cause: the bootstrap's hvi
  ended 0.125 um below the rail's p-tap; sky130A_mr.drc has no rule for hvi around diffusion, and
  Magic reads hvi only as the kind of the diffusion under it. Fix (layout/bootstrap.py): hvi reaches
  0.185 um past the p-tap, as at the sides, and the drawing checks diff/tap.22 itself.

## Circuits

- **The trip point followed the reference's source impedance (review B1).** Symptom: at tt the
  hyst bench's T moved from 1091.9, 1206.6, 1317.8 mV (VREF through 1 kOhm) to 1104.2, 1223.2,
  1339.7 mV (10 kOhm), codes 0, 32, 63 (the review's run of the first build). Causes, seen on
  one plotted cycle each (scratch decks at tt and ss_cold, VREF through 1 and 10 kOhm):
  (1) at PH2's rise C_S's plates fell to VREFN while C_R's rose towards a soft VREF, so X and VREF
  dipped below VSS and the off switches S_X and S_Y conducted; (2) during the decision the
  comparator's kickback (about 10 mV on both inputs) met different impedances: X's reference
  plates on VREF through a switch, Y's plates straight on VREFN. Fixes, one at a time:
  - C_R switched by ctrl (GRR/GNR) instead of PH1/PH2, and a reference phase PHR, PH2 with its
    rise delayed about 3 ns: C_S's plates fall first on a stiff VREFN, C_R and the trim bits move
    to VREF at PHR. X now steps to about 0.22 V and never below VSS; VREF dips to 0.33 V at
    10 kOhm and recovers in about 30 ns, 450 ns before the decision.
  - First cut of that fix: the plates went back to VREFN at PH2's end (GN = NOT PHR). With VBOT
    then floating, X's 0.34 V step pulled VBOT to -0.45 V for 4 ns, junctions forward-biased.
    Second cut: GN = PH1 OR (PH2 AND NOT PHR) let the plates float in the PH1-to-PH2 gap, and
    BR dipped to -0.55 V when VBOT fell. Adopted: a NOR latch PHN, set by PH1 and reset by PHR,
    holds the plates on VREFN without a break from the track phase to PHR; after PH2 they float
    until PH1, as in the first build. C_R's VREFN switch widened to w=2 (BR's dip at PH2's rise
    -0.18 V, from -0.3 V).
  - Y's 543 replica units split: 336 with their plates on VREF (X's count on VREF during a
    decision at code 32), 207 on VREFN. Alone this left -2.3 mV of shift at tt (T 1204.5 to
    1202.1 mV); the waveforms showed X - Y before the decision equal at 1 and 10 kOhm (-0.887 and
    -0.894 mV) and the kickback moving X 2 mV more than Y at 1 kOhm: X's plates reach VREF and
    VREFN through switches, Y's were tied straight. Fix: Y's two groups reach VREF and VREFN
    through always-on copies of X's switches scaled to their unit counts (w=1.11 and 2.46).
    vref bench after all three: shift 0, 0 and +0.16 mV at tt, ss_cold and ff_hot; T at code 32
    1199.8, 1199.9 and 1199.5 mV (the first build's +6 mV systematic offset went with it).
- **S_X and S_Y too weak at ss_cold, -20 C (review B4).** Symptom: seed 3 gave no trip figure in
  trip_over_corners at ss_cold, -20 C: X 10 mV short of VREF at the sample. Cause: w=0.42 with the
  source at 0.6 V (Vgs 1.02 V, body effect) and a high-threshold draw. Fix: w=1.5 for both (matched).
  The trim bench at ss_cold, -20 C, seeds 1-4 then trimmed to codes 30-32 with trip errors of
  1.8 to 3.0 mV (seed 3: code 30, 1197.0 mV).

- **Bootstrap SOA: MS's gate oxide at 2.34 V at the start of track (closed by 5 V devices).**
  Symptom: `soa` at ff_hot, VMON 1.5 V: worst margin -0.356 V, device MS, Vgs (VGATE - VBOT = 2.34 V
  for about 0.3 ns); at 1.98 V and -20 C -0.358 V (tt) and -0.281 V (ff) (soa, 713f0ef). Every other
  bootstrap device also passes 1.98 V by 5 to 130 mV (M5A and M4B Vds 2.11 V, M1 Vgs 2.03 V, the
  inverter's Vds 2.00 V). Cause: in redistribution VBOT sits at VREFN (0 V); at the start of track
  M4 lifts VGATE to VMON + VDD in about 0.3 ns, faster than MS can charge C_S's bottom plates
  (445 fF from VMON's 1 kOhm, about 1 ns), so the oxide at MS's VBOT end sees VGATE - VBOT. The
  small excesses elsewhere are edges that overshoot the 1.98 V rails by coupling.
  Attempt 1 (build/soa_try, not adopted): M4 made weaker (w=0.42, l=1, 2 and 4) so that VBOT follows
  VGATE. MS then stays within 1.98 V (its worst 1.78 V at l=2), but with VGATE floating at the
  start of track the falling CLKSB and G4 kick it to -0.29 V and VBOT to -0.42 V, and M1/M4 take
  CB_TOP - VGATE = 2.2 to 2.6 V and M5A 2.2 to 2.5 V: the stress moves, it does not go. The
  attempt was not adopted; a fix needs VGATE held (not floating) until M4 takes it over, and
  a VBOT that starts nearer VMON.
  Attempt 2 (adopted, commit 6d02181): the bootstrap referred to VBOT (M3, M4A and M4C on VBOT
  instead of VMON), so that CB holds VGATE at VBOT + VDD while VBOT charges; M5's gate G5 =
  NOR(CLKS, CB_BOT), so that the pull-down waits for CB's bottom; M4B driven from G5B; a half-size
  dummy on N5. On bootstrap_tb MS's worst margin became +0.055 V at ff_hot, and the least margin of
  any device -0.102 V at ff_hot, -0.105 V at ff, 1.98 V, -20 C (from -0.255 and -0.227 V): what is
  left are edge kicks of 60 to 105 mV past the rails on G5B, VGATE/N5, CLKSB and G5, and M5A 9 mV
  over at ss_cold. Even the plain local inverter's output is kicked 20 to 45 mV past its rail by its
  input edge at 1.98 V, so a rule of 1.98 V at a 1.98 V supply is not met by any gate here as drawn.
  CB's bottom also dips to about -0.5 V at the start of track (junctions forward-biased by up to
  0.57 V for about 0.3 ns); its charge was not estimated. The soa rows stay pending with their
  figures.
  Attempt 3 (design-review B5; sizes only, no device or net added; cells/bootstrap.spice).
  Changed: XMGN1 l=0.15 -> 0.5 (G5 falls over ~0.2 ns instead of ~0.1, so G5B lifts the dummy M5D
  while M5 still conducts and drains its channel charge) and XMHP w=0.42 -> 0.84 (holds G5B at VDD
  while N5 rises under M5D's gate). What they act on: as track starts, PH1's edge (~0.1 ns, from
  clockgen) falls on three gates at once; G5 fell so fast that M5 left half its channel charge on
  N5 and VGATE, both floating until M4 turns on, and M1 (gate VGATE) and M5A (source N5) saw VDD
  + 76-90 mV; G5B, pushed by N5 rising under M5D, reached VDD + 56 mV.
  Runs: `signoff sim signoff/monitor.toml soa`, VMON 1.5 V, on the uncommitted working tree of
  today. Two views, because the core became drawn during this work: (a) the schematic with the
  cell's estimated wire loads, before the drawn core replaced them: before build/h3/soa_ff_hot_base
  and soa_base_tt (the cell as committed), after build/h3/soa_final; (b) the drawn core's
  extraction, which the rows now simulate: before build/h3/soa_extr_base (layout/core.py drawn
  from the committed sizes), after build/h3/soa_extr_after (build/layout/core.gds, drawn from the
  new sizes). Least margin, V (soa_hot at ff_hot; soa_cold at 1.98 V, -20 C, tt and ff process):
  | view | ff_hot | tt 1.98 V -20 C | ff 1.98 V -20 C |
  |---|---|---|---|
  | (a) schematic, before | -0.0785 (M5A Vgs) | -0.0893 (M5A Vgs) | -0.0842 (M5A Vgs) |
  | (a) schematic, after | -0.0525 (M5A Vgs) | -0.0683 (M1 Vgs) | -0.0628 (M5A Vgs) |
  | (b) extraction, before | -0.1305 (M2 Vgs) | -0.1585 (M2 Vgs) | -0.1396 (M2 Vgs) |
  | (b) extraction, after | -0.1317 (M2 Vgs) | -0.1596 (M2 Vgs) | -0.1401 (M2 Vgs) |
  On the extraction the devices the change acts on gained as on the schematic: M1/M5A (VGATE and
  N5 below VSS) -0.098/-0.125/-0.113 -> -0.070/-0.107/-0.095 V, G5B's devices (MHN, MHP, M5D,
  M4B) -0.066/-0.112/-0.074 -> -0.068/-0.078/-0.070 V, G5's unchanged within 2 mV. The row figure
  did not move, because a new worst case came with the drawn core: CLKSB (the local inverter's
  output, M2's gate) is kicked to 2.11-2.14 V as PH1 rises and to -0.07/-0.12 V as it falls
  (MIN, M2, MIP). In the extraction 1.94 fF of CLKSB's 4.8 fF of wire capacitance is to PH1 (and
  1.04 fF to G5): on the schematic the same kick was 30-38 mV. That is the layout's to mend
  (CLKSB routed away from PH1 and G5, or shielded by VSS); it is not a size of this cell.
  Figures on the earlier tree (before ctrl's PHR): -0.082 V (M5A) and -0.135 V (M4B), the two
  attempts above. Tried on the schematic and not kept (build/h3/soa_B, C, D, F, G; ff_hot / ff
  1.98 V -20 C): XMIN l=0.5 as well (M2 turned off more gently): the weaker pull-down let PH1's
  falling edge kick CLKSB to -0.073/-0.079 V; XMGN1 l=1 with XMGP1 l=0.3: G5 left floating under
  PH1's edge, 2.09 V, -0.112/-0.116 V; XMGP1 and XMGN2 w=0.84 (ratio kept, G5 held harder) with
  XMGN1 l=0.5 or 1: -0.070/-0.060 and -0.063/-0.057 V (G5's faster rise kicks G5B at the start of
  hold; at l=1 VBOT and G4 dip to -0.075 V); XM4B w=0.84 on top of the kept change: no gain.
  On bootstrap_tb at tt, ss_cold and ff_hot (doc/blocks/bootstrap.md at 60ceeca) the drive and the
  turn-off before PH2 are unchanged within 0.1 % and 0.04 ns; the current rises 1.5 % at tt and
  ss_cold (0.071 -> 0.072 uA, budget 0.2 uA at tt) and 16 % at ff_hot (0.116 -> 0.135 uA): the
  slower G5 edge through G5B's now wider inverter conducts longer (short-circuit charge, not split
  further). The rows stay pending with the extraction's figures.
  Why a size change cannot close it, at a 1.98 V supply against a 1.98 V rule:
  - An edge's overshoot. A node held at a rail by a turning-off device takes an input edge's
    charge through the gate-drain overlap of its own gate and through every wire coupled to the
    edge: about Cc x dVin/dt x R_hold for a slow edge, Cc/(Cc + C_node) x VDD for a fast one. At
    VDD = 1.98 V any overshoot puts that gate's off device past 1.98 V. The size levers are the
    holder's strength and the input edge's speed, and within one node they trade: a weaker
    pull-down on G5 (slower edge) cut the VGATE dip by 26 mV but raised G5's own overshoot from 6
    to 20 mV; longer inverter devices raised CLKSB's from 30 to 73 mV. Left on the schematic: 30-65
    mV on VGATE/N5, G5B, G5, CLKSB, and VBOT/G4 (VGATE's ~40 fC drawn through CB from C_S as track
    starts); on the extraction CLKSB's wire coupling to PH1 adds 100-120 mV.
  - PH1 itself overshoots VDD by 13-17 mV at the start of its falling edge (schematic runs):
    MIP, MGP1 and M4C, whose gates are PH1, read -0.013 to -0.017 V whatever the bootstrap's sizes.
  - The check's gate-to-bulk rule while off. The check calls a channel off once the gate is less
    than 0.6 V beyond source and drain. MS's drain is VMON (1.5 V), so as VGATE falls at each start
    of hold it passes VMON + 0.6 V = 2.05-2.1 V just when the check starts counting its Vgb: MS and
    M4A read -0.06 to -0.10 V at any size, at every corner, 1.8 V included. The printed figure
    hides this by chance, as it depends on whether a time point lands in that ~20 ps window (tt,
    1.8 V, schematic: -0.064 V before, +0.001 V after); with the waveforms interpolated ten times
    it is -0.062 to -0.081 V in every schematic run above and -0.089 to -0.096 V on the
    extraction. Whether the rule is right there (with 1.45 V of source-bulk bias the channel forms
    near Vgs 0.8 V, and a depleted channel carries part of Vgb) is a question for the project's own
    row's definition; the check was not changed.
  Next steps: in the layout, CLKSB away from PH1 and G5 (made afterwards: CLKSB shielded, 0.29 fF
  to PH1 from 1.94 fF; soa_hot -0.0717 V, soa_cold -0.112 / -0.099 V in the CI run of 1519f14,
  M1 the worst device); then a topology or device choice for what sizes cannot reach: the
  devices that see VMON + VDD or PH1's edge as the kit's 5 V devices (g5v0d10v5), M2 kept on
  until M3 conducts (removes CB_BOT's -0.5 V and VBOT's dip), the CLKS-side gates driven from a
  slower local copy of PH1; each needs new devices or nets. The rows stay pending.
  Fix (23a8071): every device but MS is a 5 V device (g5v0d10v5, rated 5.5 V), and MS, still a
  1.8 V nfet, sits in an isolated p-well over deep n-well with its body on VBOT. The kicks past the
  rails now fall on devices rated 5.5 V. While MS turns off, its gate-to-body voltage is at most
  VGATE - VBOT, 1.47 V at ff_hot, where the body on VSS gave 2.05 to 2.1 V. The check judges each
  device against its own rating, read from the cell. On the drawn core's extraction at VMON 1.5 V
  (`signoff sim signoff/monitor.toml soa`, the tree of 2c5ed35):
  | row | condition | least margin | worst device | least margin of a 5 V device |
  |---|---|---|---|---|
  | soa_hot | ff_hot | +0.191 V | MS, Vgs | +2.214 V (M5A) |
  | soa_cold | tt, 1.98 V, -20 C | +0.159 V | MS, Vgs | +2.181 V (M5A) |
  | soa_cold | ff, 1.98 V, -20 C | +0.182 V | MS, Vgs | +2.204 V (M5A) |
  | soa_low | ss_cold | +0.311 V | MS, Vds | +2.481 V (M5A) |
  The three rows and the corner-closing finding on M5A left signoff/pending (6b14f36). boot_drive
  at ss_cold is 1.469 V on the core alone and 1.468 V in the monitor (doc/blocks/bootstrap.md).
- **The bootstrap on 5 V devices: four slips on the way.**
  - G5 shorted to VDD in the first LVS. Cause: XMGP1 (l = 1) is longer than its row-N partner
    XMGN1 (l = 0.5), and the next device was placed past XMGN1 alone, so XMGP1's diffusion ran
    into XMHP's. Fix (layout/bootstrap.py): each row-N device is placed past the longer of itself
    and its row-P partner.
  - The gate drop of MS (VGATE) collided with XM4's gate drop (G4). Cause: the island sat under the
    drops of the M1/M4 well. Fix (layout/bootstrap.py): the island is placed so that the gate drop
    of MS lands on XM4's drain drop, which is VGATE too.
  - The array's VDD jumper met the bootstrap's tracks. Cause: with 5 V devices the bootstrap grew
    from 37.2 to 41.5 um. Fix (layout/core.py): the bootstrap 4.8 um lower (BOOT_Y0 from 51.0 to
    46.2 um), with the tracks of VMON and PH1E below it (from 48.9 to 44.3 um and 45.7 to 42.0 um).
  - M3 too long, then too short. At l = 1 core_boot read 1.435 V at ss_cold, because CB_BOT lagged
    VBOT by 45 mV 20 ns into track, where the measure starts. At l = 0.5 the drive was 1.479 V, but
    M3 fought M2 at the start of hold and the bootstrap drew 0.106 uA at tt, against 0.079 uA at
    l = 1 (26 fC a cycle). w = 0.84 at l = 0.5 gave 1.477 V, no gain, and M2 at twice the width drew
    0.113 uA. Fix: l = 0.75, 1.469 V and 0.086 uA (core_boot at ss_cold in build/try/core_boot_ss to
    core_boot_ss4, bootstrap_tb at tt in build/try/m3).
- **Latches flipped by the integrator, not by the circuit.** Symptom: `ramp` failed at ss_cold
  and ff_hot at codes 0, 32 and 63 (cycle_ok = 0, 713f0ef): FLAG rose for about 12 ns in cycles
  whose decision was OUTN, far from the trip point. Between two time points 1.36 ns apart the SR
  latch's Q went from 0 to 1.69 V and QB from 1.62 to -0.03 V with both latch inputs at 0 V.
  Cause: the integrator's local-error control accepts a step in which a latch whose nodes hold
  about 2 fC lands in its other state. Gear integration (`method=gear`) removed those flips over
  the first 8 us, but a longer run at ss_cold then showed clockgen's E latch and the SR latch
  flipping together within one 18 ns step, again with no input (DONE low, both comparator
  outputs at -13 mV), which ended PH2 early and left the comparator reset before it decided.
  Fix: Gear integration and trtol=1 (local error seven times tighter) in the configuration's
  [spice] options and in the demo's and plots' runs. On that deck (ss_cold, code 0, 42 cycles)
  trtol=1 gave 42 decisions and no flip in 106 s; a 2 ns largest step did the same in 87 s;
  Gear with chgtol=1e-16 still flipped. The circuit is unchanged by this fix.
- **FLAG left wrong by the comparator's common-mode rise.** Symptom: with Gear integration
  `ramp` still failed at ff_hot (cycle_ok = 0 at codes 0, 32, 63): FLAG rose at a decision some
  40 to 60 mV above the trip point and stayed up until the next decision reset it. Cause: near
  and even well away from balance both StrongARM outputs first rise together (the loser peaks
  at 0.64 V at ff_hot, strongarm_tran) before one wins; the NOR SR latch's inputs and clockgen's
  DONE NOR switch near 0.35 VDD, so the latch saw a set and a reset at once and DONE ended PH2
  (disturbing X by about 8 mV) before the decision was made. Fix: each output goes through an
  inverter with a threshold of about 0.55 VDD (strong pfet, long weak nfet) into a NAND SR latch
  (holds on 1, 1 while both outputs rest low) in srlatch, and the same inverters into a NAND
  for DONE in clockgen; both outputs stay equally loaded.
- **A 0.11 V notch on FLAG each time PH1 rose.** Symptom: in the plotted cycle at tt FLAG dipped
  from 1.80 to 1.69 V for about 0.3 ns when the track phase started. Cause: ctrl's latch took FLAG
  through a transmission gate, and its node's charge was shared onto FLAG when the gate opened.
  Fix: ctrl takes FLAG through an inverter; FLAG sees only gates.
- **clockgen's delays cost charge.** Symptom: clockgen 0.457 uA and ctrl 0.274 uA at tt (block
  bench, FLAG toggling). Cause: the three delays were 8, 15 and 8 ns at ff_hot, far over their
  budget, and the long gates of their devices are charged every cycle. Fix: long devices at
  l=4.2 and 5.4 um (from 7 and 10), giving 3.5, 5.3 and 3.5 ns at ff_hot (budget >= 2 ns, and
  PH1-to-PH2 more than 4 ns beyond the bootstrap's turn-off) (doc/blocks/clockgen.md).
- **CI: the noise runs timed out.** Symptom: the whole `.ci/run` of 98f3960 ended SIGNOFF FAIL
  after 3620 s of spec runs: noise_rejection had no value at any corner, "had not finished after
  30 minutes"; every other failure was on the pending list. Cause: with trtol=1 a noise run (221
  cycles, 173 of them under 100 MHz ringing with 1 ns edges) took over 30 minutes, and signoff
  starts the noise runs only after the ramps and trims. Fix: the noise bench takes the default
  trtol with a 2 ns largest time step (the ringing holds the step under 1 ns anyway, and the 2 ns
  bound alone had kept the latches from flipping in the quiet cycles), and the configuration
  doubles the tools' time-outs (`patience = 2`).
