# clockgen and ctrl: the phases and the bottom-plate drives

## How clockgen works

The clock generator (`cells/clockgen.spice`) makes the phases PH1E, PH1, PH2 and the comparator
clock CMPCLK from CLK and the StrongARM's outputs. Its logic is as follows.

```
DONE = OUTP OR OUTN                   high-threshold inverters into a NAND2
E = NOR(CLK, EB), EB = NOR(DONE, E)   cleared while CLK is high, set by the decision
N1 = NOR(EB, FB2) -> N1B -> PH1E,  PH1 = OR(PH1E, Y)
N2 = NOR(E, FB1)  -> P2B -> PH2
CMPCLK = NOR(CLK, PH1), buffered
```

PH2 is requested while E = 0 and PH1E/PH1 while E = 1. Three one-sided delays keep the phases
apart. Each delays one edge and passes the other in under 1 ns.

| delay | from | to | sets |
|---|---|---|---|
| D1 | PH1E falls | Y falls | PH1E's fall to PH1's fall |
| D2 | PH1 falls | FB1 falls | PH1's fall to PH2's rise, which covers the bootstrap's turn-off |
| D3 | PH2 falls | FB2 falls | PH2's fall to PH1E's rise (PH1 rises one NOR later) |

DONE is taken through high-threshold inverters, so it rises only once one output is past about
0.55 VDD, that is once the StrongARM is regenerating. A plain NOR2 switched near 0.35 VDD, inside
the common-mode rise of both outputs near the trip point, and ended PH2 before the decision.

Each delay is two stages and draws no static current (design-review finding DR6). Stage a is an
inverter with a long, minimum-width PMOS (slow rise, fast fall). Stage b has a fast NMOS pull-down
and a pull-up made of a minimum PMOS, gated by the inverse of the delay's input, in series with a
long PMOS gated by stage a. The gated PMOS is off while stage a rises slowly, so stage b has no
crowbar path. A delay goes as the product of the two lengths and costs charge as their sum, so you
lengthen the PH1-to-PH2 gap by raising l of XA2P and XB2P2 together (D1 and D3 alike with
XA1P/XB1P2 and XA3P/XB3P2). The lengths are the shortest that keep each gap at ff_hot at 3 ns or
more against its 2 ns budget, and D2 at 5 ns or more. Lengths of 7, 10 and 7 um gave gaps of 8,
15 and 8 ns at ff_hot and cost 0.11 uA more at tt.

## How ctrl works

ctrl (`cells/ctrl.spice`) drives the array's bottom-plate switches.

```
PHR = PH2 with its rise delayed (D4) and its fall not      the reference phase
PHN = set by PH1, reset by PHR                             plates held on VREFN
GRk = PHR AND TRIMk,   GNk = PHN OR NOT TRIMk              trim bit k to VREF or VREFN
GRH = PHR AND HYS,     GNH = PHN OR NOT HYS,   HYS = FLAG_L AND HYST_EN
GRR = PHR,             GNR = PHN                           C_R's plates
```

C_S's plates fall to VREFN at PH2's rise, and the reference plates move to VREF only at PHR's,
so X steps down on a stiff VREFN first and never dips below VSS, whatever VREF's source impedance
(review B1). GRR rises 3.9 ns after PH2 at ff_hot and 8.8 ns after it at ss_cold. PHN holds the
enabled plates on VREFN from the track phase through PH2's first nanoseconds. After PH2 the plates
float until PH1, because moving them to VREFN at PH2's end pulled X, and the floating VBOT with it,
to -0.45 V.

FLAG_L is FLAG taken by a latch that is transparent while PH1 is high and holds through PH2.
Without it GRH would pulse for the few nanoseconds of PH2 left after a decision. HYS therefore
changes only inside PH1 and is steady from PH2's rise to the decision. TRIM and HYST_EN act at
once, so a change during PH2 is used by that cycle's decision.

Inside each bit GR is a NOR3 that includes GN, and GN an AOI21 that includes GR, so one of the pair
rises only once the other is below the gate threshold, for any order of input edges. Each output
drives one NMOS switch gate (w = 1, l = 0.15) and about 5 fF of wire. Every gate is a minimum
device, because nothing here is critical beyond a few ns against the PH1-to-PH2 gap, and every
switched gate is charge drawn each cycle. No gate draws static current.

**On the working tree of 2026-12-25** ctrl has the reference phase PHR and drives C_R's switches
(GRR, GNR), and the array's PH1E switches are w=1.5. clockgen_tb takes ctrl's new ports and those
loads, checks GRR's lag behind PH2 (grr_lag_ns: 5.40 ns at tt, 8.65 at ss_cold) and measures the
GR/GN break-before-make at the switches' thresholds (g_grgn_sw_ns) beside the 10 % points
(g_grgn_ns, now only gate delays wide: 0.019 ns at tt, -0.011 ns at ff_hot); an order lost at
10 % is a figure (bbm_lost_10pct), no longer an aborted run. With the new ctrl its charge at tt,
code 32, is 203 fC a cycle (73 fC below) and clockgen's 356 fC, 0.57 uA with srlatch against the
0.5 uA line. Figures at every crossing: doc/corners.md. The sections below are 6d02181's.

The runs were made on the cells as committed in 6d02181 (the block benches as in this file's commit).

Figures from `benches/blocks/clockgen_tb.sp` through `python3 -m moire.blocks clockgen_tb`
(tt, ss_cold, ff_hot), transistor schematic with estimated wire loads, no mismatch. The 1.98 V,
-20 C rows were the same deck run with `ngspice -b`, vdd and temperature set by hand (they give
the bootstrap bench its edge times at that condition).

## The bench

CLK at 1 MHz, 1 ns edges through 100 Ohm. A stand-in comparator of kit devices, clocked through
the StrongARM's own two clock inverters, answers a few ns after CMPCLK rises; the real `srlatch`
makes FLAG (20 fF). PH1 carries the real `bootstrap` (C_S as one MIM on its VBOT) and C_R's switch,
PH2 the real VBOT switch on that VBOT, every GR/GN its array switch and 5 fF. Cycles at 3 and 4 us
are the worst case for charge: FLAG and HYS toggle every cycle and TRIM = 63. From 4.5 us every
decision is OUTN (FLAG = 0, the supply row's case), and at 5.2 us, inside PH2, TRIM4..0 fall to
give code 32; the "code 32" charge is taken over 6-8 us. Before this build the bench's failed
measures kept their previous values (it could not tell), and PH1 and CMPCLK had stand-in loads;
now every measure is checked and a failure ends the run with exit status 1.

## Figures against the budgets

| figure (ns unless noted) | tt | ss_cold | ff_hot | tt 1.98 V -20 C | ff 1.98 V -20 C | budget | met |
|---|---|---|---|---|---|---|---|
| PH1E fall to PH1 fall, 50 % / clear (10 % to 90 %) | 4.80 / 4.66 | 7.64 / 7.48 | **3.45 / 3.33** | 3.47 / 3.36 | 3.06 / 2.95 | >= 2 at ff_hot | yes |
| PH1 fall to PH2 rise, 50 % / clear (10 % to 10 %) | 7.27 / 7.09 | 11.87 / 11.64 | **5.28 / 5.12** | 5.28 / 5.11 | 4.68 / 4.52 | >= 2 at ff_hot | yes |
| PH2 fall to PH1E rise, 50 % / clear | 4.88 / 4.70 | 7.85 / 7.60 | **3.51 / 3.35** | 3.56 / 3.40 | 3.13 / 2.97 | >= 2 at ff_hot | yes |
| PH2 fall to PH1 rise, 50 % / clear | 5.14 / 4.96 | 8.25 / 8.02 | **3.71 / 3.55** | 3.79 / 3.63 | 3.32 / 3.17 | >= 2 at ff_hot | yes |
| bootstrap's VGATE below min(VBOT, VMON) + Vth(MS) to PH2's 10 % rise, VMON 0 and 1.5 V | 6.84 | 11.31 | 4.90 | 4.91 | 4.36 | > 0 | yes |
| PH2 rise to CMPCLK rise (settling before the decision) | 487.9 | 480.4 | 491.3 | | | >= 100 | yes |
| CLK fall to CMPCLK rise | 0.34 | 0.59 | 0.24 | | | | |
| CLK fall to PH2 fall (stand-in's decision + DONE) | 6.36 | 9.78 | 4.80 | | | | |
| edge times after CLK rise: PH1 fall / PH2 rise / PH2 fall / PH1 rise | 5.20 / 12.46 / 506.36 / 511.50 | 8.30 / 20.17 / 509.78 / 518.03 | 3.70 / 8.98 / 504.80 / 508.51 | | | | |
| HYS moves inside PH2 (count, two cycles with HYS toggling) | 0 | 0 | 0 | | | 0 | yes |
| least clear gap GR/GN of one bit, PH1/PH2 edges | 5.12 | 8.28 | 3.66 | 3.77 | 3.29 | > 0 | yes |
| the same for a TRIM change inside PH2 (GR 10 % fall to GN 10 % rise) | 0.035 | 0.084 | **0.009** | | | > 0 | yes, thin |
| clockgen charge a cycle, code 32 / worst (fC) | **348 / 345** | 293 / 291 | 598 / 598 | | | | |
| ctrl charge a cycle, code 32 / worst (fC) | **72.9 / 269** | 62.3 / 234 | 137 / 385 | | | | |

The TRIM-change gap is between 10 % crossings: GN's pull-up starts once GR is below
VDD - |Vtp|, but GR's switch (source at VREF, 0.6 V) is off below about 1.1 V and GN's switch is
on only above about 0.5 V, so the switches themselves never overlap; the margin at the 10 %
points is thin and is the figure to watch if ctrl is resized.

## Charge at 1 MHz against the budget (tt, 1.8 V, 27 C)

| block | charge a cycle | current | bench |
|---|---|---|---|
| clockgen (its loads included: phase lines, bootstrap and array gates, ctrl's clock inputs) | 348 fC | 0.348 uA | clockgen_tb, code 32, FLAG 0 |
| ctrl (GR/GN lines and their switch gates) | 72.9 fC | 0.073 uA | clockgen_tb, code 32, FLAG 0 |
| srlatch (FLAG's 22 fF included) | 8.6 fC | 0.009 uA | srlatch_tran, a repeated reset |
| clocks and logic | | **0.430 uA** | budget 0.5 uA: met |
| bootstrap (VDD and VMON beyond C_S) | 93.9 fC | 0.094 uA | bootstrap_tb, VMON 1.5 V; budget 0.2 uA: met |

With FLAG toggling every cycle and TRIM = 63 the three logic blocks take 0.65 uA (clockgen 345,
ctrl 269, srlatch (61 + 21)/2 fC); that is not the supply row's case (code 32, VMON 1.5 V, FLAG 0).
The comparator and leakage lines of the budget were not measured here.

## What changed in clockgen, and why (symptom / cause / fix)

Symptom: at tt clockgen took 457 fC a cycle and ctrl 274 fC (TRIM 63, HYS toggling): 0.73 uA
against 0.5 uA for clocks and logic. Cause: the three one-sided delays were far longer than their
budgets (8.2, 15.5 and 8.3 ns at ff_hot against 2 ns), and their long-channel gates, charged once
a cycle, were ~300 fC of it. Fix: the long devices' lengths 7/10/7 um became 4.2/5.4/4.2 um
(XA1P, XB1P2, XA2P, XB2P2, XA3P, XB3P2): the gaps are 3.45/5.28/3.51 ns at ff_hot and clockgen
takes 348 fC at tt. ctrl was not changed by this work; its 269 fC worst case is its 14 output
lines, and at code 32 with FLAG steady it takes 73 fC.

## Not run

Mismatch, supply ringing, the extracted core; the GR/GN gap with every TRIM bit changing in
every order (only the all-fall at 5.2 us was run).
