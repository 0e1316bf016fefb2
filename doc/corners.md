# Corner closing: each block at the crossings

Before the three locked corners count as closed, each block's shortest bench runs once, outside CI,
at the crossings of process, supply and temperature that the specification's ranges allow. This
page holds those runs, and you repeat one with `python3 -m moire.blocks` as shown below. Every run
is on the block's schematic with no mismatch.

- The bootstrap's rows come from the cell on 5 V devices, on the tree of 2c5ed35. Each run took its
  edge times from a clockgen_tb run at the same corner on the same tree.
- The other blocks' rows come from the cells of 44d4caf, with the reference phase PHR in ctrl and
  C_R's switches on GRR and GNR in the array. Later commits change no device or net of those blocks,
  but clockgen_tb carries the bootstrap as PH1's load, and its rows were run with the 1.8 V cell.

The bootstrap and the StrongARM have no estimated wire loads in their schematics, since the drawn
core's extraction carries their wiring. bootstrap_tb puts VGATE's 3 fF back, because VGATE is a
port, and not that of CB_TOP or CB_BOT.

## How it was run

`moire/blocks.py` knows the crossings (`python3 -m moire.blocks --help`, tests in
`tests/test_blocks.py`): ss_1v62_85c, ff_1v62_85c, ff_1v98_m20c, the skews sf and fs at 1.62 and
1.98 V, -20 and 85 C (sf_1v62_m20c to fs_1v98_85c), and passives against transistors,
ss_cold_rclow (ss devices, resistors and capacitors low, 1.62 V, -20 C) and ff_hot_rchigh (ff
devices, R and C high, 1.98 V, 85 C). ss at 1.62 V and -20 C is ss_cold itself. The kit's library
has no section that joins a device corner to a res/cap corner, so at those two the runner includes
the kit's model files one by one, as the .lib sections and signoff's run headers do. The locked
corners are in the table too, for comparison. strongarm_offset ran at tt only (below).

The clockgen, StrongARM and srlatch rows ran two at a time into build/h3/blocks/<bench>/<corner>/,
through moire.blocks.run by a driver script, the same as

    python3 -m moire.blocks clockgen_tb strongarm_tran srlatch_tran --corner tt --corner ss_cold \
        --corner ff_hot --crossings --out build/h3/blocks

The bootstrap's rows ran as clockgen_tb at all 16 corners into build/try/blk_cg, then at each
corner C

    python3 -m moire.blocks bootstrap_tb --corner C --param tp1f=.. --param tp2r=.. \
        --param tp2f=.. --param tp1r=.. --out build/try/blk_boot

with clockgen_tb's `t_ph1_fall_ns`, `t_ph2_rise_ns`, `t_ph2_fall_ns` and `t_ph1_rise_ns` at that
corner, so that PH1 and PH2 reach the bootstrap where clockgen puts them.

## What "works" means here

- bootstrap (bootstrap_tb at VMON 0, 0.5, 1.0 and 1.5 V). The drive, VGATE - VMON, is taken as its
  least over the four levels and must be at least 1.35 V, the budget set at ss_cold and held at
  every crossing. VGATE must fall below VBOT + Vth(MS) before PH2's 10 % rise, and VBOT must come
  within 0.05 mV of VMON well inside the track of about 470 ns. The current at 1 MHz is given
  against its budget of 0.2 uA at tt. The SOA margin is given too, each device against its rating
  (1.98 V for MS, 5.5 V for the 5 V devices), with the device that has the least and the margin of
  M5A, the device of the finding corner_boot_m5a_cold.
- clockgen + ctrl (clockgen_tb): the four phase gaps (PH1E-PH1, PH1-PH2, PH2-PH1E, PH2-PH1, 10 %
  to 10 %) >= 2 ns; >= 100 ns of settling before CMPCLK; the bootstrap's VGATE off before PH2;
  HYS steady through PH2; every GR/GN pair break-before-make at the switches' thresholds (GN below
  0.3 V before GR passes 0.9 V, its switch's source being VREF at 0.6 V) and for a TRIM change
  inside PH2. The gap at the lines' 10 % points is given beside it.
- strongarm (strongarm_tran): a decision on 1 mV at X (inputs floating, as in the macro) within
  50 ns (the budget, set at ss_cold).
- srlatch (srlatch_tran, driven by the real StrongARM): FLAG valid <= 20 ns after the winning
  output crosses VDD/2, and steady within 10 % of its rail through every reset and repeated
  decision, the 10 uV decisions (the loser's highest rise) included.

## The table

The figures are as the benches print them in each run's `figures.txt`, under build/try/blk_boot for
the bootstrap and build/h3/blocks for the other blocks. "Run" names the bench, the crossing and the
tree.

| block | crossing | figures | works | run |
|---|---|---|---|---|
| bootstrap | tt: tt, 1.8 V, 27 C | drive 1.712 V; VGATE off 5.24 ns before PH2; VBOT settled in 15.7 ns; 0.086 uA; SOA +0.220 V (MS); M5A +3.31 V | yes | bootstrap_tb, tt, the tree of 2c5ed35, schematic |
| bootstrap | ss_cold: ss, 1.62 V, -20 C | drive 1.542 V; VGATE off 8.80 ns before PH2; VBOT settled in 18.8 ns; 0.085 uA; SOA +0.369 V (MS); M5A +3.21 V | yes | bootstrap_tb, ss_cold, the tree of 2c5ed35, schematic |
| bootstrap | ff_hot: ff, 1.98 V, 85 C | drive 1.880 V; VGATE off 3.67 ns before PH2; VBOT settled in 14.6 ns; 0.094 uA; SOA +0.049 V (MS); M5A +3.40 V | yes | bootstrap_tb, ff_hot, the tree of 2c5ed35, schematic |
| bootstrap | ss_1v62_85c: ss, 1.62 V, 85 C | drive 1.538 V; VGATE off 8.34 ns before PH2; VBOT settled in 20.2 ns; 0.078 uA; SOA +0.373 V (MS); M5A +3.37 V | yes | bootstrap_tb, ss_1v62_85c, the tree of 2c5ed35, schematic |
| bootstrap | ff_1v62_85c: ff, 1.62 V, 85 C | drive 1.537 V; VGATE off 6.56 ns before PH2; VBOT settled in 16.6 ns; 0.081 uA; SOA +0.370 V (MS); M5A +3.49 V | yes | bootstrap_tb, ff_1v62_85c, the tree of 2c5ed35, schematic |
| bootstrap | ff_1v98_m20c: ff, 1.98 V, -20 C | drive 1.886 V; VGATE off 3.34 ns before PH2; VBOT settled in 13.2 ns; 0.093 uA; SOA +0.046 V (MS); M5A +3.28 V | yes | bootstrap_tb, ff_1v98_m20c, the tree of 2c5ed35, schematic |
| bootstrap | sf_1v62_m20c: sf, 1.62 V, -20 C | drive 1.537 V; VGATE off 8.19 ns before PH2; VBOT settled in 16.9 ns; 0.120 uA; SOA +0.338 V (MS); M5A +3.38 V | yes | bootstrap_tb, sf_1v62_m20c, the tree of 2c5ed35, schematic |
| bootstrap | sf_1v62_85c: sf, 1.62 V, 85 C | drive 1.533 V; VGATE off 7.52 ns before PH2; VBOT settled in 17.8 ns; 0.100 uA; SOA +0.348 V (MS); M5A +3.54 V | yes | bootstrap_tb, sf_1v62_85c, the tree of 2c5ed35, schematic |
| bootstrap | sf_1v98_m20c: sf, 1.98 V, -20 C | drive 1.882 V; VGATE off 3.78 ns before PH2; VBOT settled in 13.8 ns; 0.109 uA; SOA +0.051 V (MS); M5A +3.34 V | yes | bootstrap_tb, sf_1v98_m20c, the tree of 2c5ed35, schematic |
| bootstrap | sf_1v98_85c: sf, 1.98 V, 85 C | drive 1.877 V; VGATE off 4.10 ns before PH2; VBOT settled in 15.3 ns; 0.104 uA; SOA +0.054 V (MS); M5A +3.38 V | yes | bootstrap_tb, sf_1v98_85c, the tree of 2c5ed35, schematic |
| bootstrap | fs_1v62_m20c: fs, 1.62 V, -20 C | drive 1.545 V; VGATE off 7.41 ns before PH2; VBOT settled in 17.0 ns; 0.068 uA; SOA +0.387 V (MS); M5A +3.15 V | yes | bootstrap_tb, fs_1v62_m20c, the tree of 2c5ed35, schematic |
| bootstrap | fs_1v62_85c: fs, 1.62 V, 85 C | drive 1.541 V; VGATE off 7.32 ns before PH2; VBOT settled in 19.0 ns; 0.070 uA; SOA +0.379 V (MS); M5A +3.31 V | yes | bootstrap_tb, fs_1v62_85c, the tree of 2c5ed35, schematic |
| bootstrap | fs_1v98_m20c: fs, 1.98 V, -20 C | drive 1.890 V; VGATE off 3.67 ns before PH2; VBOT settled in 14.2 ns; 0.083 uA; SOA +0.039 V (MS); M5A +3.10 V | yes | bootstrap_tb, fs_1v98_m20c, the tree of 2c5ed35, schematic |
| bootstrap | fs_1v98_85c: fs, 1.98 V, 85 C | drive 1.883 V; VGATE off 4.10 ns before PH2; VBOT settled in 16.1 ns; 0.085 uA; SOA +0.045 V (MS); M5A +3.26 V | yes | bootstrap_tb, fs_1v98_85c, the tree of 2c5ed35, schematic |
| bootstrap | ss_cold_rclow: ss, 1.62 V, -20 C, R/C low | drive 1.531 V; VGATE off 8.81 ns before PH2; VBOT settled in 15.6 ns; 0.085 uA; SOA +0.370 V (MS); M5A +3.21 V | yes | bootstrap_tb, ss_cold_rclow, the tree of 2c5ed35, schematic |
| bootstrap | ff_hot_rchigh: ff, 1.98 V, 85 C, R/C high | drive 1.892 V; VGATE off 3.67 ns before PH2; VBOT settled in 18.4 ns; 0.095 uA; SOA +0.041 V (MS); M5A +3.40 V | yes | bootstrap_tb, ff_hot_rchigh, the tree of 2c5ed35, schematic |
| clockgen + ctrl | tt: tt, 1.8 V, 27 C | least clear phase gap 4.66 ns; settling 487.9 ns; VGATE off 6.85 ns before PH2; GR/GN gap at the switches 0.207 ns, at 10 % 0.019 ns, TRIM change 0.035 ns; clockgen 0.356 uA, ctrl 0.203 uA | yes | clockgen_tb, tt, working tree of 2026-12-25, schematic |
| clockgen + ctrl | ss_cold: ss, 1.62 V, -20 C | least clear phase gap 7.49 ns; settling 480.4 ns; VGATE off 11.32 ns before PH2; GR/GN gap at the switches 0.434 ns, at 10 % 0.073 ns, TRIM change 0.084 ns; clockgen 0.298 uA, ctrl 0.172 uA | yes | clockgen_tb, ss_cold, working tree of 2026-12-25, schematic |
| clockgen + ctrl | ff_hot: ff, 1.98 V, 85 C | least clear phase gap 3.33 ns; settling 491.2 ns; VGATE off 4.92 ns before PH2; GR/GN gap at the switches 0.106 ns, at 10 % -0.011 ns (order lost 6 times), TRIM change 0.009 ns; clockgen 0.606 uA, ctrl 0.314 uA | yes; 10 % order lost (open 3) | clockgen_tb, ff_hot, working tree of 2026-12-25, schematic |
| clockgen + ctrl | ss_1v62_85c: ss, 1.62 V, 85 C | least clear phase gap 7.37 ns; settling 480.8 ns; VGATE off 10.89 ns before PH2; GR/GN gap at the switches 0.345 ns, at 10 % 0.039 ns, TRIM change 0.054 ns; clockgen 0.318 uA, ctrl 0.183 uA | yes | clockgen_tb, ss_1v62_85c, working tree of 2026-12-25, schematic |
| clockgen + ctrl | ff_1v62_85c: ff, 1.62 V, 85 C | least clear phase gap 5.62 ns; settling 485.4 ns; VGATE off 8.30 ns before PH2; GR/GN gap at the switches 0.201 ns, at 10 % 0.003 ns, TRIM change 0.029 ns; clockgen 0.416 uA, ctrl 0.230 uA | yes | clockgen_tb, ff_1v62_85c, working tree of 2026-12-25, schematic |
| clockgen + ctrl | ff_1v98_m20c: ff, 1.98 V, -20 C | least clear phase gap 2.95 ns; settling 492.3 ns; VGATE off 4.37 ns before PH2; GR/GN gap at the switches 0.122 ns, at 10 % 0.007 ns, TRIM change 0.019 ns; clockgen 0.398 uA, ctrl 0.230 uA | yes | clockgen_tb, ff_1v98_m20c, working tree of 2026-12-25, schematic |
| clockgen + ctrl | sf_1v62_m20c: sf, 1.62 V, -20 C | least clear phase gap 7.08 ns; settling 481.8 ns; VGATE off 10.53 ns before PH2; GR/GN gap at the switches 0.485 ns, at 10 % 0.083 ns, TRIM change 0.096 ns; clockgen 0.289 uA, ctrl 0.168 uA | yes | clockgen_tb, sf_1v62_m20c, working tree of 2026-12-25, schematic |
| clockgen + ctrl | sf_1v62_85c: sf, 1.62 V, 85 C | least clear phase gap 6.62 ns; settling 482.9 ns; VGATE off 9.75 ns before PH2; GR/GN gap at the switches 0.354 ns, at 10 % 0.051 ns, TRIM change 0.065 ns; clockgen 0.314 uA, ctrl 0.180 uA | yes | clockgen_tb, sf_1v62_85c, working tree of 2026-12-25, schematic |
| clockgen + ctrl | sf_1v98_m20c: sf, 1.98 V, -20 C | least clear phase gap 3.47 ns; settling 491.0 ns; VGATE off 5.10 ns before PH2; GR/GN gap at the switches 0.220 ns, at 10 % 0.034 ns, TRIM change 0.046 ns; clockgen 0.386 uA, ctrl 0.221 uA | yes | clockgen_tb, sf_1v98_m20c, working tree of 2026-12-25, schematic |
| clockgen + ctrl | sf_1v98_85c: sf, 1.98 V, 85 C | least clear phase gap 3.84 ns; settling 490.0 ns; VGATE off 5.61 ns before PH2; GR/GN gap at the switches 0.183 ns, at 10 % 0.019 ns, TRIM change 0.036 ns; clockgen 0.417 uA, ctrl 0.236 uA | yes | clockgen_tb, sf_1v98_85c, working tree of 2026-12-25, schematic |
| clockgen + ctrl | fs_1v62_m20c: fs, 1.62 V, -20 C | least clear phase gap 6.18 ns; settling 483.7 ns; VGATE off 9.33 ns before PH2; GR/GN gap at the switches 0.242 ns, at 10 % 0.021 ns, TRIM change 0.041 ns; clockgen 0.307 uA, ctrl 0.178 uA | yes | clockgen_tb, fs_1v62_m20c, working tree of 2026-12-25, schematic |
| clockgen + ctrl | fs_1v62_85c: fs, 1.62 V, 85 C | least clear phase gap 6.36 ns; settling 483.2 ns; VGATE off 9.45 ns before PH2; GR/GN gap at the switches 0.204 ns, at 10 % -0.015 ns (order lost 15 times), TRIM change 0.019 ns; clockgen 0.397 uA, ctrl 0.232 uA | yes; 10 % order lost (open 3) | clockgen_tb, fs_1v62_85c, working tree of 2026-12-25, schematic |
| clockgen + ctrl | fs_1v98_m20c: fs, 1.98 V, -20 C | least clear phase gap 3.28 ns; settling 491.3 ns; VGATE off 4.81 ns before PH2; GR/GN gap at the switches 0.122 ns, at 10 % -0.002 ns (order lost 2 times), TRIM change 0.021 ns; clockgen 0.406 uA, ctrl 0.227 uA | yes; 10 % order lost (open 3) | clockgen_tb, fs_1v98_m20c, working tree of 2026-12-25, schematic |
| clockgen + ctrl | fs_1v98_85c: fs, 1.98 V, 85 C | least clear phase gap 3.76 ns; settling 490.0 ns; VGATE off 5.52 ns before PH2; GR/GN gap at the switches 0.107 ns, at 10 % -0.020 ns (order lost 15 times), TRIM change 0.011 ns; clockgen 0.541 uA, ctrl 0.304 uA | yes; 10 % order lost (open 3) | clockgen_tb, fs_1v98_85c, working tree of 2026-12-25, schematic |
| clockgen + ctrl | ss_cold_rclow: ss, 1.62 V, -20 C, R/C low | least clear phase gap 7.49 ns; settling 480.4 ns; VGATE off 11.32 ns before PH2; GR/GN gap at the switches 0.434 ns, at 10 % 0.073 ns, TRIM change 0.084 ns; clockgen 0.298 uA, ctrl 0.172 uA | yes | clockgen_tb, ss_cold_rclow, working tree of 2026-12-25, schematic |
| clockgen + ctrl | ff_hot_rchigh: ff, 1.98 V, 85 C, R/C high | least clear phase gap 3.33 ns; settling 491.2 ns; VGATE off 4.92 ns before PH2; GR/GN gap at the switches 0.106 ns, at 10 % -0.011 ns (order lost 6 times), TRIM change 0.009 ns; clockgen 0.606 uA, ctrl 0.314 uA | yes; 10 % order lost (open 3) | clockgen_tb, ff_hot_rchigh, working tree of 2026-12-25, schematic |
| strongarm | tt: tt, 1.8 V, 27 C | decision at 1 mV 6.80 ns, 0.1 mV 7.45 ns; loser's peak 0.59 V; 229 fC a decision; 0.7 nA after it | yes | strongarm_tran, tt, working tree of 2026-12-25, schematic |
| strongarm | ss_cold: ss, 1.62 V, -20 C | decision at 1 mV 34.43 ns, 0.1 mV 39.22 ns; loser's peak 0.48 V; 140 fC a decision; 0.0 nA after it | yes | strongarm_tran, ss_cold, working tree of 2026-12-25, schematic |
| strongarm | ff_hot: ff, 1.98 V, 85 C | decision at 1 mV 3.40 ns, 0.1 mV 3.60 ns; loser's peak 0.64 V; 367 fC a decision; 133.7 nA after it | yes | strongarm_tran, ff_hot, working tree of 2026-12-25, schematic |
| strongarm | ss_1v62_85c: ss, 1.62 V, 85 C | decision at 1 mV 10.86 ns, 0.1 mV 11.90 ns; loser's peak 0.57 V; 199 fC a decision; 1.6 nA after it | yes | strongarm_tran, ss_1v62_85c, working tree of 2026-12-25, schematic |
| strongarm | ff_1v62_85c: ff, 1.62 V, 85 C | decision at 1 mV 7.78 ns, 0.1 mV 8.36 ns; loser's peak 0.57 V; 213 fC a decision; 66.7 nA after it | yes | strongarm_tran, ff_1v62_85c, working tree of 2026-12-25, schematic |
| strongarm | ff_1v98_m20c: ff, 1.98 V, -20 C | decision at 1 mV 4.04 ns, 0.1 mV 4.40 ns; loser's peak 0.62 V; 271 fC a decision; 0.7 nA after it | yes | strongarm_tran, ff_1v98_m20c, working tree of 2026-12-25, schematic |
| strongarm | sf_1v62_m20c: sf, 1.62 V, -20 C | decision at 1 mV 47.74 ns, 0.1 mV 53.73 ns; loser's peak 0.45 V; 135 fC a decision; 0.0 nA after it | yes; thin (open 4) | strongarm_tran, sf_1v62_m20c, working tree of 2026-12-25, schematic |
| strongarm | sf_1v62_85c: sf, 1.62 V, 85 C | decision at 1 mV 11.87 ns, 0.1 mV 12.81 ns; loser's peak 0.50 V; 192 fC a decision; 2.5 nA after it | yes | strongarm_tran, sf_1v62_85c, working tree of 2026-12-25, schematic |
| strongarm | sf_1v98_m20c: sf, 1.98 V, -20 C | decision at 1 mV 5.75 ns, 0.1 mV 6.29 ns; loser's peak 0.53 V; 259 fC a decision; 0.0 nA after it | yes | strongarm_tran, sf_1v98_m20c, working tree of 2026-12-25, schematic |
| strongarm | sf_1v98_85c: sf, 1.98 V, 85 C | decision at 1 mV 4.49 ns, 0.1 mV 4.79 ns; loser's peak 0.57 V; 330 fC a decision; 5.0 nA after it | yes | strongarm_tran, sf_1v98_85c, working tree of 2026-12-25, schematic |
| strongarm | fs_1v62_m20c: fs, 1.62 V, -20 C | decision at 1 mV 16.60 ns, 0.1 mV 18.90 ns; loser's peak 0.57 V; 145 fC a decision; 0.1 nA after it | yes | strongarm_tran, fs_1v62_m20c, working tree of 2026-12-25, schematic |
| strongarm | fs_1v62_85c: fs, 1.62 V, 85 C | decision at 1 mV 7.27 ns, 0.1 mV 7.90 ns; loser's peak 0.65 V; 214 fC a decision; 36.4 nA after it | yes | strongarm_tran, fs_1v62_85c, working tree of 2026-12-25, schematic |
| strongarm | fs_1v98_m20c: fs, 1.98 V, -20 C | decision at 1 mV 3.88 ns, 0.1 mV 4.29 ns; loser's peak 0.68 V; 278 fC a decision; 0.3 nA after it | yes | strongarm_tran, fs_1v98_m20c, working tree of 2026-12-25, schematic |
| strongarm | fs_1v98_85c: fs, 1.98 V, 85 C | decision at 1 mV 3.38 ns, 0.1 mV 3.63 ns; loser's peak 0.72 V; 359 fC a decision; 61.1 nA after it | yes | strongarm_tran, fs_1v98_85c, working tree of 2026-12-25, schematic |
| strongarm | ss_cold_rclow: ss, 1.62 V, -20 C, R/C low | decision at 1 mV 34.43 ns, 0.1 mV 39.22 ns; loser's peak 0.48 V; 140 fC a decision; 0.0 nA after it | yes | strongarm_tran, ss_cold_rclow, working tree of 2026-12-25, schematic |
| strongarm | ff_hot_rchigh: ff, 1.98 V, 85 C, R/C high | decision at 1 mV 3.40 ns, 0.1 mV 3.60 ns; loser's peak 0.64 V; 367 fC a decision; 133.7 nA after it | yes | strongarm_tran, ff_hot_rchigh, working tree of 2026-12-25, schematic |
| srlatch | tt: tt, 1.8 V, 27 C | set 0.70 ns, reset 0.62 ns; FLAG holds 1.800 / 0.0006 V; 0 of 4 decisions at 10 uV against the input | yes | srlatch_tran, tt, working tree of 2026-12-25, schematic |
| srlatch | ss_cold: ss, 1.62 V, -20 C | set 1.33 ns, reset 1.17 ns; FLAG holds 1.620 / 0.0005 V; 0 of 4 decisions at 10 uV against the input | yes | srlatch_tran, ss_cold, working tree of 2026-12-25, schematic |
| srlatch | ff_hot: ff, 1.98 V, 85 C | set 0.64 ns, reset 0.58 ns; FLAG holds 1.980 / 0.0007 V; 0 of 4 decisions at 10 uV against the input | yes | srlatch_tran, ff_hot, working tree of 2026-12-25, schematic |
| srlatch | ss_1v62_85c: ss, 1.62 V, 85 C | set 1.10 ns, reset 1.03 ns; FLAG holds 1.620 / 0.0006 V; 0 of 4 decisions at 10 uV against the input | yes | srlatch_tran, ss_1v62_85c, working tree of 2026-12-25, schematic |
| srlatch | ff_1v62_85c: ff, 1.62 V, 85 C | set 0.85 ns, reset 0.77 ns; FLAG holds 1.620 / 0.0007 V; 0 of 4 decisions at 10 uV against the input | yes | srlatch_tran, ff_1v62_85c, working tree of 2026-12-25, schematic |
| srlatch | ff_1v98_m20c: ff, 1.98 V, -20 C | set 0.52 ns, reset 0.41 ns; FLAG holds 1.980 / 0.0007 V; 0 of 4 decisions at 10 uV against the input | yes | srlatch_tran, ff_1v98_m20c, working tree of 2026-12-25, schematic |
| srlatch | sf_1v62_m20c: sf, 1.62 V, -20 C | set 0.95 ns, reset 0.72 ns; FLAG holds 1.620 / 0.0006 V; 0 of 4 decisions at 10 uV against the input | yes | srlatch_tran, sf_1v62_m20c, working tree of 2026-12-25, schematic |
| srlatch | sf_1v62_85c: sf, 1.62 V, 85 C | set 0.89 ns, reset 0.74 ns; FLAG holds 1.620 / 0.0006 V; 0 of 4 decisions at 10 uV against the input | yes | srlatch_tran, sf_1v62_85c, working tree of 2026-12-25, schematic |
| srlatch | sf_1v98_m20c: sf, 1.98 V, -20 C | set 0.60 ns, reset 0.45 ns; FLAG holds 1.980 / 0.0006 V; 0 of 4 decisions at 10 uV against the input | yes | srlatch_tran, sf_1v98_m20c, working tree of 2026-12-25, schematic |
| srlatch | sf_1v98_85c: sf, 1.98 V, 85 C | set 0.65 ns, reset 0.55 ns; FLAG holds 1.980 / 0.0007 V; 0 of 4 decisions at 10 uV against the input | yes | srlatch_tran, sf_1v98_85c, working tree of 2026-12-25, schematic |
| srlatch | fs_1v62_m20c: fs, 1.62 V, -20 C | set 1.19 ns, reset 1.13 ns; FLAG holds 1.620 / 0.0006 V; 0 of 4 decisions at 10 uV against the input | yes | srlatch_tran, fs_1v62_m20c, working tree of 2026-12-25, schematic |
| srlatch | fs_1v62_85c: fs, 1.62 V, 85 C | set 1.05 ns, reset 1.05 ns; FLAG holds 1.620 / 0.0006 V; 0 of 4 decisions at 10 uV against the input | yes | srlatch_tran, fs_1v62_85c, working tree of 2026-12-25, schematic |
| srlatch | fs_1v98_m20c: fs, 1.98 V, -20 C | set 0.58 ns, reset 0.53 ns; FLAG holds 1.980 / 0.0007 V; 0 of 4 decisions at 10 uV against the input | yes | srlatch_tran, fs_1v98_m20c, working tree of 2026-12-25, schematic |
| srlatch | fs_1v98_85c: fs, 1.98 V, 85 C | set 0.71 ns, reset 0.70 ns; FLAG holds 1.980 / 0.0006 V; 0 of 4 decisions at 10 uV against the input | yes | srlatch_tran, fs_1v98_85c, working tree of 2026-12-25, schematic |
| srlatch | ss_cold_rclow: ss, 1.62 V, -20 C, R/C low | set 1.33 ns, reset 1.17 ns; FLAG holds 1.620 / 0.0005 V; 0 of 4 decisions at 10 uV against the input | yes | srlatch_tran, ss_cold_rclow, working tree of 2026-12-25, schematic |
| srlatch | ff_hot_rchigh: ff, 1.98 V, 85 C, R/C high | set 0.64 ns, reset 0.58 ns; FLAG holds 1.980 / 0.0007 V; 0 of 4 decisions at 10 uV against the input | yes | srlatch_tran, ff_hot_rchigh, working tree of 2026-12-25, schematic |

## Open (each is kept as a row of the project's own configuration or listed in signoff/pending)

1. **bootstrap, SOA at 1.98 V (ff_hot, ff_1v98_m20c, sf and fs at 1.98 V, ff_hot_rchigh). Closed.**
   With the 1.8 V cell these crossings read -0.10 to -0.22 V, kicks past the 1.98 V rails that no
   size removed (doc/failures.md, "Bootstrap SOA"). On the cell with 5 V devices, MS is the worst
   device at every crossing, with +0.039 to +0.054 V at 1.98 V, and every 5 V device keeps more
   than 3 V. MS's margin is the room between the drive at VMON 0 and 1.98 V, and on the drawn
   core's extraction, where CB's wiring lowers the drive, it is +0.098 V or more at VMON 0 and
   +0.159 V or more in the soa rows (doc/blocks/bootstrap.md).
2. **bootstrap, M5A at 1.62 V and -20 C (finding corner_boot_m5a_cold). Closed.** As track starts,
   VGATE steps to VMON + drive while N5, the cascode's source, can rise only to VDD - Vt(M5A), so
   Vds(M5A) is about VMON + Vt, which no size moves. The 1.8 V cell read -0.064 V at ss_cold,
   -0.088 V at fs_1v62_m20c and -0.059 V at ss_cold_rclow against 1.98 V. M5A is now a 5 V device
   rated 5.5 V and keeps +3.21 V at ss_cold, +3.15 V at fs_1v62_m20c and +3.10 V at fs_1v98_m20c,
   the least at any crossing. The own row soa_low judges the same condition on the extraction
   (+0.311 V at ss_cold, MS the worst device, M5A +2.48 V).
3. **ctrl, GR/GN at 10 % at fast-NMOS hot and 1.98 V corners** (ff_hot, ff_hot_rchigh, fs at
   1.62 V 85 C and at 1.98 V): the rising line of a pair passes 10 % 2-20 ps before the falling one
   is below 10 % (2 to 15 of the 35 transitions checked). At the switches' own thresholds the gap stays
   0.11-0.49 ns at every crossing, so VREF and VREFN are never joined through a bottom plate: the
   block works. The interlock's NOR/AOI gates give only gate delays of gap since PHR moved GR and
   GN to the same edge (before PHR, PH1's fall and PH2's rise were 5 ns apart). ctrl is not this
   work's to resize; a 10 % margin would need more delay inside each interlock (for example a
   slower GR pull-up stack), which is ctrl's owner's choice.
4. **strongarm at sf 1.62 V -20 C: 47.7 ns on 1 mV** (budget 50 ns; ss_cold 34.4 ns). It works,
   with 2.3 ns (5 %) of margin: slow NMOS with fast PMOS at the lowest supply, cold, is its
   slowest crossing, slower than ss_cold. Not resized, as it meets the budget; a resize would
   also move the offset and kickback budgeted at tt.

Notes:
- strongarm_offset, tt (tt_mm), seeds 1-20 (build/h3/blocks/strongarm_offset, working tree of
  2026-12-25, schematic): offset sigma 2.25 mV with floating inputs (2.24 mV driven), mean 0.44 mV,
  samples from -4.91 to +3.28 mV; budget 2.5 mV at X, met as a point estimate (95 % interval of
  the sigma 1.71-3.29 mV, as before: 2.23 mV in doc/blocks/strongarm.md, with the wire loads).
- The passive crossings change only what holds a kit resistor or capacitor: bootstrap_tb (CB, and
  C_S as 168 MIM units) moved (drive 1.542 -> 1.531 V at ss_cold_rclow, 1.880 -> 1.892 V at
  ff_hot_rchigh); strongarm_tran and srlatch_tran hold none and print the same figures as ss_cold
  and ff_hot to the last digit; clockgen_tb (one C_S MIM on the bootstrap's VBOT) moves in the
  fourth digit.
- clockgen_tb ran again at all 16 corners with the 5 V bootstrap on PH1 (build/try/blk_cg, the tree
  of 2c5ed35), to give the bootstrap's rows their edge times. Its phase gaps, settling, GR/GN gaps
  and currents agree with the clockgen rows above within 0.005 ns, 0.04 ns, 0.002 ns and 0.001 uA.
  Only VGATE's turn-off before PH2 moved, to 3.49 ns at ff_1v98_m20c (4.37 ns above) and 9.04 ns at
  ss_cold (11.32 ns above), because the 5 V devices turn VGATE off more slowly.
- clockgen's current at ff_hot (0.61 uA with ctrl's 0.31 uA) is above the 0.5 uA line for clocks
  and logic, whose budget is set at tt (0.36 + 0.20 = 0.56 uA at tt on this tree: ctrl's share
  grew with PHR's delay and latch from the 0.07 uA of doc/blocks/clockgen.md). That is a tt
  budget question for ctrl, raised here, not a crossing failure.
