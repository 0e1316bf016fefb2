# moire-trip design

moire-trip samples VMON once a microsecond. A bootstrapped NMOS switch tracks VMON onto the bottom
plates of C_S, a charge-redistribution array of `sky130_fd_pr__cap_mim_m3_1` units compares that
charge with the reference charge of C_R and the trim bits, and a StrongARM latch decides on the
difference. An SR latch holds the decision on FLAG. Every block is one hand-written SPICE
subcircuit in `cells/` on the sky130A 1.8 V devices (`sky130_fd_pr__nfet_01v8` and
`sky130_fd_pr__pfet_01v8`), except the array, whose netlist is generated, and the bootstrap. Every
bootstrap device but the switch MS is a 5 V device (`sky130_fd_pr__nfet_g5v0d10v5` and
`sky130_fd_pr__pfet_g5v0d10v5`), because its nodes swing to VMON + VDD (`doc/blocks/bootstrap.md`). This guide follows the
architecture ("moire-trip: architecture and budgets") as it is built.

## Conventions in the cells

MOSFETs are written `XMn d g s b sky130_fd_pr__nfet_01v8 w=.. l=.. as=.. ad=.. ps=.. pd=..`, with
sizes in um because the kit's models set `scale=1u`. Junctions come from the drawn diffusion. For
one finger of width W they are

```
as = ad = 0.29 * W
ps = pd = 2 * (W + 0.29)
```

Each device carries the reason for its size in a `;` comment beside it.

Capacitors are the kit's `sky130_fd_pr__cap_mim_m3_1`. The first pin is the top plate (capm) and the
second the bottom plate (met3). The unit is 1 x 1 um (2.645 fF at nominal), and each unit is a
separate instance, which draws a separate mismatch.

Estimated wire loads are plain capacitors named `CW...` to VSS, with the estimate beside them. They
are the only elements that are not kit devices. The core (bootstrap, array and StrongARM) is drawn
by `layout/core.py` and has none, because the simulations of the monitor use its extraction.
clockgen, ctrl, srlatch and the wires between the leaves (`cells/monitor.spice`) keep their
estimates.

## Ports

| subcircuit | ports, in order |
|---|---|
| `monitor` | VDD VSS VREFN VMON VREF CLK TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HYST_EN FLAG |
| `core` | VDD VSS VREFN VMON VREF PH1 PH1E PH2 CMPCLK GR5 GR4 GR3 GR2 GR1 GR0 GRH GRR GN5 GN4 GN3 GN2 GN1 GN0 GNH GNR OUTP OUTN |
| `bootstrap` | VDD VSS VMON CLKS VBOT VGATE |
| `array` | VDD VSS VREF VREFN VBOT X Y PH1E PH2 GR5 GR4 GR3 GR2 GR1 GR0 GRH GRR GN5 GN4 GN3 GN2 GN1 GN0 GNH GNR |
| `strongarm` | VDD VSS INP INN CLK OUTP OUTN |
| `clockgen` | VDD VSS CLK OUTP OUTN PH1 PH1E PH2 CMPCLK |
| `ctrl` | VDD VSS PH1 PH2 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HYST_EN FLAG GR5 GR4 GR3 GR2 GR1 GR0 GRH GRR GN5 GN4 GN3 GN2 GN1 GN0 GNH GNR |
| `srlatch` | VDD VSS OUTP OUTN FLAG |

## Signals

| signal | source | function |
|---|---|---|
| PH1 | clockgen | Track phase, high when on. MS tracks VMON onto C_S's bottom plates (VBOT). PH1 is the bootstrap's CLKS. |
| PH1E | clockgen | Drives the top-plate switches S_X and S_Y (X and Y to VREF). It falls at least 2 ns before PH1, so that X is isolated before MS opens (bottom-plate sampling), and rises no later than PH1. |
| PH2 | clockgen | Redistribution phase. VBOT goes to VREFN. PH1 and PH2 do not overlap, with gaps of at least 2 ns at ff_hot, and PH2 rises only after the bootstrap has pulled VGATE down. |
| PHR | ctrl (inside) | Reference phase. PH2 with its rise delayed and its fall not. |
| PHN | ctrl (inside) | A NOR latch, set while PH1 is high and reset when PHR rises. It holds the plates of C_R and of the enabled trim bits on VREFN from the track phase until PHR. After PH2 they float until PH1. |
| GRR, GNR | ctrl | C_R's bottom plates to VREF (GRR = PHR) or to VREFN (GNR = PHN), break-before-make. |
| GRk, GNk | ctrl | Trim bit k's bottom plate to VREF (GRk = PHR AND TRIMk) or to VREFN (GNk = PHN OR NOT TRIMk). A bit that is off stays on VREFN in both phases. |
| GRH, GNH | ctrl | The same for C_H with HYS = FLAG AND HYST_EN. |
| CMPCLK | clockgen | Comparator clock, high to compare, NOR(CLK, PH1). The StrongARM decides at CLK's falling edge and is reset when the next track phase starts, well before the next sample. |
| OUTP, OUTN | strongarm | The comparator's outputs, both low at rest. OUTP rises when INP (X) > INN (Y), that is, when VMON is below the active trip point. OUTN rises otherwise. |
| DONE | clockgen (inside) | OUTP OR OUTN, each output taken through an inverter whose threshold is about 0.55 VDD. DONE rises only once the StrongARM has decided, because both outputs first rise together near balance. A NOR latch E, set by DONE and cleared while CLK is high, ends PH2 after the decision and starts the track phase. |
| FLAG | srlatch | The outputs through the same high-threshold inverters into a NAND SR latch, set by OUTP and reset by OUTN. It holds while both outputs rest low (design-review finding DR1, second fix). |

GRR rises 3.9, 5.5 and 8.8 ns after PH2 at ff_hot, tt and ss_cold. These are the edges of
`benches/core_fixture.spice`, measured on the monitor with the extracted core. C_S's plates fall to
VREFN at PH2's rise while the reference plates are still held on VREFN. Because the reference plates
move to VREF only at PHR, X steps down on a stiff return and does not dip below VSS, whatever the
source impedance of VREF (review B1).

C_Y's 336 units of BYR sit on VREF and its 207 units of BYN on VREFN at all times. Each group is
switched by an always-on copy of X's switch scaled to its units, so that X and Y meet the same
bottom-plate impedance during the decision (review B1).

## One clock cycle

CLK runs at 1 MHz with a 50 % duty cycle.

| when | event |
|---|---|
| CLK rises (t = 0) | E clears. PH1E falls (the sample is taken on X), PH1 falls and VGATE falls. Then PH2 rises (VBOT to VREFN), then PHR (C_R and the enabled bits to VREF). |
| 0 to 500 ns | Redistribution settles for about 500 ns. |
| CLK falls (t = 500 ns) | CMPCLK rises, the StrongARM decides, and FLAG is set or reset. |
| decision + a few ns | DONE sets E. PH2 falls, PH1E and PH1 rise, and CMPCLK falls (comparator reset). |
| to t = 1000 ns | Track phase, about 470 ns. |

## Trim and FLAG timing at the ports

TRIM[5:0] and HYST_EN act through ctrl's gates on the bottom plates, which are driven again in each
PH2. A change of TRIM or HYST_EN that has settled 50 ns before a falling edge of CLK is used by the
decision at that edge, wherever in PH2 it arrived, because charge is conserved on X and only the
final bottom-plate voltages count. FLAG carries that decision within 20 ns plus the decision time
after the falling edge and is valid at the next rising edge of CLK. A tester that changes TRIM at
rising edge n therefore reads the new code's FLAG at rising edge n+1, and not the previous code's.

## The array

The array (`cells/array.spice`) holds over a thousand units, each a separate instance, because
copies made with `m=` share one mismatch draw. Its netlist is therefore generated by
`tools/gen_array.py`, which also writes the switches and the reason for each size. You edit that
script, not the netlist, and run it again. `python3 tools/gen_array.py --check` exits 1 when the
netlist differs from what the script writes, and `make test` runs it.

| group | units | top plate | bottom plate | bottom plate in track | bottom plate in redistribution |
|---|---|---|---|---|---|
| C_S | 168 | X | VBOT | VMON, through the bootstrap | VREFN |
| C_R | 304 | X | BR | VREFN | VREF from PHR, floating after PH2 |
| trim bit k (k = 0 to 5) | 1, 2, 4, 8, 16, 32 | X | BT0 to BT5 | VREFN | VREF when TRIMk is 1, VREFN otherwise |
| C_H | 8 | X | BH | VREFN | VREF when HYS is 1, VREFN otherwise |
| C_Y on VREF | 336 | Y | BYR | VREF | VREF |
| C_Y on VREFN | 207 | Y | BYN | VREFN | VREFN |

C_Y is a replica of X's array load (543 units), so that S_Y's charge injection and the
comparator's kickback land on an equal capacitance on both inputs. Its 336 units on VREF are as
many as X has on VREF during a decision at code 32 (C_R and bit 5). Each of C_Y's groups reaches
its rail through an always-on copy of X's switch, so that both inputs see the same bottom-plate
impedance and VREF's source alike. With Y's plates tied straight to the pins, the kickback moved X
2 mV more than Y through the resistance of X's switch.

After redistribution the top plates carry

```
X - Y = (C_on * VREF - C_S * VMON) / C_tot
C_on  = C_R + enabled trim bits + C_H if HYS
```

so that, with the capacitances in units and VREF = 0.6 V,

```
trip(code) = VREF * (C_R + units of the trim bits set in code) / C_S
           = 0.6 V * (304 + code) / 168      1.0857 V at code 0 to 1.3107 V at code 63
LSB        = VREF / C_S                      3.57 mV
window     = VREF * C_H / C_S                28.6 mV
```

The window of 8 units lies in the middle of the 20 to 40 mV that the hysteresis row allows.

The switches are sized as follows.

| switch | w (um) | reason |
|---|---|---|
| S_X, S_Y | 1.5 | S_X settles X (1.45 pF) from as far as 0.4 V off to within 0.05 mV of VREF in the 470 ns track at ss_cold and -20 C, with its source at 0.6 V (Vgs 1.02 V with body effect) and a high-threshold mismatch draw (review B4). S_Y is matched to it, so the pedestal is common-mode. |
| SB (VBOT to VREFN) | 2 | About 300 Ohm settles VBOT (C_S, 445 fF) in about 2 ns, inside the 6 ns before GRR rises. |
| RR (BR to VREF) | 1 | With Vgs of at least 1.02 V at 1.62 V it settles C_R (804 fF) at 0.6 V in about 10 ns. |
| RN (BR to VREFN) | 2 | About 0.5 kOhm with 0.8 pF keeps BR's dip short while VBOT falls at PH2's rise. |
| YR, YN | 1.11, 2.46 | RR and SB scaled to C_Y's 336 and 207 units, for the same R x C as X's plates. |
| trim bits 0 to 3, C_H | 0.42 | The minimum width settles them in under 2 ns. |
| trim bits 4 and 5 | 1 | The two large bits. |

### Checking the array's arithmetic

`python3 -m moire.arraycheck [cells/array.spice]` reads `.subckt array`, counts the whole units on
each bottom-plate net under X and Y, and prints the array's arithmetic as `name = number` lines.
It judges no row of the specification.

| figure | meaning |
|---|---|
| `units_cs`, `units_cr`, `units_trim0` to `units_trim5`, `units_ch`, `units_cyr`, `units_cyn` | the units of each group |
| `units_x`, `units_y` | the units under each top plate |
| `trip_code0_v`, `trip_code63_v` | trip(0) and trip(63) |
| `lsb_mv`, `window_mv` | LSB and window |
| `binary_trim` | 1 when the trim bits hold 1, 2, 4, 8, 16 and 32 units |

A unit is a line `X<name> <top> <bottom> sky130_fd_pr__cap_mim_m3_1 w=1 l=1`. The check exits
non-zero on anything else:

- a unit of another size, or with `m=` or `mult=`
- plates the wrong way round, a top plate that is neither X nor Y, or a bottom net of no group
- a group with no unit, or a `cap_mim` line that does not parse
- an instance of a subcircuit, which could hide units
- a missing file or a missing `.subckt array`

## The bootstrap against the architecture's device table

The cell follows the architecture's device table, with M3, M4A and M4C referred to VBOT. The
plan's first table had them on VMON, and built that way MS's gate oxide saw VGATE - VBOT = 2.34 V
at ff_hot at each start of track, because VBOT starts from VREFN (0 V) while VGATE rose to
VMON + VDD. Two things go beyond the table. Every device but MS is a 5 V device, and MS sits in its
own p-well over deep n-well with its body on VBOT, so that no device sees more than its rating
over whole cycles, edges included (design-review R3). The cell keeps the classic charge pump, the
local inverter, the cascoded pull-down M5 and M5A, and CB on its own MIM (`doc/blocks/bootstrap.md`
and `doc/failures.md`).

## Benches of the monitor

The row benches in `benches/` run through `signoff`, which puts each deck at the run's corner.
Most include `benches/fixture.spice`, which drives the monitor from bench sources through real
source impedances (VMON and VREF through 1 kOhm, CLK, TRIM and HYST_EN through 100 Ohm), with the
first rising edge of CLK at tclk0 = 0.25 us and a period tclk of 1 us.

The fixture sets these parameters, and signoff's values replace them. A command bench includes
the fixture ahead of signoff's header, and signoff appends its own to a deck bench, so a bench sets
only the parameters that signoff does not (design-review R8).

| parameter | meaning | default |
|---|---|---|
| vdd | the supply, the corner's | 1.8 |
| trim_code | TRIM[5:0] as a number, 0 to 63 | 32 |
| hyst_en | HYST_EN, 0 or 1 | 1 |
| tclk, tclk0 | the clock period and the time of CLK's first rising edge | 1 us, 0.25 us |
| ring_td | when the 100 MHz supply ringing starts, its amplitude switched by VRING_EN | 1 s |

### The ramp

The `ramp` deck holds VMON 31 mV above T_nominal = 0.6 V x (304 + code) / 168 for two cycles, lets
it fall 1 mV a cycle to 10 mV below T_nominal, and brings it back at the same rate. The span holds
the window and a margin. On the drawn core's extraction T lay 3 to 6 mV below T_nominal at codes 0,
32 and 63 at every corner, and R at most 27 mV above it (ramp, the CI run of 0459f7c), so the
margins are 4 mV past the lowest T and the highest R. A trip point outside the span fails the row,
because FLAG then never rises or never falls. The post script prints cycle_ok = 1 when FLAG rises
exactly once on the fall, falls exactly once on the rise, and is steady everywhere else, through
every comparator reset. `tests/test_waves.py` holds the deck's numbers equal to `moire/waves.py`'s
RAMP_ABOVE, RAMP_BELOW and RAMP_START.

### Command benches that search

The trim, hyst, latency, noise, noise_antiphase and vref benches (`moire/bench.py`) run the whole
monitor in one continuous ngspice transient, through the shared library (`moire/ngspice.py`), and
change VMON and the tester's inputs between clock cycles. signoff sets SIGNOFF_HEADER (models,
temperature, supply, seed and any parameter of the run), SIGNOFF_NETLIST (the leaf cells) and
SIGNOFF_DIR. Each bench prints its figures as `name = number` and exits non-zero when a simulation
or a search fails. Any error that ngspice prints, a failed load, or a run that ends before the time
asked for stops the bench, so a search built on a broken simulation never prints a figure.

The sample is taken at CLK's rising edge r_k = tclk0 + k tclk and the decision made at the falling
edge f_k = r_k + tclk / 2. A step sets VMON mid-track, 200 ns after the previous decision, changes
TRIM at the tester's clock edge r_k, and reads FLAG 200 ns after f_k, which is the FLAG a tester
reads at r_(k+1).

The searches (`moire/search.py`) work on a step function that sets VMON, and the code and HYST_EN
where given, lets one decision happen and returns FLAG. FLAG's state carries from one step to the
next (design-review DR2), so the trip point T is searched with HYST_EN = 0, where every decision
stands alone and T is the same as with HYST_EN = 1 while FLAG = 0. Each step of the release-point
search first holds VMON at least 60 mV below T for two cycles, so that FLAG = 1, and then steps to
the level. A release there means that the level lies above R. Each search starts from a bracket
where the answer is known to lie and falls back on a wider one, and ends finer than 0.2 mV. The
tests drive the searches with a stand-in whose T, R and window are known (`moire/standin.py`).

### Supply current

`benches/supply.sp` measures the average current from VDD and VMON together over 20 whole cycles
after 10 cycles of warm-up (10.25 to 30.25 us), with VMON at 1.5 V, code 32 and HYST_EN 1. Each
supply's share and each block's share of VDD (design-review finding DR6) come from a second copy
of the monitor. Its four leaves are wired as in `cells/monitor.spice` but fed through one ammeter
each. The copy draws from `vdd_m`, ahead of the ammeter `VIDD`, so that `VIDD` measures the first
copy alone. A measure that fails leaves no vector, and the print then fails the run.

| figure | meaning |
|---|---|
| `current_ua` | VDD and VMON together, the row's figure, positive |
| `vdd_ua`, `vmon_ua` | each supply's share |
| `clockgen_ua`, `ctrl_ua`, `core_vdd_ua`, `srlatch_ua` | each block's share of VDD in the copy |
| `copy_total_ua` | the copy's total, to compare with `current_ua` |

### TRIM step

`benches/trimstep.sp` shows which code a FLAG belongs to when TRIM changes. VMON is held at 1.20 V
with HYST_EN 0, as in the trim search. Code 0 (trip about 1.09 V) reads FLAG 0 and code 63 (about
1.31 V) reads FLAG 1. The inputs change at rising edges through the fixture's 100 Ohm drivers.

| rising edge | code |
|---|---|
| 0 to 3 | 0 |
| 4 and 5 | 63 |
| 6 and 7 | 0 |

FLAG is read 10 ns before edges 4, 5, 6 and 7, where a tester samples it (`flag_edge4_v` to
`flag_edge7_v`). `follows` is 1 when FLAG before edge 5 is code 63's (1) and FLAG before edge 7 is
code 0's (0), and FLAG before edges 4 and 6 is still the previous code's.

### Power-up

`benches/powerup.sp` runs the project's own row `powerup`, FLAG from a cold start. VDD rises from
0 to the run's supply in 10 us at code 32 and HYST_EN 1, and two copies of the monitor watch two
sensor rails in the same transient.

| copy | VMON | FLAG must read |
|---|---|---|
| XLO | 1.0 V, below the trip point | 1 |
| XHI | 1.45 V, above the release point | 0 |

FLAG must be right at CLK's second rising edge after VDD settles and stay right to the end of the
run, four cycles later. The transient starts with every node at 0 V (`uic`) and takes no operating
point, because an operating point of a latch is a guess and a failed one leaves it metastable. Each
latch must find its state as the supply comes up.

The sources behave as the chip gives them during its power-up:

- VDD is one PWL ramp from 0 to the run's supply in 10 us, into each copy through its own 1 Ohm of
  grid and bond wire. VSS and VREFN each reach ground through 1 Ohm, as in the fixture.
- VMON comes from the sensor rail's own regulator, which is up before the logic supply. It rises
  to its level in the first 1 us and is then held, through 1 kOhm. The sampler therefore meets a
  VMON above its own supply for most of the ramp (1.45 V against VDD up to 9 us), and FLAG's answer
  can be read as soon as the monitor works. A VMON that rose with VDD would hide a late start
  behind the rail's own ramp.
- VREF comes from the chip's 0.6 V reference, which is powered from the same supply. It rises from 0
  to 0.6 V over the same 10 us, through 1 kOhm. Because the trip point scales with VREF (about 2 x
  VREF), VMON = 1.0 V lies below it only once VREF passes about 0.5 V (8.3 us). The right FLAG for
  XLO exists only in the last cycles of the ramp, and the row sees decisions made on a supply and a
  reference that are still moving.
- CLK is a pulse source with 1 ns edges (1 MHz, 50 %) through 100 Ohm into two inverters of kit
  devices, sized as a standard cell's inv_1 and inv_2 and powered from each copy's ramping VDD, so
  that CLK's high level follows the supply as a logic gate's does. The pulse source runs from
  t = 0, and the inverters pass it as the supply allows. The first two rising edges after VDD
  settles are at 10.25 and 11.25 us.
- TRIM = 32 and HYST_EN = 1 are static logic outputs on the ramping supply, 100 Ohm to the copy's
  VDD (TRIM5 and HYST_EN) or VSS (TRIM4 to TRIM0).
- FLAG drives 20 fF to the copy's VSS, one standard-cell input.

The post script `moire.powerup` reads `powerup.txt`. VDD counts as settled once it is within 0.01 %
of the run's supply, and r1 and r2 are a copy's first two rising edges of CLK after that. FLAG is
right when it lies within 10 % of its copy's supply of the rail that it must read. A copy passes
when FLAG is right at r2 and at all instants from r2 to the end of the run.

| figure | meaning |
|---|---|
| `flag_right` | 1 when both copies pass, else 0 |
| `flag_wrong_until_us_vmon1p0`, `flag_wrong_until_us_vmon1p45` | the last instant at which that copy's FLAG was wrong, in us after VDD settled (negative before it settled, and the run's start when FLAG was never wrong) |
| `r2_after_settle_us` | r2 of the first copy, in us after VDD settled, the bound of the two figures above |

The script fails on a missing, short or garbled file, a supply that does not reach the run's VDD,
fewer than two clock edges after it, or a run that ends less than three periods after r2.

## The real-number model

`model/monitor.sv` models the macro for logic benches and for records too long for the
transistors, such as the trip point at all 64 codes at each corner. It reads as the array's charge
equation. While CLK is low the model tracks, with X = Y = VREF, C_S's bottom plates at VMON and
every other plate at VREFN. At CLK's rising edge it takes the sample vs = VMON. Through
redistribution C_S's plates go to VREFN, and C_R's, each enabled trim bit's and C_H's (when
HYS = FLAG AND HYST_EN) go to VREF. With each weight w_i = C_i / C_tot, where C_tot includes the
parasitic capacitance at X, the model forms

```
X - Y = -W_S vs + (W_R + sum_k TRIM[k] W_B[k] + HYS W_H) VREF + pedestal
pedestal = PED_0 + PED_V vs
```

At CLK's falling edge FLAG becomes 1 when X - Y exceeds the comparator's threshold as it acts in
place, VOS_0 + VOS_C code, which includes the kickback (design-review P2). FLAG changes T_FLAG
after the falling edge and holds until the next decision.

TRIM and HYST_EN act as the transistors take them. Their values at the decision count if they
settled T_SETUP before CLK's falling edge, and a change inside that time gives an unknown FLAG.
The weights, the pedestal and the threshold come from the model bench's block simulations of the
drawn core's extraction at the run's corner (`moire/model.py`). The model's defaults are the
array's ideal ratios with no pedestal, no threshold and no parasitic capacitance at X.

## The model bench

The model bench (`moire/model.py`) makes one run at the run's corner, in one ngspice session with
two circuits.

1. The core in place (`benches/core_fixture.spice`), with its phases and bottom-plate lines from
   kit copies of clockgen's and ctrl's output stages at the monitor's edges for this corner, VREF
   through the bench's 1 kOhm, and OUTP and OUTN loaded as in the monitor. Each cycle reads X - Y
   5 ns before CMPCLK rises and the comparator's decision just before CMPCLK falls. Each weight is
   a charge step on X between two cycles at code 0, HYS 0: C_S's from a VMON step, C_R's from a
   VREF step, each trim bit's from its own code and C_H's from HYS = 1. The comparator's
   threshold in place is bisected at two codes other than 0, 32 and 63, because the trip offset is
   dynamic and no block alone shows it (design-review P2). The pedestal is X - Y less the charge
   equation, fitted as a line in VMON.
2. The whole monitor (`benches/fixture.spice`), where T is found at codes 0, 32 and 63 as the trip
   benches find it.

The model (`model/monitor.sv`) then finds T at all 64 codes in Icarus with these parameters. The
bench prints trip_agreement_mv (the largest difference from the transistors at codes 0, 32 and
63), each bit's step, the worst step error trim_dnl_lsb and the parameters. It writes
`model_params.svh` and `transfer.csv` (the model's T at every code, which `make transfer`
gathers) into the run's folder.

The model bench finds the model's trip point T at each code in Icarus with `model/trip_tb.sv`, as
the transistor benches find it. HYST_EN is 0 and each step is one decision. The bench sets VMON and
TRIM 300 ns after a rising edge, so that the next rising edge samples them, and reads FLAG 200 ns
before the rising edge after that. For each code it first checks that FLAG reads 1 at 0.9 V and 0 at
1.5 V, then bisects between them in 30 halvings (0.6 nV). It prints one line `trip CODE VOLTS` a
code. The parameters come from `model_params.svh` in the run's folder (`` `define MODEL_PARAMS``),
which the model bench writes from its block simulations.

## The trim search's bench

The logic bench runs the tester's trim search (`rtl/trim_search.sv`) around the real-number model
in Icarus, with a self-checking bench (`tb/trim_search_tb.sv`) and a reset test
(`tb/trim_search_reset_tb.sv`). You run it with

    python3 -m moire.logic bench

which compiles with `iverilog -g2012` and runs `vvp -n`, both found on PATH, in `$SIGNOFF_DIR`
(`build/logic` when it is unset). The folder then holds `iverilog.log`, `logic_bench.vvp` and the
bench's output `logic_bench.log`. The command prints `parts = N`, `checks = N` and, last,
`failures = N`, which is the figure of the row `logic_bench`. It exits non-zero with a message and
no figure when a tool is missing, iverilog fails, vvp exits non-zero (the bench's `$fatal` when
it does not finish), or the output lacks a well-formed figure line or its `FAIL` lines do not
number its failures.

The model's parameters are the bench top's defaults, which are those of `model/monitor.sv` (the
array's ideal ratios). `iverilog -P trim_search_tb.NAME=VALUE` overrides one, and
`moire.logic.run_bench(folder, params)` passes such overrides, although the command passes none.

### Parts

Each part is one `monitor` instance, a `trim_search` and a behavioural tester. The part's comparator
offset VOS_0 places its untrimmed trip point. It solves the model's equation for X - Y = VOS_0 +
VOS_C code at VMON = TRIP and code PLACE_CODE. The bench has 80 parts.

| parts | trip point |
|---|---|
| 64 spread parts, one for each code i | a fraction of an LSB below 1.200 V at code i, so that the search ends at code i |
| 16 edge parts | past both ends of the trim range, on 1.200 or 1.192 V, or within 0.1 mV of either |

Each part runs two searches. The second starts with VMON at 1.192 V and the last code on TRIM.

The tester forces VMON at the level that LEVEL_REQ and LEVEL_LOW ask for (LEVEL_LOW 0 for
1.200 V, 1 for 1.192 V). At the rising edge where it sees LEVEL_REQ it starts VMON towards the
level, halving the distance at each edge. At the LATENCY-th edge, counting that one, it puts VMON on
the level and raises LEVEL_READY for one cycle. The search therefore sees LEVEL_READY LATENCY + 1
edges after the one that raised LEVEL_REQ. LATENCY is 1 to 4 cycles. VMON moves 1 ns after an edge,
never at one. A reset puts VMON back at its rest value of 1.45 V.

### Expected answers

The expected answers come from the definition of the search (design-review P4), not from the
RTL. Two reference instances of the model with the part's parameters, HYST_EN 0 and VMON held at
1.200 V and at 1.192 V, are read at each code from 0 to 63. Each code is set at a rising edge and
its FLAG read at the next one.

```
expected code   = the largest code whose FLAG reads 0 at 1.200 V, or 0 if none
expected reject = not (FLAG at that code reads 0 at 1.200 V and 1 at 1.192 V)
```

### Checks

Each check is counted, and a failed one prints `FAIL part ...`.

| when | check |
|---|---|
| at the edge that takes START | BUSY is 1 and DONE is 0 |
| within 40 cycles of it | DONE rises |
| at DONE | CODE and REJECT equal the expected ones, the idle outputs are BUSY 0, HYST_EN 1 and LEVEL_REQ 0, and the edge checks below followed the search from its first trial to DONE |
| 1 ps after every clock edge from the first rising edge | no output is unknown, and HYST_EN is 0 while BUSY is 1 |
| whenever CODE changes | it is a rising edge, and the decision at the falling edge has the code set at the rising edge before it |
| at the rising edge after the one that set a trial | the code held at the falling edge between is the code judged, its sample was taken at the level asked, the bit on trial is kept when FLAG reads 0 and dropped otherwise, and the bits above it stay |
| at the two checks of the final code | the check at 1.200 V is read at the edge that asks for 1.192 V and the check at 1.192 V at the edge that raises DONE, and REJECT follows their FLAGs |

At the end the bench prints the figures over itself and the reset test. A bench that does not
finish stops with `$fatal` after 5 ms of simulated time, exits non-zero and prints no figure.

### Reset test

Two parts share one reset, which is asserted from time 0.

| part | trip point | tester latency |
|---|---|---|
| a | half an LSB below 1.200 V at code 42, with bits kept and dropped | 1 |
| b | 0.1 mV below 1.192 V at code 63, a reject | 4, the longest search |

While the reset is held from time 0, the outputs are checked for their idle values (code 0, HYST_EN
1, and BUSY, DONE, REJECT and LEVEL_REQ 0) 1 ps after every edge. Then a search is begun and aborted
at 12 points, from 0 to 24 rising edges after the edge that took START, the last points after DONE.
The reset is asserted 300 ns after that edge. The idle values are checked 1 ps later and at the two
rising edges while the reset is held, and the reset is released 200 ns after the second. A new
search then runs to its end and is checked against the reference. The parts' checks run throughout.

## The trim search's flow

`python3 -m moire.flow` (signoff's bench `logic_flow`) takes `rtl/trim_search.sv` through the kit's
stock OpenROAD-flow-scripts in `$FLOW_HOME` on the sky130hd platform, with `flow/config.mk` and
`flow/constraint.sdc`. It works in `$SIGNOFF_DIR/orfs` (`build/flow/orfs` when `SIGNOFF_DIR` is
unset), which it empties first so that nothing of an earlier run is read. The flow runs on one core,
because signoff counts this bench as one of its parallel runs. The figures are read from the flow's
metrics.

| figure | meaning |
|---|---|
| `violations` | routing DRC errors after detailed route, antenna nets, and the final report's max slew, max capacitance and max fanout violations |
| `setup_slack_ns` | worst setup slack after routing with parasitics extracted, the worse of the slow and fast corners, with the SDC's 5 % derate |
| `hold_slack_ns` | worst hold slack, in the same way |

A missing tool, a failed step, or a missing or non-numeric metric exits non-zero. The flow's log
is `make.log` in the work folder.

`flow/config.mk` holds only the design's settings, because `moire.flow` sets `WORK_HOME` outside
the sources and `NUM_CORES`. The timing corners are those that sign-off uses for a sky130hd block
by default, slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C), around the macro's 1.62 to
1.98 V and -20 to 85 C.

`flow/constraint.sdc` gives times in ns and capacitances in pF, the units of the sky130hd Liberty.
The chip's logic drives each input through a buf_2, as the tester's registers and the clock's last
buffer do. Each output drives one standard-cell input and its wire, taken as FLAG's own port load of
20 fF.

| ports | constraint |
|---|---|
| `clk` | 1000 ns period (1 MHz, 50 %), rising edges used |
| every cell and net | derate 0.95 early and 1.05 late |
| `start`, `level_ready`, `rst_n` | from the tester's registers on the same clock, settled within 100 ns of the rising edge |
| `flag` | from the falling edge, at most 120 ns (20 ns plus the decision time, about 620 ns after the rising edge), read at the next rising edge |
| `code[*]`, `hyst_en` | settled 50 ns before the falling edge after the rising edge that set them (within 450 ns), held through that falling edge's decision until FLAG is valid 120 ns after it |
| `level_req`, `level_low`, `busy`, `done`, `reject` | to the tester's registers at the next rising edge, with 100 ns of the tester's logic before them |
