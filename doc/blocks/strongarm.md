# strongarm

The comparator (`cells/strongarm.spice`) is a StrongARM latch with a PMOS input pair. It compares
X and Y at CLK's falling edge and draws no static current.

## How it works

The input pair XM1 and XM2 (42/0.5 um) drives a cross-coupled latch of PMOS XM3 and XM4
(2/0.15 um) and NMOS XM5 and XM6 (1/0.15 um). A tail switch XMT, four reset switches and two
skewed inverters complete the cell. The inverters drive the tail (TG) and the reset switches (RG)
from CLK.

CLK (the macro's CMPCLK) high means compare, and low means reset, in which both outputs rest low.
OUTP rises when INP > INN. In a PMOS pair the side of the lower input conducts more, so OUTP sits on
INN's side (XM2, DB) and OUTN on INP's side (XM1, DA). No static current flows, because the tail is
off in reset and all paths to VSS are open after a decision. The two halves are mirror images with
equal loads, so the kickback into INP and INN is common-mode.

## The benches

Three benches in `benches/blocks/` test the comparator. You run each with
`python3 -m moire.blocks BENCH --corner C`, one folder a run under `build/blocks/`.

| bench | measures | time a run |
|---|---|---|
| `strongarm_offset` | one mismatch sample (`tt_mm` and a seed), its offset bisected to 0.6 uV with floating and driven inputs, and the six latch devices' threshold draws | 27 s |
| `strongarm_tran` | decision times, the loser's peak, kickback, charge a decision, idle currents and input capacitance | 41 to 46 s |
| `strongarm_noise` | an estimate of the input-referred noise and of the total at X (`doc/noise.md`) | 7 s |

Every bench drives CLK with 1 ns edges through 100 Ohm, and the inputs from 0.6 V +/- dv/2 through 1
kOhm into 1.5 pF, the capacitance of X and Y. The floating runs raise the 1 kOhm to 1 TOhm, so that
X and Y hold their charge during the compare as in the macro. Each output is loaded by the srlatch
cell and by a NOR2 of kit devices that stands for clockgen's DONE detector, both on a separate
supply, so that the comparator's supply current is measured alone.

### strongarm_offset

One ngspice run is one mismatch sample. The `.lib` line selects the process's `_mm` section and
`.option seed` sets the sample's seed, and `moire.blocks` sets both (`--seeds 1-20`). The kit draws
mismatch as AGAUSS terms in each device's delvto when the netlist is read, in the order of the
instances, from that seed. The deck prints the draws of the six latch devices, so that runs can
show that a seed repeats its draw, that another seed draws anew, and that XM1 and XM2 draw apart
as separate instances with no `m=`.

The offset is bisected on VINP - VINN over +/-20 mV in 16 steps (0.6 uV), after two checks that the
ends decide the right way (OUTN wins at -20 mV and OUTP at +20 mV). Each step is a fresh transient
of one reset and one compare, whose decision is read at 200 ns, 180 ns into the compare. The
inputs first float, as X and Y do in the macro during the compare, so that any differential
kickback of the mismatched pair counts. Then they are driven through 1 kOhm.

| figure | meaning |
|---|---|
| `offset_mv` | with floating inputs, the VINP - VINN above which OUTP wins |
| `offset_driven_mv` | the same with 1 kOhm sources |
| `dvt_m1_mv` to `dvt_m6_mv` | the delvto draws of XM1 to XM6 |
| `dvt_pair_mv` | XM1's draw minus XM2's |

### strongarm_tran

The clock has a period of 1 us, with the compare from 20 to 220 ns of each period. The bench takes
four decisions with driven inputs (dv = +1, -1, +0.1 and -0.1 mV) and two with floating inputs
(+1 and +0.1 mV). Times run from CLK at the cell pin crossing VDD/2 to the winning output crossing
VDD/2.

In the floating runs the common-mode kick at X is the largest |X - X(0)| over the compare. The
differential kick that can move the decision is the largest |(X - Y) - dv| from the start of the
compare to the latch's start, where the winner crosses VDD/10 and the integration ends (T_int of
strongarm_noise). After that the regenerating drains kick X - Y by a few mV along the decision.
This no longer matters, because X is reset in the next track phase, and it is printed apart.

A last run at +1 mV with driven inputs gives the charge over one decision, the idle currents and
the input capacitance. A source adds ramps of 10 mV in 20 ns to INP in its third period, at
2150 ns (compare, after the decision) and at 2600 ns (reset). A failed measure leaves its -1e30
sentinel, and the deck then prints the failure and exits 1.

| figure | meaning |
|---|---|
| `td_1mv_ns`, `td_m1mv_ns`, `td_0p1mv_ns`, `td_m0p1mv_ns` | decision times with driven inputs |
| `td_1mv_float_ns`, `td_0p1mv_float_ns` | decision times with floating inputs |
| `loser_peak_1mv_v`, `loser_peak_0p1mv_v` | the loser's highest level |
| `kick_cm_float_mv` | common-mode kick at X |
| `kick_diff_float_uv` | differential kick before the latch starts |
| `kick_diff_after_float_mv` | differential kick over the whole compare |
| `q_decision_fc`, `i_avg_1mhz_ua` | charge from VDD over one cycle, and as a current at 1 MHz |
| `i_after_decision_na` | VDD current after a decision, with CLK still high |
| `i_reset_na` | VDD current in reset |
| `cin_compare_ff`, `cin_reset_ff` | INP's input capacitance in compare and in reset |

### strongarm_noise

This bench estimates the noise from a transient and a `.noise` analysis, because ngspice has no
periodic noise analysis and its devices are silent in a transient. `doc/noise.md` gives the method
and the results. A transient copy takes one decision at +1 mV and gives the integral of the pair's
gm and the mean drain voltage at the gm-weighted middle of the integration. A second copy is held at
that point for `.noise`, with CLK high, DA and DB held by chokes and the inputs through 1 kOhm
resistors made silent (`noisy=0`). The chokes are 1 pH shorts in the transient and 1 GH in `.noise`
(over 6 TOhm at 1 kHz). The deck sets the Sparse solver, because KLU breaks `.noise`. kT/C is taken
on X and on Y, each the array's 543 units of 2.65 fF plus 30 fF of wire (1.469 pF).

| figure | meaning |
|---|---|
| `t_eff_ns` | the gm-weighted integration time T_eff |
| `t_int_ns` | the wall-clock window, TG at VDD/2 to the latch's start, for comparison |
| `vda0_v` | the mean of DA and DB at the middle of the integration |
| `gm_pair_us`, `id_pair_ua` | XM1's gm and current at the linearisation point, for a hand check |
| `nbw_mhz` | the noise bandwidth 1/(2 T_eff) |
| `f_density_mhz`, `vn_density_nv` | the analysis point nearest 1 MHz and the input density there (nV/sqrt(Hz)) |
| `vn_density_nbw_nv` | the input density at 1/(2 T_eff) |
| `vn_in_uv_rms` | the comparator's noise from 1 kHz to 1/(2 T_eff) |
| `vn_white_uv_rms` | its white part alone |
| `vn_ktc_uv_rms` | kT/C of X and Y |
| `vn_x_uv_rms` | the total at X, which sizes the noise bench's `trrandom` source |

## Against the budgets

The runs were made on `cells/strongarm.spice` as committed in 477402c, which is unchanged through
6d02181. The cell was not changed. It meets the budgets of the architecture ("Blocks") except the
comparator's line of the current budget, which it exceeds by 0.04 uA.

| budget | figure | bench, corner | result |
|---|---|---|---|
| offset sigma <= 2.5 mV at X | 2.23 mV (20 samples, 95 % interval 1.70 to 3.26 mV) | `strongarm_offset`, tt (tt_mm), seeds 1 to 20 | met (point estimate) |
| decides within 50 ns at ss_cold, 1 mV at X | 37.5 ns, inputs floating | `strongarm_tran`, ss_cold | met |
| no static current | 1.66 nA in reset and 0.70 nA after a decision, leakage only | `strongarm_tran`, tt | met (ff_hot below) |
| current budget line "comparator 0.2 uA", tt | 241 fC a decision, 0.24 uA at 1 MHz | `strongarm_tran`, tt | 0.04 uA over its line |

## Offset

`offset_mv` (floating inputs) for seeds 1 to 20, in mV, at tt with tt_mm:

```
-0.033  -4.909  -0.725   1.907   1.341   2.899   2.823   1.235   0.281   1.207
-0.297   3.111  -1.791  -1.277   3.207  -0.565   2.389  -3.915   0.253   1.681
```

The mean is 0.44 mV and the sigma 2.23 mV. With driven inputs (`offset_driven_mv`) the sigma is
2.22 mV. No sample moves by more than 67 uV between the two, so the mismatched pair's differential
kickback adds no offset to speak of.

Seeds 1 and 2 were run once alone, then again inside the run of seeds 1 to 20. Seed 1 gave the same
draws (`dvt_m1_mv` = -1.25569, `dvt_m2_mv` = -0.437485, and so on) and the same offset (-0.0332642
mV) both times, and seed 2 likewise (-4.90875 mV). Seeds 1 and 2 draw apart. Within every run XM1
and XM2 draw apart (seed 1, -1.256 and -0.437 mV), which shows that the matched devices are separate
instances. Over the 20 samples the draws of XM1 and XM2 have sigmas of 1.17 and 1.44 mV, where the
kit's 5.856 mV / sqrt(W L) gives 1.28 mV. Their difference has a sigma of 1.99 mV against 1.81 mV
expected.

A least-squares fit over the 20 samples leaves 47 uV rms:

```
offset = 1.0005 dVt(XM1 - XM2) + 0.0455 dVt(XM3 - XM4) + 0.0011 dVt(XM5 - XM6)
```

The pair gives 1.99 mV, the PMOS latch pair 0.69 mV (a dVt sigma of 15 mV divided by the pair's
integration gain of about 22) and the NMOS latch pair 0.04 mV. The kit's sigmas lead you to expect
sqrt(1.81^2 + 0.77^2) = 1.97 mV. Twenty samples do not bound the sigma below 2.5 mV with
confidence, because the 95 % interval reaches 3.26 mV. The expected value has a margin of 21 %.
The offset at ss_cold and ff_hot was not run.

## Decision time, kickback and charge

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| td, +1 mV, driven / floating (ns) | 7.20 / 7.31 | 35.7 / 37.5 | 3.62 / 3.64 |
| td, -1 mV, driven (ns) | 7.20 | 35.7 | 3.63 |
| td, +0.1 mV, driven / floating (ns) | 7.89 / 8.02 | 40.6 / 42.7 | 3.84 / 3.86 |
| loser's peak, 1 mV / 0.1 mV (V) | 0.33 / 0.58 | 0.22 / 0.48 | 0.48 / 0.64 |
| common-mode kick at X, floating (mV) | 27.1 | 10.1 | 49.1 |
| differential kick before the latch starts, floating 1 mV (uV) | 58 | 51 | 56 |
| differential kick over the whole compare, floating (mV) | 2.1 | 1.4 | 2.3 |
| charge a decision, VDD (fC) / at 1 MHz (uA) | 241 / 0.24 | 151 / 0.15 | 381 / 0.38 |
| VDD current in reset (nA) | 1.66 | 1.76 | 1.69 |
| VDD current after a decision, CLK still high (nA) | 0.70 | 0.03 | 134 |
| input capacitance in compare / in reset (fF) | 147 / 34 | 100 / 36 | 159 / 31 |

The waveforms of strongarm_tran and strongarm_noise at tt, with node values every 0.2 to 0.5 ns,
show the following.

The differential kick before the latch starts is proportional to the input and against it,
-58 uV at +1 mV and -5.8 uV at +0.1 mV (tt). That is a loss of gain of 5.8 %, not an offset. The
larger kick after the latch has started (2.1 mV) goes the way of the decision and comes after it,
and X is reset in the next track phase.

The common-mode kick (X rises 27 mV at tt and 49 mV at ff_hot) is the pair's gate charge as its
channel forms, with an input capacitance of 34 fF in reset and 147 fF in compare. It cancels only
as far as Y's capacitance matches X's. A mismatch of 1 % between X and Y gives 0.5 mV at X at
ff_hot.

DA and DB dip to -0.15 V (tt) for about 2 ns after CLK rises, in common mode. As the tail rises
from its reset level (1.10 V, left by leakage) the pair's channel forms, and the drains supply
their share of its charge while the pair's current is still small (0.5 nA at 21.0 ns, 2.2 uA at
22.0 ns, 7.2 uA from 23.5 ns). XMR1's drain junction is forward-biased by 0.15 V at most, and its
current stays below 1 pA. The integration starts only when the drains turn back up, and the noise
bench accounts for it (T_eff, `doc/noise.md`). OUTP and OUTN dip to -0.03 V as RG falls.

The loser rises to 0.64 V (ff_hot, 0.1 mV) before the latch pulls it back. The srlatch and the
DONE detector take the outputs through inverters whose threshold is about 0.55 VDD, so that they
ignore this rise, and srlatch_tran shows FLAG steady through it (`doc/blocks/srlatch.md`).

After a decision at ff_hot, 134 nA flow while CLK stays high, which this bench holds for 200 ns.
Of these, 96 nA flow through XM3, the loser's PMOS latch device, which is off with Vsg = 0 but has
1.98 V across an L = 0.15 channel at 85 C into OUTN held low by XM5. The other 37 nA flow through
XMAP, the TG inverter's 0.84/0.15 pull-up, which is off. No path is on by design, and in the macro
this state lasts only from the decision until CMPCLK falls a few ns later. A longer L for XM3 and
XM4 would cut it, at the cost of a later latch start at ss_cold (37.5 ns now against 50 ns).

The charge of a decision (241 fC at tt) is mostly the drains DA and DB and the tail charged to
VDD. In the schematic XM1 and XM2 are each one finger of 42 um, with ad = 12.2 um^2. A folded
pair with shared drains would cut it. At ff_hot 27 fC of it is the leakage above over the bench's
200 ns.

A decision with VDD and VSS ringing, and mismatch together with the decision time, were not run.
