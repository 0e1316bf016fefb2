# Design failures

Each failure met while building moire-trip: what was seen, why, and what changed. Bench and
tool slips are kept too, where they gave a wrong figure or none.

## Benches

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

## Circuits

- **Bootstrap SOA: MS's gate oxide at 2.34 V at the start of track (open).** Symptom: `soa` at
  ff_hot, VMON 1.5 V: worst margin -0.356 V, device MS, Vgs (VGATE - VBOT = 2.34 V for about
  0.3 ns); at 1.98 V and -20 C -0.358 V (tt) and -0.281 V (ff) (soa, 713f0ef). Every other
  bootstrap device also passes 1.98 V by 5 to 130 mV (M5A and M4B Vds 2.11 V, M1 Vgs 2.03 V,
  the inverter's Vds 2.00 V). Cause: in redistribution VBOT sits at VREFN (0 V); at the start of
  track M4 lifts VGATE to VMON + VDD in about 0.3 ns, faster than MS can charge C_S's bottom plates
  (445 fF from VMON's 1 kOhm, about 1 ns), so the oxide at MS's VBOT end sees VGATE - VBOT. The
  small excesses elsewhere are edges that overshoot the 1.98 V rails by coupling.
  Attempt 1 (build/soa_try, not adopted): M4 made weaker (w=0.42, l=1, 2 and 4) so that VBOT follows
  VGATE. MS then stays within 1.98 V (its worst 1.78 V at l=2), but with VGATE floating at the
  start of track the falling CLKSB and G4 kick it to -0.29 V and VBOT to -0.42 V, and M1/M4 take
  CB_TOP - VGATE = 2.2 to 2.6 V and M5A 2.2 to 2.5 V: the stress moves, it does not go. The
  attempt was not adopted; a fix needs VGATE held (not floating) until M4 takes it over, and
  a VBOT that starts nearer VMON.
  Attempt 2 (adopted, commit 6d02181; docs/blocks/bootstrap.md): the bootstrap referred to VBOT
  (M3, M4A and M4C on VBOT instead of VMON), so that CB holds VGATE at VBOT + VDD while VBOT
  charges; M5's gate G5 = NOR(CLKS, CB_BOT), so that the pull-down waits for CB's bottom; M4B
  driven from G5B; a half-size dummy on N5. On bootstrap_tb MS's worst margin became +0.055 V at
  ff_hot, and the least margin of any device -0.102 V at ff_hot, -0.105 V at ff, 1.98 V, -20 C
  (from -0.255 and -0.227 V): what is left are edge kicks of 60 to 105 mV past the rails on
  G5B, VGATE/N5, CLKSB and G5, and M5A 9 mV over at ss_cold. Even the plain local inverter's
  output is kicked 20 to 45 mV past its rail by its input edge at 1.98 V, so a rule of 1.98 V at
  a 1.98 V supply is not met by any gate here as drawn. CB's bottom also dips to about -0.5 V at
  the start of track (junctions forward-biased by up to 0.57 V for about 0.3 ns); its charge was
  not estimated. The soa rows stay pending with their figures.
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
  PH1-to-PH2 more than 4 ns beyond the bootstrap's turn-off) (docs/blocks/clockgen.md).
- **CI: the noise runs timed out.** Symptom: the whole `.ci/run` of 98f3960 ended SIGNOFF FAIL
  after 3620 s of spec runs: noise_rejection had no value at any corner, "had not finished after
  30 minutes"; every other failure was on the pending list. Cause: with trtol=1 a noise run (221
  cycles, 173 of them under 100 MHz ringing with 1 ns edges) took over 30 minutes, and signoff
  starts the noise runs only after the ramps and trims. Fix: the noise bench takes the default
  trtol with a 2 ns largest time step (the ringing holds the step under 1 ns anyway, and the 2 ns
  bound alone had kept the latches from flipping in the quiet cycles), and the configuration
  doubles the tools' time-outs (`patience = 2`).
