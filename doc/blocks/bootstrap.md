# bootstrap: the bootstrapped sampling switch (cells/bootstrap.spice)

## This build: the third SOA attempt (design-review B5)

Changed: XMGN1 l=0.15 -> 0.5 and XMHP w=0.42 -> 0.84 (why, and the soa rows' figures on the
schematic and on the drawn core's extraction: doc/failures.md, "Bootstrap SOA", attempt 3).
Ports: VGATE became a port today (so that benches probe one name on the schematic and on the
extraction), and the cell's estimated wire loads left it when the core was drawn.

Figures from `benches/blocks/bootstrap_tb.sp` on the uncommitted working tree of 2026-12-25,
schematic, no mismatch, before / after the change (build/h3/bt/base2_* and after_*: the same
bench, the same cells but for the two sizes). The bench as now: PH1's and PH2's loads are
today's ctrl and array (C_R's switches moved to ctrl's GRR/GNR), VGATE carries its 3 fF wire
estimate in the bench, and clockgen's edges are clockgen_tb's at the same corner on the same tree
(tt 5.21 / 12.48 / 506.36 / 511.52, ss_cold 8.32 / 20.21 / 509.78 / 518.07, ff_hot 3.71 / 9.00 /
504.79 / 508.52 ns). CB_TOP's and CB_BOT's wire estimates (6 fF each, internal nets) are not in
the schematic any more, so against the table of 6d02181 below the drive reads about 55 mV higher and
M3's SOA at ff_hot much lower (CB_BOT falls faster in the level shift than VGATE follows):
judge the SOA on the extraction (benches/soa.sp), and the drive on it too (benches/core_boot.sp).

| figure | tt | ss_cold | ff_hot | budget | met |
|---|---|---|---|---|---|
| drive, least over VMON 0-1.5 V (V) | 1.698 / 1.699 | 1.525 / **1.525** | 1.867 / 1.868 | >= 1.35 at ss_cold, VMON 1.5 V | yes |
| drive at VMON 0 V (V) | 1.729 / 1.730 | 1.556 / 1.557 | 1.904 / 1.905 | | |
| VGATE below min(VBOT, VMON) + Vth(MS) to PH2's 10 % rise (ns) | 6.84 / 6.81 | 11.32 / 11.28 | 4.91 / **4.89** | > 0: turn-off finished before PH2 | yes |
| turn-off, CLKS 50 % to VGATE < 0.3 V, VMON 1.5 V (ns) | 0.49 / 0.50 | 0.66 / 0.69 | 0.40 / 0.41 | | |
| turn-on, CLKS 50 % to drive > 1.2 V, VMON 1.5 V (ns) | 1.38 / 1.40 | 3.09 / 3.12 | 0.72 / 0.74 | | |
| VBOT within 0.05 mV of VMON after CLKS rises, VMON 1.5 V (ns) | 15.1 / 15.1 | 17.3 / 17.3 | 14.2 / 14.2 | well inside the ~480 ns track | yes |
| charge a cycle from VDD, VMON 1.5 V (fC) | 43.7 / 46.3 | 39.0 / 40.5 | 89.9 / 110.8 | | |
| current at 1 MHz, VDD + VMON beyond C_S, VMON 1.5 V (uA) | 0.0711 / **0.0722** | 0.0685 / 0.0695 | 0.1164 / 0.1349 | 0.2 at tt | yes |
| SOA on this bench, least margin to 1.98 V (V) | +0.009 / +0.009 (M3) | -0.064 / -0.064 (M5A) | -0.142 / -0.143 (M3) | >= 0 (DR5) | no |
| largest forward bias of a junction (V) | 0.55 / 0.55 | 0.45 / 0.45 | 0.62 / 0.62 | | |

The charge at ff_hot grew by 21 fC a cycle: the slower G5 edge through G5B's wider inverter
conducts longer. At ss_cold M5A's 64 mV is not an edge: through the start of track VGATE sits at
VMON + drive = 3.02 V while N5 is held near VDD - Vt(M5A) = 0.98 V (Vds = VMON + Vt, 2.04 V at
-20 C), the same case as the 9 mV of the table below, larger with the higher drive. The crossings
of architecture.md's "Corner closing": doc/corners.md.


The runs below were made on the cells as committed in 6d02181 (the block benches as in that commit).

Figures from `benches/blocks/bootstrap_tb.sp`, transistor schematic with estimated wire loads,
no mismatch, no extracted layout. tt, ss_cold and ff_hot were run through
`python3 -m moire.blocks bootstrap_tb --corner C`; the two SOA conditions at 1.98 V and -20 C
(tt and ff process) were the same deck run with `ngspice -b`, vdd and temperature set by hand
and the four clockgen edge times of that condition (below) in place of the deck's own.

## The bench

Ten 1 us cycles. CLKS (PH1) and PH2 (the array's VBOT-to-VREFN switch, w=2, on VBOT) come from
1 ns-edge sources through 100 Ohm and two kit inverters of clockgen's output size, each phase
line loaded as in the monitor (C_R's switches, ctrl's and clockgen's own gates, 8 fF). Their edges
sit where `clockgen_tb` puts them after CLK's rising edge (PH1 fall, PH2 rise, PH2 fall, PH1 rise,
ns): tt 5.20 / 12.46 / 506.36 / 511.50, ss_cold 8.30 / 20.17 / 509.78 / 518.03, ff_hot 3.70 /
8.98 / 504.80 / 508.51; at 1.98 V, -20 C: tt 3.79 / 9.07 / 504.75 / 508.54, ff 3.30 / 7.98 / 504.19
/ 507.51. The bench prints the gaps it made: PH1 to PH2 (10 % to 10 %) 7.08, 11.66, 5.12, 5.11,
4.51 ns against clockgen_tb's 7.09, 11.64, 5.12, 5.11, 4.52 ns. VMON steps 0, 0.5, 1.0, 1.5 V
(ideal source through 1 kOhm); C_S is 168 separate MIM units. Before this build the bench drove
PH2 12 ns after CLKS with ideal timing of its own, and a failed measure printed 1e9 as a figure;
now every measure is checked and a failure ends the run with exit status 1.

## Figures against the budgets

| figure | tt | ss_cold | ff_hot | tt 1.98 V -20 C | ff 1.98 V -20 C | budget | met |
|---|---|---|---|---|---|---|---|
| drive, VGATE - VMON, least over VMON 0-1.5 V (V) | 1.643 | **1.472** | 1.813 | 1.814 | 1.816 | >= 1.35 at ss_cold, VMON 1.5 V | yes |
| drive at VMON 0 V (V) | 1.713 | 1.542 | 1.889 | 1.883 | 1.885 | | |
| VGATE below min(VBOT, VMON) + Vth(MS) to PH2's 10 % rise, least of 4 VMON (ns) | 6.83 | 11.31 | 4.91 | 4.89 | 4.34 | > 0: turn-off finished before PH2 | yes |
| VGATE < 0.3 V to PH2's 10 % rise (ns) | 6.64 | 11.03 | 4.76 | 4.76 | 4.22 | | |
| turn-off, CLKS 50 % to VGATE < 0.3 V, VMON 0 / 1.5 V (ns) | 0.44 / 0.54 | 0.58 / 0.73 | 0.37 / 0.45 | 0.35 / 0.42 | 0.30 / 0.35 | | |
| turn-on, CLKS 50 % to drive > 1.2 V, VMON 1.5 V (ns) | 1.99 | 4.17 | 1.08 | 1.00 | 0.80 | | |
| VBOT within 0.05 mV of VMON after CLKS rises, VMON 1.5 V (ns) | 15.8 | 18.5 | 14.7 | 13.9 | 13.1 | well inside the ~480 ns track | yes |
| VBOT error 2 ns before CLK rises (uV) | 0.25 | 0.21 | 2.56 | 0.20 | 0.18 | | |
| charge a cycle from VDD, VMON 1.5 V (fC) | 47.6 | 41.7 | 94.9 | 50.8 | 51.8 | | |
| charge a cycle from VMON beyond C_S's own (fC) | 46.3 | 46.7 | 46.0 | 47.8 | 47.7 | | |
| current at 1 MHz, VDD + VMON, VMON 1.5 V (uA) | **0.094** | 0.088 | 0.141 | 0.099 | 0.099 | 0.2 at tt | yes |
| SOA: least margin of any device to 1.98 V (V) | +0.081 | -0.009 | **-0.102** | **-0.092** | **-0.105** | >= 0 (DR5) | tt only |
| largest forward bias of a junction (V) | 0.52 | 0.43 | 0.57 | 0.55 | 0.54 | | see below |
| largest reverse bias (V) | 3.15 | 2.98 | 3.32 | 3.32 | 3.32 | 5.5 | yes |

VMON's own C_S charge (705 fC a cycle at 1.5 V, 0.70 uA) is the array's budget line (0.67 uA), not
the bootstrap's.

## SOA, device by device (margin to 1.98 V, V)

| device | tt | ss_cold | ff_hot | tt 1.98 V -20 C | ff 1.98 V -20 C |
|---|---|---|---|---|---|
| MIN | +0.149 | +0.314 | -0.022 | -0.030 | -0.027 |
| MIP | +0.140 | +0.280 | -0.045 | -0.039 | -0.047 |
| MGN1 | +0.154 | +0.325 | -0.019 | -0.027 | -0.023 |
| MGN2 | +0.154 | +0.325 | -0.028 | -0.035 | -0.035 |
| MGP1 | +0.165 | +0.310 | -0.015 | -0.031 | -0.014 |
| MHN | +0.126 | +0.264 | -0.063 | -0.072 | -0.078 |
| MHP | +0.124 | +0.289 | -0.063 | -0.058 | -0.058 |
| MS | +0.248 | +0.402 | +0.055 | +0.078 | +0.075 |
| M1 | +0.100 | +0.283 | -0.078 | -0.089 | -0.086 |
| M2 | +0.148 | +0.314 | -0.034 | -0.055 | -0.050 |
| M3 | +0.141 | +0.273 | -0.004 | -0.027 | -0.047 |
| M4 | +0.155 | +0.333 | -0.021 | -0.027 | -0.030 |
| M4A | +0.163 | +0.345 | -0.016 | -0.018 | -0.014 |
| M4B | +0.095 | +0.266 | -0.102 | -0.092 | -0.105 |
| M4C | +0.163 | +0.344 | -0.014 | -0.018 | -0.014 |
| M5 | +0.154 | +0.325 | -0.019 | -0.027 | -0.023 |
| M5D | +0.126 | +0.523 | -0.053 | -0.072 | -0.078 |
| M5A | +0.081 | -0.009 | -0.080 | -0.089 | -0.092 |

The first cut, on the bench as it was before this build (same SOA rule; PH2 guessed 12 ns after CLKS, a stronger CLKS driver), had least
margins of -0.247 V at tt (M5A), -0.285 V at ss_cold (M5A), -0.255 V at ff_hot (MS), -0.307 V and
-0.227 V at 1.98 V, -20 C (M5A, M4B).

## What changed in the cell, and why (symptom / cause / fix)

1. MS: 2.07 V gate to source at tt, 2.16 V at 1.98 V, each time track starts with VMON 1.5 V.
   Cause: CB's bottom was lifted to VMON while MS's source VBOT still sat at VREFN from PH2, so VGATE
   reached VMON + VDD over a source at 0 V. Fix: M3, M4A and M4C take VBOT instead of VMON; VGATE -
   VBOT then stays at CB's voltage while VBOT charges.
2. M5A: 2.23 V drain to source at tt at the start of hold. Cause: M5 pulled N5 to 0.8 V while VGATE
   was still at VMON + VDD. Fix: the turn-off runs in order: M2 lowers CB's bottom first, so VGATE
   comes down with CB_TOP by VMON; M5's gate G5 = NOR(CLKS, CB_BOT) rises only once CB_BOT is
   below ~0.6 V (a ratioed NOR, so no pfet takes CB_BOT on its gate).
3. M4B, M4C: VDD + 0.2 V as track starts. Cause: CB_BOT floated below VSS while M4 drew VGATE's charge
   from CB, and G4 followed it through M4C. Fix: G4 is pulled to VBOT (M4C, long), not CB_BOT.
4. M3, then M2: VGATE - CB_BOT 2.1-2.2 V at the start of hold (VGATE lagging CB_TOP through M4), and
   CB_BOT at -0.2 V with VMON 0 (M4 kept on by G4 = VBOT = 0 while M5 dragged CB_TOP down). Fix: M2
   long (l=0.3), M3 longer (l=1, M2 still wins 3:1), M4 wider (w=1.26); M4B is driven by G5B = NOT
   G5, so M4 opens as soon as CB's bottom is down, whatever VMON.
5. VGATE 0.12 V below VSS as track starts (M5's channel charge as it turns off): dummy XM5D, half of
   M5's channel, gated by G5B.

Ports are unchanged; the cell grew from 12 to 18 MOSFETs (and CB). `benches/soa.sp` and `moire/waves.py`
(BOOT_DEVICES) still describe the first cut's connections (M3 and M4A on VMON, M4C on CB_BOT, M5
on CLKSB) and miss the new devices: their figure is no longer this cell's.

## Not met, and what is left

- SOA at 1.98 V (ff_hot and -20 C): 60-105 mV over 1.98 V in several devices. Each is a node
  pushed beyond a rail by a fast edge: G5B to 2.04-2.06 V as G5 rises (M4B, MHN, M5D), VGATE and
  N5 to -0.08 V as M5 turns off (M1, M5A), CLKSB and G5 20-45 mV beyond the rails. With the limit
  equal to the supply at these conditions, any CMOS gate whose output is kicked past its rail by
  its input's edge fails the rule; that is a question for the rule itself (the project's own row),
  not one more resize here.
- ss_cold: M5A 9 mV over as track starts (VGATE at 2.96 V over N5 at 1.0 V, N5 not yet risen).
- CB_BOT falls to about -0.5 V for ~0.3 ns as track starts (M2 off, M3 not yet conducting): the
  junctions of M2, M3 and XMGN2 are forward-biased by 0.43-0.57 V (the first cut: 0.31 V). No
  device voltage is out of range because of it; the injected charge was not estimated.
- Not run: mismatch, the extracted core, VMON between the four levels, supply ringing.
