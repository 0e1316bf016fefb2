# Bootstrap

The bootstrap (`cells/bootstrap.spice`) drives the gate of the sampling switch MS. While PH1 is
high, MS tracks VMON onto the bottom plates of C_S (VBOT), and its gate VGATE sits about one supply
above VMON, so that the switch stays well on up to the top of VMON's range. The cell is a classic
charge pump. A bootstrap capacitor CB is charged to VDD during hold and is placed across the gate
and source of MS during track.

Every device but MS is a 5 V device (`sky130_fd_pr__nfet_g5v0d10v5` and
`sky130_fd_pr__pfet_g5v0d10v5`, rated 5.5 V). MS is a 1.8 V `sky130_fd_pr__nfet_01v8` in an
isolated p-well over deep n-well, with its body on VBOT.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VMON | in | the monitored rail, 0 to 1.5 V, on the drain of MS |
| CLKS | in | PH1 from clockgen, high to track |
| VBOT | out | the source and body of MS, on the bottom plates of C_S (445 fF and their wiring) |
| VGATE | out | the gate of MS |

VGATE is a port so that benches probe it by one name on the schematic and on the drawn core's
extraction. The inner nets are CB_TOP and CB_BOT (the plates of CB), G4, G5, G5B, N5 and CLKSB.

## How it works

### Hold

While CLKS is low, CLKSB is high and M2 holds the bottom plate CB_BOT on VSS. G5 is high, so M5
holds VGATE on VSS through the cascode M5A, and M1, whose gate is VGATE, tops the top plate CB_TOP
up to VDD. G5B is low, so M4B holds G4 at VDD and M4 stays off. CB keeps VDD across it for the
whole hold phase.

### Track

When CLKS rises, CLKSB falls and M2 lets go of CB_BOT. G5 falls, M5 turns off and G5B rises. M4C
pulls G4 to VBOT, M4 turns on and joins CB_TOP to VGATE, and M3 joins CB_BOT to VBOT. CB then sits
across the gate and source of MS. Once VBOT has settled on VMON, the drive is

    drive = VGATE - VMON = (CB * VDD - Cg * VMON) / (CB + C_L)

where C_L is the load that CB charges from VSS at each track (the gates of MS, M3, M4A and M1, the
junctions on VGATE and the wiring) and Cg is its part to fixed rails. CB is one 10 x 10 um MIM of
about 206 fF. The drive at VMON 0 V gives CB / C_L, about 30 on the schematic (1.742 V at tt on
bootstrap_tb) and about 15 with the drawn wiring (1.689 V at tt on core_boot, build/try/cb).

M3, M4A and M4C are referred to VBOT, not to VMON. At the start of each track VBOT still sits at
VREFN from the redistribution phase, and CB then holds VGATE at VBOT + VDD while VBOT charges. The
gate oxide of MS sees the voltage of CB rather than VMON + VDD, and G4 on VBOT gives M4 the same
voltage. Once PH1E has isolated X, what VBOT does is out of the sample.

### Turn-off

When CLKS falls, CB's bottom plate times the turn-off:

1. CLKSB rises and M2 pulls CB_BOT down. M4 is still on, so VGATE comes down with CB_TOP by VBOT
   (the level shift).
2. G5 = NOR(CLKS, CB_BOT) is ratioed. MGN2 holds G5 low while CB_BOT is above about 1 V, so G5
   rises only once the bottom plate is down.
3. G5 turns M5 on, which pulls VGATE to VSS through M5A. G5B turns M4B on, which lifts G4 to VDD
   and opens M4, so CB keeps its charge.

M5A has its gate on VDD and keeps N5 at or below VDD - Vt, so M5 never sees VGATE's level. The
dummy M5D on N5, half the channel of M5 and gated by G5B, takes back the channel charge that M5
leaves on N5 and VGATE as it turns off at the start of track. The NOR draws no static current,
because CB_BOT is at VSS through the rest of hold and CLKS is high in track. No pfet takes CB_BOT on
its gate, because CB_BOT dips below VSS at the start of track.

The turn-off must finish before PH2 pulls VBOT to VREFN. clockgen's delay D2 sets that gap, and
`bootstrap_tb` measures the margin (`gap_off_ph2_ns`).

### Why 5 V devices

CB_TOP and VGATE reach VMON + VDD, 3.0 to 3.4 V at VMON 1.5 V, and the clock edges kick the inner
nodes 30 to 120 mV past the rails (`doc/failures.md`, "Bootstrap SOA"). A 1.8 V device is held to
1.98 V across its gate, drain and source, which equals the supply at 1.98 V, so any kick past a rail
overstresses it. The 5 V devices are rated 5.5 V and keep more than 2.1 V of margin on the
extraction.

Their thresholds are higher, and a thick pfet has a |Vt| near 1 V. The pull-ups MIP, MHP and M4B
are therefore twice as wide as their nfets, and M4 has three fingers, so that the cell keeps its
drive at ss_cold. In track the cascode M5A sees Vds = VMON + Vt. That is above 1.98 V at 1.62 V
and -20 C, where the 1.8 V cell failed (the corner-closing finding `corner_boot_m5a_cold`), and
far inside 5.5 V.

### Why MS is a 1.8 V device in an isolated well

MS stays a 1.8 V device because its gate follows its source. While it tracks, its Vgs is the drive,
which stays below 1.98 V at every corner (the least margin is +0.098 V on the extraction, at VMON 0
and 1.98 V). A thin MS also keeps its gate capacitance (about 2.5 fF) and its on-resistance small,
and so CB small.

With its body on VSS, the gate-to-body voltage of MS passed 1.98 V at each start of hold. As VGATE
fell through VMON + 0.6 V (about 2.1 V at VMON 1.5 V), the channel counted as off while the oxide
still saw VGATE - VSS. In its own p-well with the body on VBOT, the gate-to-body voltage is Vgs
while MS tracks and at most VGATE - VBOT as it turns off, at most 1.47 V in the soa runs (ff_hot,
VMON 1.5 V). The body on the source also removes the body effect of MS.

The p-well sits in the hole of an n-well ring on VDD over a deep n-well, with a p-tap on VBOT
(`doc/layout.md`, "The bootstrap"). The extraction adds about 0.9 fF from VBOT to VDD for the
p-well over the deep n-well. Magic extracts that junction as a capacitance only, with no diode.

## Devices

Sizes are in um. Every MOSFET carries the reason for its size beside it in the cell.

| device | type | w / l | role | reason for the size |
|---|---|---|---|---|
| XMIN | nfet_g5v0d10v5 | 0.42 / 0.5 | local inverter, CLKSB low | minimum, drives the gate of M2 only |
| XMIP | pfet_g5v0d10v5 | 0.84 / 0.5 | local inverter, CLKSB high | twice as wide, because the thick pfet's \|Vt\| is near 1 V at ss_cold |
| XMGN1 | nfet_g5v0d10v5 | 0.42 / 0.5 | G5 = NOR(CLKS, CB_BOT), CLKS input | minimum |
| XMGN2 | nfet_g5v0d10v5 | 0.42 / 0.5 | the NOR's CB_BOT input | minimum, wins over XMGP1 while CB_BOT is above about 1 V |
| XMGP1 | pfet_g5v0d10v5 | 0.42 / 1 | the NOR's pull-up | long, the weak side of the ratio |
| XMHN | nfet_g5v0d10v5 | 0.42 / 0.5 | G5B = NOT G5 | minimum |
| XMHP | pfet_g5v0d10v5 | 0.84 / 0.5 | G5B = NOT G5 | twice as wide, for the thick pfet's threshold |
| XMS | nfet_01v8 | 1 / 0.15 | the sampling switch, body on VBOT | Ron about 2 kOhm at ss_cold, (1 kOhm + Ron) x 475 fF about 1.5 ns; Cgg about 2.5 fF sets the floor of CB |
| XM1 | pfet_g5v0d10v5 | 0.42 / 0.5 | CB_TOP to VDD in hold, n-well on CB_TOP | minimum, tops up CB over 500 ns |
| XM2 | nfet_g5v0d10v5 | 0.42 / 0.5 | CB_BOT to VSS in hold | minimum, wins against M3 at the start of hold |
| XM3 | nfet_g5v0d10v5 | 0.42 / 0.75 | CB_BOT to VBOT in track | between l = 1, where CB_BOT lagged VBOT, and l = 0.5, where it fought M2 (see below) |
| XM4 | pfet_g5v0d10v5 | 1.26 / 0.5, 3 fingers | CB_TOP to VGATE in track, n-well on CB_TOP | \|Vt\| near 1 V leaves about 0.5 V of overdrive at ss_cold |
| XM4A | nfet_g5v0d10v5 | 0.42 / 1 | holds G4 on VBOT in track | long, loses to M4B |
| XM4B | pfet_g5v0d10v5 | 0.84 / 0.5 | G4 to VDD in hold | twice as wide, beats M4A at VMON 0, so that M4 opens before M5 pulls VGATE |
| XM4C | nfet_g5v0d10v5 | 0.42 / 0.5 | pulls G4 to VBOT at the start of track | minimum |
| XM5 | nfet_g5v0d10v5 | 0.42 / 1 | VGATE to VSS in hold, through M5A | long, twice the channel of M5D |
| XM5D | nfet_g5v0d10v5 | 0.42 / 0.5 | dummy on N5, gated by G5B | half the channel of M5 |
| XM5A | nfet_g5v0d10v5 | 0.84 / 0.5 | cascode, gate on VDD | Vds = VMON + Vt in track, within 5.5 V |
| XCB | cap_mim_m3_1 | 10 x 10 | CB, capm on CB_TOP, met3 on CB_BOT | drive of at least 1.35 V at ss_cold and VMON 1.5 V |

M3 sets both the drive at the window's start and the current. Its length was chosen on core_boot at
ss_cold (build/try/core_boot_ss to core_boot_ss4) and bootstrap_tb at tt (build/try/m3).

| M3 | drive, core_boot, ss_cold (V) | current, bootstrap_tb, tt (uA) | note |
|---|---|---|---|
| 0.42 / 1 | 1.435 | 0.079 | CB_BOT lagged VBOT by 45 mV 20 ns into track |
| 0.42 / 0.5 | 1.479 | 0.106 | M3 fights M2 at the start of hold, 26 fC a cycle more than at l = 1 |
| 0.84 / 0.5 | 1.477 | | no gain in drive |
| 0.42 / 0.75 | 1.469 | 0.086 | adopted |

With M3 at l = 0.5, M2 at twice the width drew 0.113 uA.

## Figures against the budgets

The figures come from three views.

- `bootstrap_tb`, the block bench on the cell's schematic with no wiring on CB_TOP and CB_BOT, run
  at every crossing of "Corner closing" with clockgen_tb's edge times at the same corner
  (`doc/corners.md`).
- The monitor's row benches `boot` and `soa` on the drawn core's extraction, with clockgen, ctrl and
  srlatch as schematics.
- `core_boot` on the drawn core alone (`signoff/core.toml`).

Unless a line says otherwise, every run was made on the tree of 2c5ed35. On that tree the array's
VBOT wiring is still 712 fF, from before 603ce5d cut it to 296 fF.

### Drive

The row boot_drive asks for at least 1.20 V over VMON 0 to 1.5 V on the extracted core at every
corner. The bootstrap's own budget is 1.35 V at ss_cold and VMON 1.5 V (design-review DR4).

| view | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| bootstrap_tb, least over VMON 0 to 1.5 V (V) | 1.712 | 1.542 | 1.880 | `python3 -m moire.blocks bootstrap_tb` at each corner (build/try/blk_boot) |
| bootstrap_tb, at VMON 0 (V) | 1.742 | 1.572 | 1.911 | the same |
| core_boot, drawn core alone (V) | 1.634 | **1.469** | 1.779 | `signoff run signoff/core.toml` |
| boot, the monitor (V) | | 1.468 | | `signoff sim signoff/monitor.toml boot --corner ss_cold` (build/try/r_boot_ss) |
| core_boot on the tree of 60ceeca, VBOT's wiring at 296 fF (V) | 1.634 | 1.475 | 1.779 | `signoff sim signoff/core.toml core_boot --corner tt,ss_cold,ff_hot` (build/try/cb) |
| boot on the tree of 60ceeca (V) | 1.634 | | | `signoff sim signoff/monitor.toml boot soa --corner tt` (build/try/mon_tt) |

bootstrap_tb reads 70 to 100 mV above core_boot, because its CB_TOP and CB_BOT carry no wiring.

The measure takes the least drive from 20 ns after PH1 rises to the sample, and at ss_cold the
drive is still rising at the start of that window. On core_boot at ss_cold, VMON 1.5 V
(build/try/r_core_boot_ss):

| time after PH1 rises | 12 ns | 16 ns | 20 ns | 30 ns | 60 ns | the sample |
|---|---|---|---|---|---|---|
| drive (V) | 1.207 | 1.399 | 1.466 | 1.488 | 1.492 | 1.488 |

The row's figure therefore lies about 20 mV below the drive at the sample. The transient takes
about 120 time points in those first 60 ns, so the figure is not set by the deck's 10 ns print step.

### Timing and settling

From bootstrap_tb. The last column is the fastest crossing at which the margin to PH2 is least.

| figure | tt | ss_cold | ff_hot | ff, 1.98 V, -20 C | budget |
|---|---|---|---|---|---|
| VGATE below min(VBOT, VMON) + Vth(MS) before PH2's 10 % rise (ns) | 5.24 | 8.80 | 3.67 | **3.34** | > 0 |
| VGATE below 0.3 V before PH2's 10 % rise (ns) | 4.79 | 8.08 | 3.33 | 3.08 | |
| turn-off, CLKS at 50 % to VGATE below 0.3 V, VMON 0 / 1.5 V (ns) | 2.30 / 2.39 | 3.52 / 3.70 | 1.81 / 1.88 | 1.46 / 1.51 | |
| turn-on, CLKS at 50 % to a drive of 1.2 V, VMON 0 / 1.5 V (ns) | 1.50 / 2.59 | 3.51 / 5.85 | 0.91 / 1.54 | 0.89 / 1.36 | |
| VBOT within 0.05 mV of VMON after CLKS rises, VMON 1.5 V (ns) | 15.7 | 18.8 | 14.6 | 13.2 | well inside the 470 ns track |
| VBOT error 2 ns before CLK rises, VMON 1.5 V (uV) | 0.35 | 0.34 | 0.69 | 0.26 | |

The 5 V devices turn VGATE off four times slower than the 1.8 V cell did (0.54 ns at tt, VMON
1.5 V), and the margin to PH2 is about 1 ns smaller at the fast crossings (4.34 ns before at ff,
1.98 V, -20 C). In clockgen_tb, with the real clock generator, VGATE now turns off at least 3.49 ns
before PH2 at every crossing, against 4.37 ns with the 1.8 V cell (build/try/blk_cg).

### Current

From bootstrap_tb at VMON 1.5 V. VMON's own charge into C_S (about 700 fC a cycle) belongs to the
array's budget, not to the bootstrap's.

| figure | tt | ss_cold | ff_hot | budget |
|---|---|---|---|---|
| charge a cycle from VDD (fC) | 43.0 | 38.3 | 50.0 | |
| charge a cycle from VMON beyond that of C_S (fC) | 43.4 | 46.7 | 44.3 | |
| current at 1 MHz, VDD and VMON (uA) | **0.086** | 0.085 | 0.094 | 0.2 at tt |

The 1.8 V cell took 0.072 uA at tt. At the crossings the current lies between 0.068 and 0.120 uA.
The whole monitor drew 2.790 uA at tt (VDD 0.944 uA, VMON 1.846 uA, the core 0.349 uA of VDD;
`signoff sim signoff/monitor.toml supply`, build/try/r_supply_tt), with the array's VBOT wiring
before 603ce5d. The supply row was not run on the tree that joins the 5 V cell and that wiring.

### SOA

The own rows soa_hot, soa_cold and soa_low run `benches/soa.sp` on the monitor at VMON 1.5 V. The
check (`moire.waves soa`) reads each device's type and nets from the cell and holds |Vgs|, |Vgd|
and |Vds| to the device's rating, 1.98 V for MS and 5.5 V for the 5 V devices. |Vgb| counts only
while the channel is off, that is, while the gate is less than 0.6 V beyond both source and drain.
Each source and drain junction is held to the kit's 5.5 V diode rating in reverse.

| row | condition | least margin (V) | worst device | least margin of a 5 V device (V) | run |
|---|---|---|---|---|---|
| soa_hot | ff_hot | **+0.191** | MS, Vgs | +2.214 (M5A, Vdb) | build/try/r_soa_ff_hot |
| soa_cold | tt, 1.98 V, -20 C | **+0.159** | MS, Vgs | +2.181 (M5A, Vdb) | build/try/r_soa_tt |
| soa_cold | ff, 1.98 V, -20 C | +0.182 | MS, Vgs | +2.204 (M5A, Vdb) | build/try/r_soa_ff_hot |
| soa_low | ss_cold | **+0.311** | MS, Vds | +2.481 (M5A, Vdb) | build/try/r_soa_ss_cold |

Each run is `signoff sim signoff/monitor.toml soa --corner C`. Every other 5 V device keeps more
than 3.3 V. With the waveforms interpolated ten times, the figures change by less than 0.5 mV. On
the tree of 60ceeca, with VBOT's wiring at 296 fF, soa_cold at tt, 1.98 V, -20 C reads +0.159 V
again, MS and Vgs, with M5A at +2.182 V (build/try/mon_tt).

The margin of MS is the room between the drive and 1.98 V, so it is least at VMON 0, which the rows
do not run. With VMON at 0 V (scratch copies of the soa deck), MS keeps +0.117 V at ff_hot,
+0.113 V at ff, 1.98 V, -20 C and +0.098 V at tt, 1.98 V, -20 C. On bootstrap_tb, which runs every
VMON level and has no wiring on CB, MS has the least margin at every crossing, +0.039 to +0.054 V at
1.98 V. M5A keeps at least +3.10 V there (+3.21 V at ss_cold).

### Function

On the monitor with the drawn core at tt and code 32, the ramp gives cycle_ok 1, a trip at
1196.0 mV and a release at 1226 mV (`signoff sim signoff/monitor.toml ramp --corner tt`,
build/try/r_ramp_tt).

## The benches

### bootstrap_tb

`benches/blocks/bootstrap_tb.sp` runs the cell alone for ten 1 us cycles. You run it at a corner
with clockgen's edge times at that corner.

    python3 -m moire.blocks bootstrap_tb --corner C --param tp1f=.. --param tp2r=.. \
        --param tp2f=.. --param tp1r=..

The values are clockgen_tb's `t_ph1_fall_ns`, `t_ph2_rise_ns`, `t_ph2_fall_ns` and
`t_ph1_rise_ns` at the same corner. Without `--param` the deck takes clockgen_tb's edges at
ss_cold, tt or ff_hot, chosen by vdd, so that a run at 1.98 V takes the edges of ff_hot whatever
its temperature.

CLKS (PH1) and PH2 come from 1 ns-edge sources through 100 Ohm and two kit inverters, the second of
the size of clockgen's output stage (n 0.84, p 1.26). Each line carries its loads in the monitor
(ctrl's and clockgen's inputs and 8 fF of wire), so its edges have the real shape. The bench prints
the gaps it made (`ph1_ph2_gap_ns`, `ph2_ph1_gap_ns`) beside the edge times it was given. VMON is
an ideal staircase through 1 kOhm that steps 200 ns after CLK rises. Tracks 0 and 1 are at 0 V, 2
and 3 at 0.5 V, 4 and 5 at 1.0 V and 6 to 9 at 1.5 V. VBOT carries 30 fF of wire, C_S as 168 MIM
units to X (held at 0.6 V through 1 kOhm) and the array's PH2 switch. VGATE carries its 3 fF wire
estimate. CB_TOP and CB_BOT carry none.

Figures are taken on the second track of each level (tracks 1, 3, 5 and 7) and the turn-off that
ends it, the charge over the cycle from 8 to 9 us, and the SOA over every cycle from 1.0 us on. A
failed measure ends the run with exit status 1.

| figure | meaning |
|---|---|
| `drive_min_v`, `drive_min_v_vmon0` ... `_vmon1p5` | the least VGATE - VMON from 50 ns after CLKS rises to 1 ns before it falls, over all levels and at each |
| `gap_off_ph2_ns`, `gap_off_ph2_ns_vmon0` ... | from VGATE falling through min(VBOT, VMON) + Vth(MS), with the threshold of MS and its body effect, to PH2's 10 % rise |
| `gap_low_ph2_ns` | from VGATE below 0.3 V to PH2's 10 % rise |
| `t_on_ns_vmon0`, `t_on_ns_vmon1p5` | CLKS rising through VDD/2 to a drive of 1.2 V |
| `t_off_ns_vmon0`, `t_off_ns_vmon1p5` | CLKS falling through VDD/2 to VGATE below 0.3 V |
| `settle_ns_vmon1p5`, `vbot_err_uv_vmon1p5` | track 7, VBOT from 0 to 1.5 V: the last time at which VBOT is 0.05 mV from VMON's source, and the error 2 ns before CLK rises |
| `q_vdd_fc`, `q_vdd_fc_vmon0`, `q_vmon_fc`, `q_vbot_fc`, `q_vmon_boot_fc` | the charge a cycle from VDD (at 1.5 V and at 0 V), from VMON, into C_S, and from VMON beyond that of C_S |
| `i_boot_ua_1mhz` | VDD and VMON beyond C_S, as a current at 1 MHz |
| `soa_margin_v_<device>`, `soa_worst_margin_v`, `soa_worst_device` | each device's least margin to its rating, and the worst |
| `junction_fwd_max_v`, `junction_rev_max_v` | the largest forward and reverse bias of a junction to VSS, VDD or CB_TOP |

The bench types its SOA list by hand, because ngspice reads no schematic, and a test holds it equal
to the cell's devices, nets and ratings (`tests/test_waves.py`). Its SOA differs from the rows' in
two points. A channel counts as on from 0.5 V of overdrive instead of 0.6 V, and the forward-bias
figure leaves out the drain junction of MS to its p-well.

### The row benches

`benches/boot.sp` and `benches/core_boot.sp` step VMON through 0, 0.5, 1.0 and 1.5 V, four cycles a
level. The post script `moire.waves boot` takes the least drive over each track phase, from PH1's
rise + 20 ns to PH1E's fall (the sample), and prints it as `drive_min_v` and for each level
(`drive_v_vmon0` ... `drive_v_vmon1p5`). `boot.sp` runs in the monitor. `core_boot.sp` runs the core
alone in `benches/core_fixture.spice` at code 32 and HYST_EN 0 (`doc/layout.md`, "Judging the core
alone"). It probes VGATE as `v(xdut.vgate)`, a net of the core and a label in the drawn core's top
cell, which gives one name on the schematic and on the extraction.

`benches/soa.sp` holds VMON at 1.5 V for six cycles and writes the bootstrap's nets. The rows run
on the drawn core's flat extraction, which LVS names after the schematic, so the deck probes the
inner nets as `xboot_cb_top` and so on.

## What is left

- At the start of each track CB_BOT dips to -0.46 to -0.53 V and VGATE to -0.15 to -0.17 V in the
  soa runs, before M3 and M4 conduct. Their junctions are forward-biased for a fraction of a
  nanosecond (0.37 to 0.57 V on bootstrap_tb at the crossings). The check counts reverse bias only,
  as before, and the injected charge was not estimated.
- The edge tables of `benches/core_fixture.spice` were measured on the monitor with the 1.8 V cell
  and were not measured again with the 5 V cell on PH1. The core alone and the monitor agree within
  1 mV at ss_cold (1.469 and 1.468 V).
- The monitor's other benches (noise, latency, hysteresis, trim, vref, model, power-up and the
  supply row) were not run with the 5 V cell. On the tree that joins the 5 V cell and the array's
  new VBOT wiring, core_boot ran at the three corners, and boot and soa at tt only. soa_hot,
  soa_low, boot at ss_cold and ff_hot, and the ramp were not run there.

## Earlier builds

The plan's cell, on 1.8 V devices with M3, M4A and M4C on VMON, put 2.34 V across the gate oxide of
MS at each start of track. Referring the pump to VBOT and ordering the turn-off through G5 =
NOR(CLKS, CB_BOT) took that away, but edge kicks of 30 to 120 mV past the 1.98 V rails stayed after
three attempts at sizes and a shield of CLKSB in the layout, and the soa rows stayed at -0.07 to
-0.11 V on the extraction. `doc/failures.md` keeps each attempt under "Bootstrap SOA" and the
attempts of this build under "The bootstrap on 5 V devices".
