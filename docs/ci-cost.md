# CI cost (design-review finding DR7)

What each bench costs, measured, and what one CI run adds up to. CI runs `signoff run` on
`signoff/monitor.toml` with `-j 8` (one ngspice thread a run, one folder a run), after the tests.
Seconds are wall-clock per run as measured in the runs named (8 runs at once on the 8 cores, so
a run shares the machine); cycles are simulated clock cycles (1 us each).

| bench | cycles a run | seconds a run (median) | seconds a cycle | runs a CI | core-seconds a CI | measured in |
|---|---|---|---|---|---|---|
| noise | 221 (48 quiet: T and R; 173 ringing: 2 x (4 entry + 4 x 20)) | about 1100 at 713f0ef (trapezoidal rule); not measured at 6d02181 with Gear and trtol=1 (the run was stopped) | about 5 (ringing) | 3 (tt, ss_cold, ff_hot) | about 3300 to 6600 | signoff sim noise, 713f0ef |
| trim | 33 at tt (warm-up, untrimmed T, 6 search steps, T), about 27 plus a second load at the other conditions | 61 | about 1.8 | 140 (20 seeds at tt; 20 seeds x 3 corners x -20, 85 C) | 8784 | signoff sim, 6d02181 |
| ramp | 245 | 642 | 2.6 | 9 (3 codes x 3 corners) | 5808 | signoff sim, 6d02181 |
| hyst | 138 (3 codes: T in 12, R in 33) | 310 | 2.2 | 3 | 927 | signoff sim, 6d02181 |
| latency | 92 | 194 | 2.1 | 3 | 577 | signoff sim, 6d02181 |
| soa | 6 (0.2 ns steps) | 66 | 11 | 3 (ff_hot; tt and ff at 1.98 V, -20 C) | 198 | signoff sim, after 6d02181 |
| supply | 31, two copies of the monitor | 213 | 6.9 | 1 | 213 | signoff sim, 6d02181 |
| boot | 16 | 46 | 2.9 | 3 | 139 | signoff sim, 6d02181 |
| trimstep | 7 | 21 | 3 | 3 | 63 | signoff sim, 6d02181 |

Total: about 20,000 to 23,500 core-seconds, that is 42 to 49 minutes on 8 cores if the runs pack
perfectly; the longest single run is a noise run (about 20 to 35 minutes). signoff starts
the runs in the order of the specification's rows, so the noise runs start after the ramps and
the trims and end the CI run. The aim is 30 minutes: this build
misses it. The ramps (1 mV a cycle over +/-60 mV, as the architecture reads the row) and the trim
searches are the bulk; the cycle counts are the least that the rows' readings allow, and Gear
integration with trtol=1 (docs/failures.md, "Latches flipped by the integrator") costs about 1.4
to 2 times the default. The hard stop of 120 minutes is not at risk.

The whole CI run, measured: on a clean clone of 98f3960 with an empty HOME, `.ci/run` ended
SIGNOFF FAIL after 3620 s of spec runs (about 61 minutes): the three noise runs reached their
30-minute time-out (docs/failures.md, "CI: the noise runs timed out"); everything else that failed
was on the pending list. The run of the next commit, 9f7a340, on a clean clone with an empty HOME: `make check` took 49 minutes (2950 s), verdict `SIGNOFF OPEN monitor (not signed off)`.
