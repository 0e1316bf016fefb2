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
