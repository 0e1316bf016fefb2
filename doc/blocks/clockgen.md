# clockgen and ctrl

The clock generator makes the phases of each cycle from CLK and the StrongARM's outputs, and ctrl
drives the array's bottom-plate switches from those phases, TRIM and HYST_EN. Neither block draws
static current.

## How clockgen works

The clock generator (`cells/clockgen.spice`) makes the phases PH1E, PH1, PH2 and the comparator
clock CMPCLK. Its logic is as follows.

```
DONE = OUTP OR OUTN                   high-threshold inverters into a NAND2
E = NOR(CLK, EB), EB = NOR(DONE, E)   cleared while CLK is high, set by the decision
N1 = NOR(EB, FB2) -> N1B -> PH1E,  PH1 = OR(PH1E, Y)
N2 = NOR(E, FB1)  -> P2B -> PH2
CMPCLK = NOR(CLK, PH1), buffered
```

PH2 is requested while E = 0, and PH1E and PH1 while E = 1. Three one-sided delays keep the phases
apart. Each delays one edge and passes the other in under 1 ns.

| delay | from | to | sets |
|---|---|---|---|
| D1 | PH1E falls | Y falls | PH1E's fall to PH1's fall |
| D2 | PH1 falls | FB1 falls | PH1's fall to PH2's rise, which covers the bootstrap's turn-off |
| D3 | PH2 falls | FB2 falls | PH2's fall to PH1E's rise (PH1 rises one NOR later) |

Because DONE is taken through high-threshold inverters, it rises only once one output is past about
0.55 VDD, that is, once the StrongARM is regenerating. A plain NOR2 switched near 0.35 VDD, inside
the common-mode rise of both outputs near the trip point, and ended PH2 before the decision.

Each delay has two stages and draws no static current (design-review finding DR6). Stage a is an
inverter with a long PMOS of minimum width (slow rise, fast fall). Stage b has a fast NMOS
pull-down and a pull-up made of a minimum PMOS, gated by the inverse of the delay's input, in
series with a long PMOS gated by stage a. The gated PMOS is off while stage a rises slowly, so
stage b has no crowbar path.

A delay goes as the product of the two lengths and costs charge as their sum. You lengthen the
PH1-to-PH2 gap by raising l of XA2P and XB2P2 together, and D1 and D3 in the same way with XA1P and
XB1P2 or XA3P and XB3P2. The lengths are the shortest that keep each gap at ff_hot at 3 ns or more
against its budget of 2 ns, and D2 at 5 ns or more. The first lengths of 7, 10 and 7 um gave gaps
of 8.2, 15.5 and 8.3 ns at ff_hot and cost 0.11 uA more at tt. Their long gates, charged once a
cycle, took about 300 fC.
At tt clockgen then took 457 fC a cycle and ctrl 274 fC (TRIM 63, HYS toggling), 0.73 uA against
the 0.5 uA of clocks and logic. The lengths of 4.2, 5.4 and 4.2 um give gaps of 3.45, 5.28 and
3.51 ns at ff_hot, and clockgen takes 348 fC at tt.

## How ctrl works

ctrl (`cells/ctrl.spice`) drives the array's bottom-plate switches.

```
PHR = PH2 with its rise delayed (D4) and its fall not      the reference phase
PHN = set by PH1, reset by PHR                             plates held on VREFN
GRk = PHR AND TRIMk,   GNk = PHN OR NOT TRIMk              trim bit k to VREF or VREFN
GRH = PHR AND HYS,     GNH = PHN OR NOT HYS,   HYS = FLAG_L AND HYST_EN
GRR = PHR,             GNR = PHN                           C_R's plates
```

C_S's plates fall to VREFN at PH2's rise, and the reference plates move to VREF only at PHR's
rise. X therefore steps down on a stiff VREFN first and does not dip below VSS, whatever the source
impedance of VREF (review B1). GRR rises 3.9 ns after PH2 at ff_hot and 8.8 ns after it at
ss_cold. PHN holds the enabled plates on VREFN from the track phase through the first
nanoseconds of PH2. After PH2 the plates float until PH1, because moving them to VREFN at the end
of PH2 pulled X, and the floating VBOT with it, to -0.45 V.

FLAG_L is FLAG taken by a latch that is transparent while PH1 is high and holds through PH2. Without
it GRH would pulse for the few nanoseconds of PH2 left after a decision. HYS therefore changes only
inside PH1 and is steady from PH2's rise to the decision. TRIM and HYST_EN act at once, and a change
during PH2 is used by that cycle's decision.

Inside each bit GR is a NOR3 that includes GN, and GN an AOI21 that includes GR. One of the pair
therefore rises only once the other is below the gate threshold, for any order of input edges. Each
output drives one NMOS switch gate (w = 1, l = 0.15) and about 5 fF of wire. Each gate is a minimum
device, because nothing here is critical beyond a few ns against the PH1-to-PH2 gap, and every
switched gate is charge drawn in each cycle.

## The bench

`benches/blocks/clockgen_tb.sp` runs clockgen and ctrl on separate supplies, so that each block's
charge is measured alone. You run it with `python3 -m moire.blocks clockgen_tb --corner C`. It
measures the phase gaps and edge times, the delay from CLK to CMPCLK, the settling time before
CMPCLK, HYS held through PH2, the break-before-make of each GR and GN pair, the bootstrap's gate
fall against PH2's rise, and each block's charge a cycle. A failed measure or check ends the run
with exit status 1.

CLK runs at 1 MHz with 1 ns edges through 100 Ohm and is high for the first half of each
microsecond. A stand-in comparator of kit devices is clocked through copies of the StrongARM's two
clock inverters. It raises OUTP (SEL = 1) or OUTN (SEL = 0) a few ns after CMPCLK rises and drops it
when CMPCLK falls, and the real `srlatch` turns them into FLAG (20 fF).

| time | case |
|---|---|
| 0 to 4.5 us | The worst case for charge. SEL alternates and FLAG and HYS (HYST_EN 1) toggle in each cycle, and with TRIM = 63 all bit pairs switch. Gaps, delays and the worst-case charges are taken over 3 to 5 us. |
| from 4.5 us | The supply row's case. OUTN wins each decision, and FLAG and HYS stay 0. |
| 5.2 us | TRIM4 to TRIM0 fall inside PH2 (code 32), a change that ctrl must take break-before-make. |
| 6 to 8 us | The code-32 charges. |

VMON reaches the bootstrap through 1 kOhm. It is 0 V for the track that ends at 3 us and 1.5 V for
the one that ends at 4 us. The loads are those of `cells/core.spice`, `cells/array.spice` and
`cells/monitor.spice`.

| line | load |
|---|---|
| PH1 | the real bootstrap with C_S as one MIM (13 x 13 um, about 0.45 pF) on VBOT, ctrl, 8 fF |
| PH1E | S_X and S_Y (w = 1.5), 8 fF |
| PH2 | VBOT's VREFN switch (w = 2) on the bootstrap's VBOT, ctrl, 8 fF |
| CMPCLK | the StrongARM's clock inverters (TG p 0.84 and n 0.42 with l = 0.5, RG p 0.42 with l = 0.5 and n 0.42), 4 fF |
| GRk, GNk, GRH, GNH | the array switch's gate (w = 1 for bits 5 and 4, 0.42 for the others and C_H), 5 fF |
| GRR, GNR | C_R's VREF switch (w = 1) and VREFN switch (w = 2), 5 fF each |

### Figures

A gap named `_50` lies between 50 % crossings. A gap named `_10` is a clear gap, from the falling
signal's 10 % crossing to the rising one's 10 % crossing. For PH1E and then PH1, which both fall,
it runs from PH1E's 10 % to PH1's 90 %.

| figure | meaning |
|---|---|
| `g_e1_50_ns`, `g_e1_10_ns` | PH1E's fall to PH1's fall |
| `g_12_50_ns`, `g_12_10_ns` | PH1's fall to PH2's rise |
| `g_2e_50_ns`, `g_2e_10_ns` | PH2's fall to PH1E's rise |
| `g_21_50_ns`, `g_21_10_ns` | PH2's fall to PH1's rise |
| `d_cmp_ns` | CLK's fall to CMPCLK's rise |
| `d_dec_ns` | CLK's fall to PH2's fall, the stand-in's decision and DONE |
| `settle_ns` | PH2's rise to CMPCLK's rise, the settling before the decision |
| `t_ph1_fall_ns`, `t_ph2_rise_ns`, `t_ph2_fall_ns`, `t_ph1_rise_ns` | edge times (50 %) after CLK's rising edge (50 %), the later of the two worst-case cycles, which `bootstrap_tb` takes for its CLKS and PH2 |
| `gap_vgate_ph2_ns` | from the bootstrap's VGATE falling through min(VBOT, VMON) + Vth(MS) to PH2's 10 % rise, the least of VMON 0 and 1.5 V, with MS's own threshold and its body effect |
| `grr_lag_ns` | PH2's 50 % rise to GRR's 50 % rise, so that C_R moves to VREF only after VBOT's fall |
| `g_grgn_ns` | the least clear gap between GR and GN of one bit, GRR and GNR included, 10 % to 10 %, both transitions in both cycles, negative when the rising line passes 10 % before the falling one is below it |
| `g_grgn_sw_ns` | the same gap at the switches' own thresholds, GN at 0.3 V and GR at 0.9 V, negative only when both switches conduct at once and short VREF to VREFN through the plate |
| `g_trim_ns` | the TRIM change inside PH2, GR's 10 % fall to GN's 10 % rise |
| `bbm_lost_10pct` | the transitions, the TRIM change included, whose rising line passed 10 % before the falling one was below it |
| `hys_moves_in_ph2` | the cycles in which HYS moved by more than 10 % of VDD between PH2's rise and fall |
| `q_clockgen_worst_fc`, `q_ctrl_worst_fc` | each block's charge a cycle over 3 to 5 us |
| `q_clockgen_code32_fc`, `q_ctrl_code32_fc`, `i_clockgen_code32_ua`, `i_ctrl_code32_ua` | the same over 6 to 8 us, and as a current at 1 MHz |

A missing edge ends the run, because the bench is broken. A lost order is a figure of the circuit
and is counted in `bbm_lost_10pct`, so that you can judge it against "> 0" instead of losing the
run.

## Results on the cells of commit 44d4caf

On the cells of commit 44d4caf ctrl has the reference phase PHR and drives C_R's switches (GRR and
GNR), and the array's PH1E switches are w = 1.5. clockgen_tb takes ctrl's new ports and those
loads.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| GRR's lag behind PH2 (ns) | 5.40 | 8.65 | |
| least GR/GN gap at 10 % (ns) | 0.019 | | -0.011 |

A negative gap at 10 % is now a figure (`bbm_lost_10pct`) instead of an aborted run, and
`g_grgn_sw_ns` measures the gap at the switches' thresholds. With the new ctrl, ctrl takes 203 fC a
cycle at tt and code 32 (73 fC before) and clockgen 356 fC. With srlatch that is 0.57 uA against the
0.5 uA line of clocks and logic. `doc/corners.md` has the figures at the crossings.

## Results on the cells of commit 6d02181

The following figures come from clockgen_tb on the cells and block benches of commit 6d02181 at
tt, ss_cold and ff_hot, on the transistor schematic with estimated wire loads and no mismatch. The
rows at 1.98 V and -20 C were the same deck run with `ngspice -b`, with vdd and the temperature set
by hand. They give the bootstrap bench its edge times at that condition.

| figure (ns unless noted) | tt | ss_cold | ff_hot | tt 1.98 V -20 C | ff 1.98 V -20 C | budget | met |
|---|---|---|---|---|---|---|---|
| PH1E fall to PH1 fall, 50 % / clear (10 % to 90 %) | 4.80 / 4.66 | 7.64 / 7.48 | **3.45 / 3.33** | 3.47 / 3.36 | 3.06 / 2.95 | >= 2 at ff_hot | yes |
| PH1 fall to PH2 rise, 50 % / clear (10 % to 10 %) | 7.27 / 7.09 | 11.87 / 11.64 | **5.28 / 5.12** | 5.28 / 5.11 | 4.68 / 4.52 | >= 2 at ff_hot | yes |
| PH2 fall to PH1E rise, 50 % / clear | 4.88 / 4.70 | 7.85 / 7.60 | **3.51 / 3.35** | 3.56 / 3.40 | 3.13 / 2.97 | >= 2 at ff_hot | yes |
| PH2 fall to PH1 rise, 50 % / clear | 5.14 / 4.96 | 8.25 / 8.02 | **3.71 / 3.55** | 3.79 / 3.63 | 3.32 / 3.17 | >= 2 at ff_hot | yes |
| bootstrap's VGATE below min(VBOT, VMON) + Vth(MS) to PH2's 10 % rise, VMON 0 and 1.5 V | 6.84 | 11.31 | 4.90 | 4.91 | 4.36 | > 0 | yes |
| PH2 rise to CMPCLK rise (settling before the decision) | 487.9 | 480.4 | 491.3 | | | >= 100 | yes |
| CLK fall to CMPCLK rise | 0.34 | 0.59 | 0.24 | | | | |
| CLK fall to PH2 fall (stand-in's decision and DONE) | 6.36 | 9.78 | 4.80 | | | | |
| edge times after CLK rise: PH1 fall / PH2 rise / PH2 fall / PH1 rise | 5.20 / 12.46 / 506.36 / 511.50 | 8.30 / 20.17 / 509.78 / 518.03 | 3.70 / 8.98 / 504.80 / 508.51 | | | | |
| HYS moves inside PH2 (count, two cycles with HYS toggling) | 0 | 0 | 0 | | | 0 | yes |
| least clear gap GR/GN of one bit, PH1/PH2 edges | 5.12 | 8.28 | 3.66 | 3.77 | 3.29 | > 0 | yes |
| the same for a TRIM change inside PH2 (GR 10 % fall to GN 10 % rise) | 0.035 | 0.084 | **0.009** | | | > 0 | yes, thin |
| clockgen charge a cycle, code 32 / worst (fC) | **348 / 345** | 293 / 291 | 598 / 598 | | | | |
| ctrl charge a cycle, code 32 / worst (fC) | **72.9 / 269** | 62.3 / 234 | 137 / 385 | | | | |

The gap for a TRIM change is taken between 10 % crossings. GN's pull-up starts once GR is below
VDD - |Vtp|, but GR's switch (source at VREF, 0.6 V) is off below about 1.1 V and GN's switch is on
only above about 0.5 V, so the switches themselves do not overlap. The margin at the 10 % points is
thin, and it is the figure to watch if you resize ctrl.

### Charge at 1 MHz against the budget

These figures are at tt, 1.8 V and 27 C.

| block | charge a cycle | current | bench |
|---|---|---|---|
| clockgen, with its loads (phase lines, bootstrap and array gates, ctrl's clock inputs) | 348 fC | 0.348 uA | clockgen_tb, code 32, FLAG 0 |
| ctrl, with the GR and GN lines and their switch gates | 72.9 fC | 0.073 uA | clockgen_tb, code 32, FLAG 0 |
| srlatch, with FLAG's 22 fF | 8.6 fC | 0.009 uA | srlatch_tran, a repeated reset |
| clocks and logic | | **0.430 uA** | budget 0.5 uA, met |
| bootstrap, VDD and VMON beyond C_S | 93.9 fC | 0.094 uA | bootstrap_tb, VMON 1.5 V, budget 0.2 uA, met |

With FLAG toggling in each cycle and TRIM = 63 the three logic blocks take 0.65 uA (clockgen 345 fC,
ctrl 269 fC, srlatch (61 + 21) / 2 fC). That is not the supply row's case, which is code 32 with
VMON at 1.5 V and FLAG 0. ctrl's worst case of 269 fC is its 14 output lines. The comparator and
leakage lines of the budget were not measured here.

### Not run

Mismatch, supply ringing and the extracted core were not run. Nor was the GR/GN gap with every
TRIM bit changing in every order, because only the fall of all bits at 5.2 us was run.
