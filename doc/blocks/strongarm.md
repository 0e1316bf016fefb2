# strongarm: the comparator

## How it works

The comparator (`cells/strongarm.spice`) is a StrongARM latch with a PMOS input pair. CLK (the
macro's CMPCLK) high means compare and low means reset, and both outputs rest low in reset. OUTP
rises when INP > INN. In a PMOS pair the side of the lower input conducts more, so OUTP sits on
INN's side (XM2, DB) and OUTN on INP's side (XM1, DA). It draws no static current, because the
tail is off in reset and after a decision every path to VSS is open. The two halves are mirror
images with equal loads, so the kickback into INP and INN is common mode.

The runs were made on cells/strongarm.spice as committed in 477402c and unchanged through 6d02181.

`cells/strongarm.spice`: a StrongARM latch with a PMOS input pair (XM1/XM2, 42/0.5 um), PMOS
(XM3/XM4, 2/0.15) and NMOS (XM5/XM6, 1/0.15) cross-coupled latch, tail switch XMT, four reset
switches and two skewed inverters that drive the tail (TG) and the reset switches (RG) from CLK.
Ports VDD VSS INP INN CLK OUTP OUTN; CLK high = compare; both outputs rest low; OUTP rises when
INP > INN. The cell was not changed: every budget below is met.

Benches (in `benches/blocks/`, run with `python3 -m moire.blocks BENCH --corner C`, one folder a
run under `build/blocks/`):

| bench | what | cost a run |
|---|---|---|
| `strongarm_offset` | one mismatch sample (`.option seed`, `tt_mm`): bisection of VINP - VINN to 0.6 uV, floating and driven inputs; prints the six latch devices' delvto draws | 27 s |
| `strongarm_tran` | decision times, loser peak, kickback, charge a decision, idle currents, input capacitance | 41-46 s |
| `strongarm_noise` | input-referred noise estimate and the total at X (`doc/noise.md`) | 7 s |

Every bench drives CLK with 1 ns edges through 100 Ohm and the inputs from 0.6 V +/- dv/2 through
1 kOhm into 1.5 pF (X and Y); "floating" runs raise the 1 kOhm to 1 TOhm, so that X and Y hold
their charge during the compare as in the macro. Each output is loaded by the srlatch cell and a
kit-device NOR2 standing for clockgen's DONE detector, on their own supply.

## Against the budgets (architecture.md, "Blocks")

| budget | figure | bench, corner | result |
|---|---|---|---|
| offset sigma <= 2.5 mV at X | 2.23 mV (20 samples; 95 % interval 1.70-3.26 mV) | `strongarm_offset`, tt (tt_mm), seeds 1-20 | met (point estimate) |
| decides within 50 ns at ss_cold, 1 mV at X | 37.5 ns, inputs floating | `strongarm_tran`, ss_cold | met |
| no static current | reset 1.66 nA, after a decision 0.70 nA: leakage only | `strongarm_tran`, tt | met (ff_hot: below) |
| (current budget line "comparator 0.2 uA", tt) | 241 fC a decision = 0.24 uA at 1 MHz | `strongarm_tran`, tt | 0.04 uA over its line |

## Offset (strongarm_offset, tt, tt_mm, seeds 1-20)

`offset_mv` (floating inputs) a sample, in mV, seeds 1 to 20:
-0.033, -4.909, -0.725, 1.907, 1.341, 2.899, 2.823, 1.235, 0.281, 1.207, -0.297, 3.111, -1.791,
-1.277, 3.207, -0.565, 2.389, -3.915, 0.253, 1.681. Mean 0.44 mV, sigma 2.23 mV. With driven
inputs (`offset_driven_mv`) sigma 2.22 mV; no sample moves by more than 67 uV between the two, so
the mismatched pair's differential kickback adds no offset to speak of.

The seed mechanism, as run: seeds 1 and 2 were run once alone, then again inside the run of seeds
1-20. Seed 1 gave the same draws (dvt_m1_mv = -1.25569, dvt_m2_mv = -0.437485, ...) and the same
offset (-0.0332642 mV) both times, seed 2 likewise (-4.90875 mV), and seeds 1 and 2 draw apart.
Within every run XM1 and XM2 draw apart (seed 1: -1.256 and -0.437 mV), so the matched devices are
separate instances. Over the 20 samples the draws of XM1 and XM2 have sigmas of 1.17 and 1.44 mV
(the kit's 5.856 mV / sqrt(W*L) gives 1.28 mV); their difference, 1.99 mV (1.81 mV expected).

A least-squares fit over the 20 samples, offset = 1.0005 dVt(XM1-XM2) + 0.0455 dVt(XM3-XM4) +
0.0011 dVt(XM5-XM6), leaves 47 uV rms: the pair gives 1.99 mV, the PMOS latch pair (dVt sigma
15 mV, divided by the pair's integration gain of ~22) 0.69 mV, the NMOS latch pair 0.04 mV.
Expected from the kit's sigmas: sqrt(1.81^2 + 0.77^2) = 1.97 mV. Twenty samples do not bound the
sigma below 2.5 mV with confidence (the 95 % interval reaches 3.26 mV); the expected value has
21 % margin. Not run: offset at ss_cold and ff_hot.

## Decision time, kickback, charge (strongarm_tran)

Times from CLK at the cell pin crossing VDD/2 to the winning output crossing VDD/2.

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

Reading the waveforms (strongarm_tran and strongarm_noise, tt, node values every 0.2-0.5 ns):

- The differential kick before the latch starts is proportional to the input and against it:
  -58 uV at +1 mV, -5.8 uV at +0.1 mV (tt): a 5.8 % loss of gain, no offset. The larger kick
  after the latch has started (2.1 mV) goes the way of the decision and comes after it; X is reset
  in the next track phase.
- The common-mode kick (X rises 27 mV at tt, 49 mV at ff_hot) is the pair's gate charge as its
  channel forms (input capacitance 34 fF in reset, 147 fF in compare). It cancels only as far as
  Y's capacitance matches X's: a 1 % mismatch between X and Y gives 0.5 mV at X at ff_hot.
- DA and DB dip to -0.15 V (tt) for ~2 ns after CLK rises, common mode: as the tail rises from
  its reset level (1.10 V, left by leakage) the pair's channel forms and the drains supply their
  share of its charge while the pair's current is still small (0.5 nA at 21.0 ns, 2.2 uA at
  22.0 ns, 7.2 uA from 23.5 ns). XMR1's drain junction is forward biased by 0.15 V at most (its
  current stays below 1 pA). The integration starts only when the drains turn back up; the noise
  bench accounts for it (T_eff, `doc/noise.md`). OUTP and OUTN dip to -0.03 V as RG falls.
- The loser rises to 0.64 V (ff_hot, 0.1 mV) before the latch pulls it back: the srlatch's NOR
  inputs and the DONE detector see this; it is for their benches to show it harmless.
- After a decision at ff_hot 134 nA flow while CLK stays high (this bench holds it 200 ns): 96 nA
  through XM3 (the loser's PMOS latch device, "off" with Vsg = 0 but 1.98 V across an L = 0.15
  channel at 85 C, into OUTN held low by XM5) and 37 nA through XMAP (the TG inverter's
  0.84/0.15 pull-up, off). No path is on by design; in the macro this state lasts only from the
  decision until CMPCLK falls a few ns later. A longer L for XM3/XM4 would cut it, at the cost of
  a later latch start at ss_cold (37.5 ns now against 50 ns).
- The charge a decision (241 fC at tt) is mostly the drains DA and DB and the tail charged to VDD
  (XM1/XM2 are drawn here as one 42 um finger, ad = 12.2 um^2 each); a folded pair with shared
  drains would cut it. At ff_hot 27 fC of it is the leakage above over the bench's 200 ns.

Not run: a decision with VDD/VSS ringing, and mismatch together with the decision time.
