# srlatch

The output latch holds the StrongARM's last decision on FLAG. It draws no static current.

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
outputs rise together, to 0.64 V at ff_hot, before one wins, and a latch with a threshold near 0.35
VDD saw that as a set and a reset at once. The comparator's outputs are loaded equally, by one
inverter of identical size each. The NOR latch of the first cut was replaced by this one
(`doc/failures.md`).

## The bench

`benches/blocks/srlatch_tran.sp` drives the latch from its real source, the StrongARM, at one
corner. You run it with `python3 -m moire.blocks srlatch_tran --corner C`. The latch has a separate
supply, so that its charge is measured alone.

CMPCLK has 1 ns edges through 100 Ohm and a period of 500 ns, with the compare from 21 to 120 ns
of each period and the reset (both latch inputs low) for the other 400 ns. The comparator's inputs
come from 0.6 V +/- dv/2 through 1 kOhm into 1.5 pF, and dv changes in the middle of each reset.
The loads are those of `cells/monitor.spice`: 3 fF of wire on each output, clockgen's DONE
detector (one high-threshold inverter on each output, then a NAND2), and FLAG's 20 fF plus ctrl's
input of 2 fF.

| cycle | dv | state asked |
|---|---|---|
| 1 | +1 mV | set |
| 2 | +1 mV | set again |
| 3 | -1 mV | reset |
| 4 | -1 mV | reset again |
| 5 | +10 uV | set |
| 6 | +10 uV | set again |
| 7 | -10 uV | reset |
| 8 | -10 uV | reset again |

At +/-10 uV the comparator decides slowly, and its loser rises furthest before it falls. That is the
input that the latch must ignore. Each cycle's FLAG is therefore judged against the output that won
that cycle, because which output wins there depends on the comparator's offset and not on the latch.
The +/-1 mV cycles must also be won as their input says, or the bench itself is broken. Any failed
measure or check ends the run with exit status 1.

| figure | meaning |
|---|---|
| `t_set_ns`, `t_reset_ns` | the longest delay over the cycles that change FLAG, from the winning output crossing VDD/2 to FLAG crossing 90 % (set) or 10 % (reset) |
| `flag_hold1_min_v`, `flag_hold0_max_v` | the lowest FLAG while it must hold 1 and the highest while it must hold 0, over whole cycles that do not change it (compare and reset) and from 150 ns on in the cycles that do |
| `wrong_sign_10uv` | the +/-10 uV decisions that the comparator took against the input, for information |
| `q_set_fc`, `q_set_again_fc`, `q_reset_fc`, `q_reset_again_fc` | the latch's charge from its own supply in a cycle of each kind, FLAG's 22 fF included |
| `i_hold_na` | its current while holding, from 1.7 to 2.0 us (reset, FLAG 0, 80 ns after the comparator's outputs fell, when their coupling has settled) |

## Results

The figures come from srlatch_tran on the cells and block benches of commit 6d02181 at tt,
ss_cold and ff_hot, on the transistor schematic with no mismatch. Before that commit the bench
judged the 10 uV cycles by the sign of their input (at ff_hot one of them went the other way,
because of the comparator's offset and its loads, and the run failed), measured the reset delay
from the wrong OUTN edge (it printed -499 ns), and loaded the outputs with a DONE gate of other
sizes.

| figure | tt | ss_cold | ff_hot | budget | met |
|---|---|---|---|---|---|
| set delay, winner through VDD/2 to FLAG at 90 % (ns) | 0.71 | **1.36** | 0.65 | <= 20 ns after a decision | yes |
| reset delay, winner through VDD/2 to FLAG at 10 % (ns) | 0.62 | 1.21 | 0.59 | <= 20 ns | yes |
| lowest FLAG while it holds 1, every reset and repeated decision (V) | 1.79994 | 1.61996 | 1.97994 | steady | yes |
| highest FLAG while it holds 0 (V) | 0.00062 | 0.00049 | 0.00066 | steady | yes |
| 10 uV decisions taken against the input (of 4) | 0 | 0 | 0 | (information) | |
| charge of a set / repeated set (fC) | 61.2 / 8.7 | 52.0 / 5.0 | 103.7 / 43.1 | | |
| charge of a reset / repeated reset (fC) | 21.4 / **8.8** | 16.1 / 5.0 | 85.3 / 71.4 | | |
| current while holding, reset phase, FLAG 0 (nA) | 0.40 | 0.05 | 64.2 | | |

FLAG moves only at a decision. In the repeated-decision cycles it stays within 0.7 mV of its rail
from the start of the compare to the end of the reset, at every corner.

### Charge against the budget

In the supply row's case (VMON 1.5 V, FLAG 0) every decision is a repeated reset, which costs
8.8 fC a cycle at tt, or 0.009 uA. That lies inside the 0.5 uA of clocks and logic
(`doc/blocks/clockgen.md` has the sum). A set costs 61 fC, most of it FLAG's 22 fF. At ff_hot the
repeated cycles cost 43 to 71 fC, mostly leakage (64 nA while holding at 85 C).

### Not run

Mismatch, supply ringing, and a comparator decision longer than the 100 ns compare window were not
run.
