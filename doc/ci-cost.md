# CI cost (design-review findings DR7, B2 and P5)

CI's whole work must stay at or under 12,000 core-seconds: the sum of every run's seconds, which
is 25 minutes on 8 cores and 100 on 2, under the 120-minute stop, with the drawn core's
extraction in (architecture, "CI cost"). CI runs `make check`: the tests, the drawn core
(`make layout`), then `signoff run` on `signoff/core.toml` and `signoff/monitor.toml`, at most 4
runs at once (`JOBS`, the machine's cores capped at 4), one ngspice thread a run, the OpenROAD flow
on one core.

## How the seconds are counted

signoff writes no per-run time, so a run's seconds are read off its folder under
`build/signoff/NAME/spec/BENCH/RUN/`: from the first file the run writes (its deck) to the last
(its log or post-script output), by the files' modification times. That leaves out the few
seconds of signoff's own work between runs (netlists, the extraction, DRC and LVS, which its report
gives per check: under 10 s in all) and counts each run whole, its ngspice load included.

## Where one cycle's time goes (measured before any row was re-run on the extraction)

Ten cycles of the whole monitor at tt, VMON 1.21 V, code 32, one ngspice run alone (rusage):

| deck | analysis time | accepted time points |
|---|---|---|
| schematic, reltol=1e-4, Gear, trtol=1 (the first build's options) | 24.4 s | 9,640 |
| the same with each capacitor group lumped into one instance (m = its count) | 23.1 s | 9,637 |
| schematic, trtol=1, KLU | 19.9 s | 9,296 |
| schematic, trtol=3, KLU | 15.6 s | 6,651 |
| schematic, trtol=3, KLU, machine loaded by three other runs | 22.6 s | 6,441 |
| drawn core's extraction, trtol=3, KLU, same load | 24.9 s | 7,143 |
| extraction, trtol=3, KLU, bypass=1, same load | 13.9 s (18.2 s without bypass in the same pair of runs) | 6,922 |

- The array's 1,086 MIM instances cost about 1 s of 24: the time goes to the 294 MOSFETs'
  evaluation (matrix load, about two thirds) and to the time points around the edges: of about 950
  time points a cycle, about 820 fall within 40 ns of the clock's edges (the phases, the
  bootstrap, the reference phase, the decision), and about 40 in each quiet half-cycle.
- The extraction costs about 10 % more a cycle than the schematic (the first extraction, its core
  timed on the deck above before any row was re-run on it).
- An ngspice load of the whole monitor takes about 1.2 s; the operating point and the first
  cycle about 3 s.
- Under the 100 MHz ringing of the noise row a cycle costs 4 to 5 times a quiet one (the
  ringing's 1 ns edges hold the step near 0.2 ns): about 6.5 s a cycle at tt, loaded.
- The same 16 trim runs (ss_cold, 85 C, 16 seeds, extraction) took 22 s each alone, 24.3 s each at
  4 runs at once and 31.7 s at 8 with two more runs of other work: hence the cap of 6 on `JOBS`.

## What was cut (simulated cycles and simulator effort; no row, sample, corner or condition)

| change | where | cycles (or time) before | after |
|---|---|---|---|
| Gear with trtol=3 (from 1), KLU, bypass=1; reltol stays 1e-4 (1e-3 and trtol=7 moved the trip point at ss_cold: doc/failures.md, "Simulator tolerances") | every bench | 1 | about 0.5 of the time a cycle |
| trip searches start from a bracket where T is known to lie, with a wider retry; the ends are tried only when the search hugs one (moire/search.py, tests/test_search.py) | trim, hyst, latency, noise, vref | 12 decisions for T (0.16 mV), 11 x 3 cycles for R | 8 (0.16 mV) for T, 7 (0.2 mV) after trim, 7 x 3 (0.2 mV) for R |
| one warm-up cycle (vref at ss_cold and ff_hot gave the same T with one as with two) | every command bench | 3 | 1 |
| the ramp spans T_nominal - 15 mV to T_nominal + 35 mV (the window and a margin of 8 mV past the lowest T and the highest R seen on the extraction) | ramp | 245 | 105 |
| the 1 V/ms fall of the latency bench starts 4 mV above T | latency | 92 | about 53 |
| at most 6 runs at once | all | 8 | 6 |

## The runs of one CI, measured

The whole `.ci/run` of commit 3bb7ac8, the first with the model, the trim search's bench and flow,
the power-up row and the two new faults, on a clean clone with an empty HOME, on this 8-core
machine, 2026-12-25. `make check` took 2915 s (48.6 minutes; the 30-minute aim is missed, the
120-minute stop is far), with `signoff run -j 4`; the verdicts were SIGNOFF PASS core and SIGNOFF
OPEN monitor. The shell's own count for the whole run was 10,762 s of user time and 205 s of
system time (`time`): 10,966 core-seconds of CPU, within the 12,000. The runs' seconds, read off
their folders as above:

| configuration | bench | cycles a run (about) | runs | core-seconds | mean a run |
|---|---|---|---|---|---|
| monitor | trim | 21 at tt (1 warm, 8 untrimmed T, 6 search, 6 T after trim); 14 elsewhere, with a second load | 140 | 3712 | 26.5 |
| monitor | noise | 198: 30 quiet (1 warm, T in 8, R in 7 x 3), 168 under ringing (2 x (4 entry + 4 x 20)) | 3 | 3573 | 1191 |
| monitor | ramp | 87 | 9 | 1598 | 178 |
| monitor | latency | about 53 (T in 8, then 4 phases of about 11) | 3 | 465 | 155 |
| monitor | hyst | 88 (3 codes: T in 8, R in 7 x 3) | 3 | 363 | 121 |
| monitor | model | 31 of the core in place (2 warm, 13 weights, 2 x 8 threshold), 25 of the whole monitor (1 warm, T at 3 codes), Icarus | 3 | 179 | 60 |
| monitor | powerup | 15 of two monitors, from 0 V | 3 | 182 | 61 |
| monitor | supply | 31, two copies of the monitor | 1 | 126 | 126 |
| monitor | soa | 6 (0.2 ns steps) | 3 | 105 | 35 |
| monitor | vref | 19 | 3 | 84 | 28 |
| monitor | boot | 16 | 3 | 78 | 26 |
| monitor | logic_flow | the stock OpenROAD flow, one core | 1 | 77 | 77 |
| monitor | trimstep | 7 | 3 | 40 | 13 |
| monitor | logic_bench | Icarus, 82 parts | 1 | 2 | 2 |
| monitor | faults: trim4_half (`make views`, the extraction, the model bench at three corners), search_keeps_on_flag1 (logic_bench) | | 4 | 247 | |
| core | core_boot | 16, the core alone | 3 | 52 | 17 |
| core | faults (wells_to_vdd: core_boot at three corners; missing_via3: LVS) | | 3 | 40 | |
| core | DRC (Magic and KLayout), LVS, extraction | | | about 10 (signoff's check times) | |

In all about 10,930 core-seconds of runs, within the 10,966 of CPU that the shell counted (pytest's
3 s and the layout builds are the rest). The longest single run was a noise run, about 20 minutes,
under the 30-minute ceiling of one run.

The CI before it, of 0459f7c (the same benches with at most 6 runs at once, the flow on 2 cores,
a trimmed part's T bracket of +/-12.8 mV in 7 halvings and a ramp of 105 cycles), passed but
counted 13,201 core-seconds of CPU (user 12,939 s, system 262 s; `make check` 2680 s), over the
budget. The old benches' runs took longer than in the CI of 1519f14, which ran them at 6 at once
too (trim 31.0 s a run against 25.8 s, noise 1474 s against 1220 s, ramp 192 s against 167 s,
supply 375 s against 170 s), with the new benches and the flow's second core beside them. The runs of a
bench slow each other on this machine: trim runs at tt took 31.4 s each at 4 at once and 38.9 s
at 8 (`signoff sim ... trim --samples N -j N`, this session). The cuts, each a count of cycles or
a number of parallel runs (no row, sample, corner or condition):

| change | cycles (or time) before | after |
|---|---|---|
| at most 4 signoff runs at once (Makefile `JOBS`) | 6 | 4 |
| the OpenROAD flow on one core (its wall time stayed about the same: 90 s against 97 s on 2) | 2 cores, 143 s of CPU | 1 core, 77 s |
| a trimmed part's T from +/-6.4 mV in 6 halvings (0.2 mV; at most 5.5 mV off over all 140 runs), the wide retry kept | 7 decisions | 6 |
| the ramp from T_nominal + 31 mV to T_nominal - 10 mV (4 mV past the highest R and the lowest T seen on the extraction) | 105 cycles | 87 |

On 2 cores the same work would take about 92 minutes (10,966 / 2 / 60), under the 120-minute
stop, if the runs' seconds there are no longer than here.

### The CI of 1519f14 (before the model and the logic)

The whole `.ci/run` of commit 1519f14 took 2137 s in `make check` with `signoff run -j 6`: SIGNOFF
PASS core, SIGNOFF OPEN monitor, 10,240 core-seconds of CPU (user 10,040 s, system 203 s). By
bench: trim 140 runs, 3616 s; noise 3, 3659 s; ramp 9, 1502 s (105 cycles); latency 3, 452 s;
hyst 3, 400 s; supply 1, 170 s; soa 3, 125 s; boot 3, 83 s; vref 3, 81 s; trimstep 3, 35 s;
core_boot 3, 39 s; the core's faults 18 s; about 10,190 core-seconds of runs. The first build's CI
took about 20,000 to 23,500 core-seconds (2950 s on 8 cores).
