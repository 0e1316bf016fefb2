# Thermal noise at X: an estimate

The runs were made on cells/strongarm.spice as committed in 477402c and unchanged through 6d02181.

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the
comparator's noise comes from a `.noise` analysis at one linearisation point, weighted by how long
the comparator integrates. This is an estimate; it sizes the seeded `trrandom` source that the
noise bench adds at X.

**The number for the noise bench: 2.25e-4 V rms at X (ff_hot, the worst corner), an estimate.**

## Method (bench `strongarm_noise`)

A StrongARM integrates the pair's current difference on its drain nodes DA and DB until the latch
takes over. With a constant gm over a window T, the input-referred variance is S_v/(2T): the
window's noise bandwidth is 1/(2T) (the integral of sinc^2 from 0 to infinity, unit gain at DC).

1. Transient, one decision at +1 mV (X1). The window ends at the latch's start, the first output
   crossing VDD/10. The pair's gm is not constant: the tail node starts near 1.10 V and the pair
   conducts only once it has risen (tt: 0.5 nA 0.5 ns after CLK, 2.2 uA at 1.5 ns, 7.2 uA from
   3 ns). So T is the gm-weighted time T_eff = (integral of gm dt) / gm_lin, the integral of the
   mean of XM1's and XM2's gm from the CLK edge to the latch's start. With channel noise in
   proportion to gm this gives the variance of a time-varying integrator, 8kT*gamma / (2 * the
   integral of gm dt), and it no longer depends on the choice of gm_lin.
2. `.noise` on a second copy (X2) held at the gm-weighted middle of the window: CLK high, DA and
   DB held at the mean drain voltage there (vda0) and the outputs at 0 by chokes that are shorts
   in the transient and 1 GH (> 6 TOhm at 1 kHz) in `.noise`; inputs at 0.6 V through 1 kOhm
   made silent (`noisy=0`), so that the figure is the comparator's alone, referred to the INP pin.
3. The input-referred density is integrated from 1 kHz to 1/(2 T_eff) (the sweep is placed so its
   last point is 1/(2 T_eff)). Flicker is included from 1 kHz: slower noise acts as offset over the
   noise bench's 20 cycles. The white part alone is the density at 1/(2 T_eff) times its root.
4. kT/C of X and of Y, each 168 + 304 + 63 + 8 = 543 units of 2.65 fF plus 30 fF of wire
   = 1.469 pF, at the corner's temperature, added as a sum of variances: sqrt(2kT/C).

## Numbers (strongarm_noise at each corner)

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| T_eff (ns) | 3.63 | 23.1 | 1.53 |
| wall-clock window, TG at VDD/2 to the latch's start (ns) | 5.31 | 26.4 | 2.53 |
| gm_lin of XM1 (uS) / its current (uA) | 127.9 / 7.46 | 22.7 / 1.15 | 238.1 / 16.9 |
| noise bandwidth 1/(2 T_eff) (MHz) | 137.7 | 21.6 | 327.8 |
| input density near 1 MHz / at 1/(2 T_eff) (nV/sqrt(Hz)) | 13.7 / 13.0 | 24.8 / 24.3 | 12.0 / 11.2 |
| comparator, 1 kHz to 1/(2 T_eff) (uV rms) | 157.9 | 116.6 | 209.8 |
| white part alone (uV rms) | 152.7 | 112.9 | 203.3 |
| kT/C of X and Y (uV rms) | 75.1 | 69.0 | 82.1 |
| **total at X (uV rms)** | **174.9** | **135.5** | **225.3** |

Hand check of the density (tt): two devices of gm = 127.9 uS with gamma = 2/3 give
sqrt(2 x 4kT gamma / gm) = 13.1 nV/sqrt(Hz); the analysis gives 13.0 at 137.7 MHz. At ff_hot
(358 K, 238 uS) the same gives 10.5 against 11.2: the other devices add a few percent. Flicker
adds 3-4 % to the rms (157.9 against 152.7 uV at tt).

Against the budget (architecture.md, "noise at VMON": thermal noise sigma <= 1 mV at VMON): X - Y
moves by C_S/C_tot = 445 fF / 1469 fF of VMON, so 225 uV at X is 0.74 mV at VMON at ff_hot
(0.58 mV at tt). Met.

## The first cut's method, checked

The first cut of this bench took T as the wall-clock time from the CLK pin at VDD/2 to the latch's
start, linearised at a fixed DA = DB = 0.3 V, drove the noise copy from ideal sources, loaded the
outputs with fixed 5 fF, stopped its sweep at the last decade point below 1/(2T) (91.2 instead of
94.1 MHz at tt) and added no kT/C. It was not run as written; the revised bench prints the wall
window (TG to the latch's start, 0.16 ns shorter than from CLK) beside T_eff. The wall window
counts the ~2 ns (tt) in which the tail rises and the pair does not yet conduct: its bandwidth is
too small by t_int/T_eff = 1.46 (tt), 1.14 (ss_cold), 1.66 (ff_hot), and the white noise too small
by the root of that (126, 106 and 158 uV against 153, 113 and 203 uV). The 1/(2T) rule itself and
the 1 kHz start stand.

## What it leaves out

- Noise after the integration: the reset kT/C frozen on DA and DB when the reset switches open
  (about 0.6 mV differential on ~21 fF) and the latch's own noise, both divided by the pair's
  integration gain (~22 at tt, ~17 at ff_hot): about 30-40 uV each, +3-5 % on the total.
- The noise of the bottom-plate switches and of the reference during the compare, which reaches X
  and Y through the array's capacitors (of the order of a second kT/C, about 80 uV differential if
  its bandwidth exceeds the comparator's): with it the total at ff_hot would be about 240 uV.
- The time variation of the noise itself (one linearisation point, channel noise taken as
  proportional to gm), the comparator's own input capacitance in C_X (34 fF in reset: -1 % on
  kT/C), flicker below 1 kHz (it acts as offset), and the bench's 1 kOhm sources (silenced on
  purpose: they are not in the macro).
- Supply and VSS ringing: the noise bench applies it itself.
