# CI cost (design-review findings DR7, B2 and P5)

CI's whole work must stay at or under 12,000 core-seconds: the sum of every run's seconds, which
is 25 minutes on 8 cores and 100 on 2, under the 120-minute stop, with the drawn core's
extraction in (architecture, "CI cost"). CI runs `make check`: the tests, the drawn core
(`make layout`), then `signoff run` on `signoff/core.toml` and `signoff/monitor.toml`, at most 6
runs at once (`JOBS`, the machine's cores capped at 6), one ngspice thread a run.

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
| Gear with trtol=3 (from 1), KLU, bypass=1; reltol stays 1e-4 (1e-3 and trtol=7 moved the trip point at ss_cold: docs/failures.md, "Simulator tolerances") | every bench | 1 | about 0.5 of the time a cycle |
| trip searches start from a bracket where T is known to lie, with a wider retry; the ends are tried only when the search hugs one (moire/search.py, tests/test_search.py) | trim, hyst, latency, noise, vref | 12 decisions for T (0.16 mV), 11 x 3 cycles for R | 8 (0.16 mV) for T, 7 (0.2 mV) after trim, 7 x 3 (0.2 mV) for R |
| one warm-up cycle (vref at ss_cold and ff_hot gave the same T with one as with two) | every command bench | 3 | 1 |
| the ramp spans T_nominal - 15 mV to T_nominal + 35 mV (the window and a margin of 8 mV past the lowest T and the highest R seen on the extraction) | ramp | 245 | 105 |
| the 1 V/ms fall of the latency bench starts 4 mV above T | latency | 92 | about 53 |
| at most 6 runs at once | all | 8 | 6 |

## The runs of one CI, measured

The whole `.ci/run` of commit 1519f14, on a clean clone with an empty HOME, on this 8-core
machine, 2026-12-25: `make check` took 2137 s (35.6 minutes; the 30-minute aim is missed by 6
minutes, the 120-minute stop is far), with `signoff run -j 6`; verdicts SIGNOFF PASS core,
SIGNOFF OPEN monitor. The shell's own count for the whole run: 10,040 s of user time and 203 s of
system time (`time`), that is 10,240 core-seconds of CPU. The runs' seconds, read off their
folders as above:

| configuration | bench | cycles a run (about) | runs | core-seconds | mean a run |
|---|---|---|---|---|---|
| monitor | trim | 22 at tt (1 warm, 8 untrimmed T, 6 search, 7 T after trim); 15 elsewhere, with a second load | 140 | 3616 | 25.8 |
| monitor | noise | 198: 30 quiet (1 warm, T in 8, R in 7 x 3), 168 under ringing (2 x (4 entry + 4 x 20)) | 3 | 3659 | 1220 |
| monitor | ramp | 105 | 9 | 1502 | 167 |
| monitor | latency | about 53 (T in 8, then 4 phases of about 11) | 3 | 452 | 151 |
| monitor | hyst | 88 (3 codes: T in 8, R in 7 x 3) | 3 | 400 | 133 |
| monitor | supply | 31, two copies of the monitor | 1 | 170 | 170 |
| monitor | soa | 6 (0.2 ns steps) | 3 | 125 | 42 |
| monitor | boot | 16 | 3 | 83 | 28 |
| monitor | vref | 19 | 3 | 81 | 27 |
| monitor | trimstep | 7 | 3 | 35 | 12 |
| core | core_boot | 16, the core alone | 3 | 39 | 13 |
| core | faults (two: a rebuild of the layout, LVS, and core_boot at three corners for the wells fault) | | 2 | 18 (signoff's check time) | |
| core | DRC (Magic and KLayout), LVS, extraction | | | 5 (signoff's check times) | |

In all about 10,190 core-seconds of runs, within the 12,000 asked and the 10,240 of CPU that the
shell counted (pytest's 1 s and the two layout builds' few seconds are the rest). The first
build's CI took about 20,000 to 23,500 core-seconds (2950 s on 8 cores). The longest single run
was a noise run, about 20 minutes, under the 30-minute ceiling of one run. signoff starts the
runs in the order of the specification's rows, so the noise runs start after the trims and ramps
and set the end of the run; with the runs packed perfectly the same work would take 28 minutes
at 6 at once.
