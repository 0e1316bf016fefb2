# srlatch: the output latch

## How it works

The StrongARM's outputs reach a NAND SR latch through high-threshold inverters, and a buffer
drives FLAG (`cells/srlatch.spice`).

```
PB = NOT OUTP, NB = NOT OUTN     skewed inverters, threshold about 0.55 VDD
Q = NAND(PB, QB), QB = NAND(NB, Q), FLAG = NOT QB
```

OUTP sets FLAG and OUTN resets it. While both outputs rest low in the StrongARM's reset, PB = NB = 1
and the latch holds, so FLAG changes only at a decision (design-review finding DR1). The skewed
inverters keep the latch from seeing the comparator's common-mode rise. Near the trip point both
outputs rise together, to 0.64 V at ff_hot, before one wins, and a latch with a threshold near
0.35 VDD saw that as a set and a reset at once. OUTP and OUTN each see one inverter of identical
size, so the comparator's outputs are loaded equally. No gate draws static current.

The runs were made on the cells as committed in 6d02181 (the block benches as in this file's commit).

Figures from `benches/blocks/srlatch_tran.sp` through `python3 -m moire.blocks srlatch_tran`
(tt, ss_cold, ff_hot), transistor schematic, no mismatch. The cell is the one now in
`cells/srlatch.spice`: high-threshold inverters on OUTP and OUTN into a NAND SR latch and a FLAG
buffer (the NOR latch of the first cut was replaced outside this work, `doc/failures.md`).

## The bench

The real StrongARM drives the latch; CMPCLK has 1 ns edges through 100 Ohm, compare 100 ns and
reset 400 ns of each 500 ns. The comparator's inputs are 0.6 V +/- dv/2 through 1 kOhm into
1.5 pF. Loads as in the monitor: 3 fF of wire on each output, clockgen's DONE detector (its own
skewed inverters and NAND), FLAG 20 fF + 2 fF. Eight cycles: +1 mV, +1 mV, -1 mV, -1 mV, +10 uV,
+10 uV, -10 uV, -10 uV: a set, a repeated set, a reset, a repeated reset, then the same with slow
decisions whose loser rises furthest. Each cycle's FLAG is judged against the output that won
that cycle; the +/-1 mV cycles must also win as their input says. Before this build the bench
judged the 10 uV cycles by their input's sign (at ff_hot one of them went the other way, a matter
of the comparator's offset and its loads, and the run failed), measured the reset delay from the wrong OUTN edge (it
printed -499 ns), and loaded the outputs with a DONE gate of other sizes.

## Figures against the budgets

| figure | tt | ss_cold | ff_hot | budget | met |
|---|---|---|---|---|---|
| set delay: winner through VDD/2 to FLAG at 90 % (ns) | 0.71 | **1.36** | 0.65 | <= 20 ns after a decision | yes |
| reset delay: winner through VDD/2 to FLAG at 10 % (ns) | 0.62 | 1.21 | 0.59 | <= 20 ns | yes |
| lowest FLAG while it holds 1, every reset and repeated decision (V) | 1.79994 | 1.61996 | 1.97994 | steady | yes |
| highest FLAG while it holds 0 (V) | 0.00062 | 0.00049 | 0.00066 | steady | yes |
| 10 uV decisions taken against the input (of 4) | 0 | 0 | 0 | (information) | |
| charge of a set / repeated set (fC) | 61.2 / 8.7 | 52.0 / 5.0 | 103.7 / 43.1 | | |
| charge of a reset / repeated reset (fC) | 21.4 / **8.8** | 16.1 / 5.0 | 85.3 / 71.4 | | |
| current while holding, reset phase, FLAG 0 (nA) | 0.40 | 0.05 | 64.2 | | |

FLAG moves only at a decision: in the repeated-decision cycles it stays within 0.7 mV of its rail
from the start of the compare to the end of the reset, at every corner.

## Charge against the budget

In the supply row's case (VMON 1.5 V, FLAG 0) every decision is a repeated reset: 8.8 fC a cycle
at tt, 0.009 uA, inside the 0.5 uA of clocks and logic (`doc/blocks/clockgen.md` has the sum).
A set costs 61 fC, most of it FLAG's 22 fF. At ff_hot the repeated cycles cost 43-71 fC, mostly
leakage (64 nA while holding at 85 C).

## Not run

Mismatch, supply ringing, a comparator decision longer than the 100 ns compare window.
