# Corner closing: each block at the crossings

architecture.md ("Corner closing") asks for each block's shortest bench once, outside CI, at the
crossings that the supply and temperature ranges allow, before the three locked corners count as
closed. This is that table. Every run was made on 2026-12-25 on each block's schematic, with no
mismatch, on the cells that commit 44d4caf holds (the rows' "working tree of 2026-12-25"; later
commits change no device or net of these blocks): cells/bootstrap.spice with the third SOA attempt's
sizes (doc/failures.md, "Bootstrap SOA"), cells/ctrl.spice and cells/array.spice with the
reference phase PHR and C_R's switches on GRR/GNR. The bootstrap's and the StrongARM's estimated
wire loads left their schematics today when the core was drawn (its extraction carries them), so
those two blocks ran without them; bootstrap_tb puts VGATE's 3 fF back (it is a port), not CB_TOP's
or CB_BOT's (internal nets).

## How it was run

`moire/blocks.py` knows the crossings (`python3 -m moire.blocks --help`; tests in
tests/test_blocks.py): ss_1v62_85c, ff_1v62_85c, ff_1v98_m20c, the skews sf and fs at 1.62 and
1.98 V, -20 and 85 C (sf_1v62_m20c ... fs_1v98_85c), and passives against transistors,
ss_cold_rclow (ss devices, resistors and capacitors low, 1.62 V, -20 C) and ff_hot_rchigh (ff
devices, R and C high, 1.98 V, 85 C). ss at 1.62 V and -20 C is ss_cold itself. The kit's
library has no section that joins a device corner to a res/cap corner, so at those two the
runner includes the kit's model files one by one, as the .lib sections and signoff's run headers
do. The runs, two at a time, into build/h3/blocks/<bench>/<corner>/ (made through
moire.blocks.run by a driver script; the same as):

    python3 -m moire.blocks clockgen_tb strongarm_tran srlatch_tran --corner tt --corner ss_cold \
        --corner ff_hot --crossings --out build/h3/blocks
    python3 -m moire.blocks bootstrap_tb --corner C --param tp1f=.. --param tp2r=.. \
        --param tp2f=.. --param tp1r=.. --out build/h3/blocks      (each corner C)

bootstrap_tb takes clockgen's four edge times at the same corner (clockgen_tb's t_ph1_fall_ns,
t_ph2_rise_ns, t_ph2_fall_ns, t_ph1_rise_ns), so that PH1 and PH2 reach it where clockgen puts
them. The locked corners are in the table too, for comparison. strongarm_offset ran at tt only
(below).

## What "works" means here

- bootstrap (bootstrap_tb, VMON 0, 0.5, 1.0 and 1.5 V): drive = VGATE - VMON, least over the four
  levels, >= 1.35 V (the budget, set at ss_cold, held at every crossing); VGATE below VBOT + Vth(MS)
  before PH2's 10 % rise; VBOT within 0.05 mV of VMON well inside the ~480 ns track. Current at
  1 MHz is given (budget 0.2 uA, at tt). The SOA margin (DR5: 1.98 V across gate, drain and source)
  is given too: it is the pending soa rows' figure, not a budget of the crossings, and where it is
  negative the row says so.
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

Figures as the benches print them (build/h3/blocks/<bench>/<corner>/figures.txt). "Run" names the
bench, the crossing and the tree.

| block | crossing | figures | works | run |
|---|---|---|---|---|
| bootstrap | tt: tt, 1.8 V, 27 C | drive 1.699 V; VGATE off 6.81 ns before PH2; VBOT settled in 15.1 ns; 0.072 uA; SOA +0.009 V (M3) | yes | bootstrap_tb, tt, working tree of 2026-12-25, schematic |
| bootstrap | ss_cold: ss, 1.62 V, -20 C | drive 1.525 V; VGATE off 11.28 ns before PH2; VBOT settled in 17.3 ns; 0.070 uA; SOA -0.064 V (M5A) | yes; SOA short (open 2) | bootstrap_tb, ss_cold, working tree of 2026-12-25, schematic |
| bootstrap | ff_hot: ff, 1.98 V, 85 C | drive 1.868 V; VGATE off 4.89 ns before PH2; VBOT settled in 14.2 ns; 0.135 uA; SOA -0.143 V (M3) | yes; SOA short (open 1) | bootstrap_tb, ff_hot, working tree of 2026-12-25, schematic |
| bootstrap | ss_1v62_85c: ss, 1.62 V, 85 C | drive 1.526 V; VGATE off 10.88 ns before PH2; VBOT settled in 19.8 ns; 0.067 uA; SOA +0.043 V (M5A) | yes | bootstrap_tb, ss_1v62_85c, working tree of 2026-12-25, schematic |
| bootstrap | ff_1v62_85c: ff, 1.62 V, 85 C | drive 1.525 V; VGATE off 8.30 ns before PH2; VBOT settled in 16.3 ns; 0.096 uA; SOA +0.145 V (M5A) | yes | bootstrap_tb, ff_1v62_85c, working tree of 2026-12-25, schematic |
| bootstrap | ff_1v98_m20c: ff, 1.98 V, -20 C | drive 1.872 V; VGATE off 4.32 ns before PH2; VBOT settled in 12.8 ns; 0.078 uA; SOA -0.188 V (M3) | yes; SOA short (open 1) | bootstrap_tb, ff_1v98_m20c, working tree of 2026-12-25, schematic |
| bootstrap | sf_1v62_m20c: sf, 1.62 V, -20 C | drive 1.524 V; VGATE off 10.39 ns before PH2; VBOT settled in 15.1 ns; 0.074 uA; SOA +0.032 V (M3) | yes | bootstrap_tb, sf_1v62_m20c, working tree of 2026-12-25, schematic |
| bootstrap | sf_1v62_85c: sf, 1.62 V, 85 C | drive 1.525 V; VGATE off 9.64 ns before PH2; VBOT settled in 16.9 ns; 0.069 uA; SOA +0.075 V (MS) | yes | bootstrap_tb, sf_1v62_85c, working tree of 2026-12-25, schematic |
| bootstrap | sf_1v98_m20c: sf, 1.98 V, -20 C | drive 1.867 V; VGATE off 4.96 ns before PH2; VBOT settled in 13.2 ns; 0.081 uA; SOA -0.215 V (M3) | yes; SOA short (open 1) | bootstrap_tb, sf_1v98_m20c, working tree of 2026-12-25, schematic |
| bootstrap | sf_1v98_85c: sf, 1.98 V, 85 C | drive 1.867 V; VGATE off 5.50 ns before PH2; VBOT settled in 14.7 ns; 0.081 uA; SOA -0.152 V (M3) | yes; SOA short (open 1) | bootstrap_tb, sf_1v98_85c, working tree of 2026-12-25, schematic |
| bootstrap | fs_1v62_m20c: fs, 1.62 V, -20 C | drive 1.530 V; VGATE off 9.38 ns before PH2; VBOT settled in 16.5 ns; 0.065 uA; SOA -0.088 V (M5A) | yes; SOA short (open 2) | bootstrap_tb, fs_1v62_m20c, working tree of 2026-12-25, schematic |
| bootstrap | fs_1v62_85c: fs, 1.62 V, 85 C | drive 1.522 V; VGATE off 9.52 ns before PH2; VBOT settled in 19.5 ns; 0.088 uA; SOA +0.021 V (M5A) | yes | bootstrap_tb, fs_1v62_85c, working tree of 2026-12-25, schematic |
| bootstrap | fs_1v98_m20c: fs, 1.98 V, -20 C | drive 1.873 V; VGATE off 4.85 ns before PH2; VBOT settled in 13.8 ns; 0.076 uA; SOA -0.141 V (M3) | yes; SOA short (open 1) | bootstrap_tb, fs_1v98_m20c, working tree of 2026-12-25, schematic |
| bootstrap | fs_1v98_85c: fs, 1.98 V, 85 C | drive 1.865 V; VGATE off 5.57 ns before PH2; VBOT settled in 15.8 ns; 0.112 uA; SOA -0.105 V (M3) | yes; SOA short (open 1) | bootstrap_tb, fs_1v98_85c, working tree of 2026-12-25, schematic |
| bootstrap | ss_cold_rclow: ss, 1.62 V, -20 C, R/C low | drive 1.513 V; VGATE off 11.29 ns before PH2; VBOT settled in 13.7 ns; 0.069 uA; SOA -0.059 V (M5A) | yes; SOA short (open 2) | bootstrap_tb, ss_cold_rclow, working tree of 2026-12-25, schematic |
| bootstrap | ff_hot_rchigh: ff, 1.98 V, 85 C, R/C high | drive 1.880 V; VGATE off 4.89 ns before PH2; VBOT settled in 18.1 ns; 0.135 uA; SOA -0.151 V (M3) | yes; SOA short (open 1) | bootstrap_tb, ff_hot_rchigh, working tree of 2026-12-25, schematic |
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

1. **bootstrap, SOA at 1.98 V (ff_hot, ff_1v98_m20c, sf/fs at 1.98 V, ff_hot_rchigh).** Not a new
   failure: the pending soa rows (design-review B5), after the third attempt; their figures on
   the drawn core's extraction are in doc/failures.md (-0.13 to -0.16 V, CLKSB coupled to PH1 in
   the layout). On this bench the worst device at 1.98 V is M3 (VGATE - CB_BOT while the level
   shift pulls CB's bottom down faster than VGATE follows), -0.10 to -0.22 V: without CB_BOT's
   wire estimate (6 fF before the core was drawn, 19 fF of wire in the extraction) CB_BOT falls
   faster here than in the drawn core, where M3 reads +0.003 V at ff_hot and -0.038/-0.057 V at
   1.98 V, -20 C (build/h3/soa_extr_after). The extraction is the figure to keep.
2. **bootstrap, M5A at 1.62 V and -20 C (ss_cold -0.064 V, fs_1v62_m20c -0.088 V, ss_cold_rclow
   -0.059 V), VMON 1.5 V.** Not an edge: as track starts VGATE steps to VMON + drive = 3.02 V
   while N5, the cascode's source, can only rise to VDD - Vt(M5A) = 0.96-1.10 V, and slowly (M5A
   in weak inversion, the dummy M5D's channel on N5): Vds(M5A) is above 1.98 V for the first
   100-150 ns of each track, 2.07 V at most. Vds = VMON + drive - (VDD - Vt) is about VMON + Vt,
   which no size moves; it is a device or topology question (a low-threshold cascode
   sky130_fd_pr__nfet_01v8_lvt, a second cascode, or M5A's gate lifted in track), outside what
   this attempt could change. At 1.62 V this is outside the soa rows' conditions (1.98 V only),
   but it is the same rule.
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
  C_S as 168 MIM units) moved (drive 1.525 -> 1.513 V at ss_cold_rclow, 1.868 -> 1.880 V at
  ff_hot_rchigh); strongarm_tran and srlatch_tran hold none and print the same figures as ss_cold
  and ff_hot to the last digit; clockgen_tb (one C_S MIM on the bootstrap's VBOT) moves in the
  fourth digit.
- clockgen's current at ff_hot (0.61 uA with ctrl's 0.31 uA) is above the 0.5 uA line for clocks
  and logic, whose budget is set at tt (0.36 + 0.20 = 0.56 uA at tt on this tree: ctrl's share
  grew with PHR's delay and latch from the 0.07 uA of doc/blocks/clockgen.md). That is a tt
  budget question for ctrl, raised here, not a crossing failure.
