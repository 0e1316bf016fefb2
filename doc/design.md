# moire-trip: circuit plan, ports and timing

This is the project's reading of the architecture ("moire-trip: architecture and budgets") as it is
built in `cells/`. Every block is one hand-written SPICE subcircuit on sky130A 1.8 V devices
(`sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8`) and `sky130_fd_pr__cap_mim_m3_1`.

## Conventions in the cells

- MOSFETs are written `XMn d g s b sky130_fd_pr__nfet_01v8 w=.. l=.. as=.. ad=.. ps=.. pd=..`,
  sizes in um (the kit's models set `scale=1u`), junctions from the drawn diffusion: for one
  finger of width W, `as = ad = 0.29*W`, `ps = pd = 2*(W + 0.29)`. Each device carries the reason
  for its size in a `;` comment beside it.
- Capacitors are the kit's `sky130_fd_pr__cap_mim_m3_1` (first pin: top plate, capm; second:
  bottom plate, met3). The unit is 1 x 1 um (2.645 fF at nominal), each unit its own instance.
- Estimated wire loads are plain capacitors named `CW...`, to VSS, with the estimate beside them.
  They are the only elements that are not kit devices. The core (bootstrap, array, StrongARM) is
  drawn (`layout/core.py`) and has none: every simulation of the monitor uses its extraction.
  clockgen, ctrl, srlatch and the wires between the leaves (`cells/monitor.spice`) keep theirs.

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

- **PH1** (track, high = on): MS tracks VMON onto C_S's bottom plates (VBOT); it is the
  bootstrap's CLKS.
- **PH1E**: the top-plate switches S_X and S_Y (X, Y to VREF). It falls at least 2 ns before PH1
  (bottom-plate sampling: X is isolated before MS opens) and rises no later than PH1.
- **PH2** (redistribute): VBOT to VREFN. PH1 and PH2 never overlap (gaps >= 2 ns at ff_hot, and
  PH2 rises only after the bootstrap has pulled VGATE down).
- **PHR** (inside ctrl, the reference phase): PH2 with its rise delayed (GRR rises 3.9, 5.5 and
  8.8 ns after PH2 at ff_hot, tt and ss_cold: benches/core_fixture.spice's edge table, measured on the
  monitor with the extracted core) and its fall not. C_S's plates fall to VREFN at PH2's rise while
  the reference plates are still held on VREFN; only at PHR do they move to VREF, so X steps
  down on a stiff return and never dips below VSS whatever VREF's source (review B1).
- **PHN** (inside ctrl): a NOR latch set while PH1 is high and reset when PHR rises: the plates
  of C_R and of the enabled trim bits are held on VREFN from the track phase, without a break,
  until PHR. After PH2 they float where they are until PH1.
- **GRR / GNR** (from ctrl): C_R's bottom plates to VREF (GRR = PHR) or to VREFN (GNR = PHN),
  break-before-make.
- **GRk / GNk** (from ctrl): the bottom plate of trim bit k to VREF (GRk = PHR AND TRIMk) or to
  VREFN (GNk = PHN OR NOT TRIMk). A bit that is off stays at VREFN in both phases. GRH / GNH do the
  same for C_H with HYS = FLAG AND HYST_EN.
- **Y's plates**: C_Y's 336 units of BYR sit on VREF and its 207 units of BYN on VREFN at all
  times, each group through an always-on copy of X's switch scaled to its units, so that X and Y
  meet the same bottom-plate impedance during the decision (review B1).
- **CMPCLK** (high = compare) = NOR(CLK, PH1): the StrongARM decides at CLK's falling edge and is
  reset when the next track phase starts, well before the next sample.
- **OUTP / OUTN**: the StrongARM's outputs; both rest low. OUTP rises when INP (X) > INN (Y), that
  is, when VMON is below the active trip point; OUTN rises otherwise.
- **DONE** (inside clockgen) = OUTP OR OUTN, each output taken through an inverter whose threshold
  is about 0.55 VDD, so that DONE rises only once the StrongARM has decided (both outputs first
  rise together near balance). A NOR latch E, set by DONE and cleared while CLK is high, ends PH2
  after the decision and starts the track phase.
- **FLAG**: the outputs through the same high-threshold inverters into a NAND SR latch: set by
  OUTP, reset by OUTN, holding while both rest low (design-review finding DR1's second fix:
  equal-loaded inverters on both outputs).

## One clock cycle (CLK 1 MHz, 50 % duty)

| when | event |
|---|---|
| CLK rises (t = 0) | E clears; PH1E falls (sample taken on X), PH1 falls, VGATE falls, then PH2 rises (VBOT to VREFN), then PHR (C_R and the enabled bits to VREF) |
| 0 to 500 ns | redistribution settles for about 500 ns |
| CLK falls (t = 500 ns) | CMPCLK rises; the StrongARM decides; FLAG is set or reset |
| decision + a few ns | DONE sets E; PH2 falls; PH1E and PH1 rise; CMPCLK falls (comparator reset) |
| to t = 1000 ns | track phase, about 470 ns |

## Trim and FLAG timing at the ports

TRIM[5:0] and HYST_EN act through ctrl's gates on the bottom plates, which are re-driven in
every PH2. A change of TRIM or HYST_EN that is settled 50 ns before a CLK falling edge is used by
the decision at that edge, whatever the point in PH2 at which it arrived (charge is conserved on X:
only the final bottom-plate voltages count). FLAG carries that decision within 20 ns plus the
decision time after the falling edge, so it is valid at the next CLK rising edge. A tester that
changes TRIM at rising edge n therefore reads the new code's FLAG at rising edge n+1, and never
the previous code's.

## Departures from the plan's device table

- **Bootstrap, M3, M4A and M4C on VBOT.** The architecture's table puts CB's bottom switch M3 and
  M4's gate switches M4A/M4C on VMON. Built that way, MS's gate oxide saw VGATE - VBOT = 2.34 V at
  ff_hot at every start of track (VBOT starts from VREFN, 0 V, while VGATE rose to VMON + VDD),
  against the 1.98 V of design-review finding DR5. Referred to VBOT, CB holds VGATE at VBOT + VDD
  while VBOT charges, and the turn-off runs in order (CB's bottom first, then M5 through G5 =
  NOR(CLKS, CB_BOT)). The cell keeps the classic charge pump, the local inverter, the cascoded
  pull-down M5/M5A and CB on its own MIM (doc/blocks/bootstrap.md; doc/failures.md).

## The real-number model

`model/monitor.sv` models the macro for logic benches and for records too long for the
transistors, such as the trip point at all 64 codes at each corner. It reads as the array's charge
equation. While CLK is low the model tracks, with X = Y = VREF, C_S's bottom plates at VMON and
every other plate at VREFN. At CLK's rising edge it takes the sample vs = VMON. Through
redistribution C_S's plates go to VREFN, and C_R's, each enabled trim bit's and C_H's (when
HYS = FLAG AND HYST_EN) go to VREF. With each weight w_i = C_i / C_tot, where C_tot includes the
parasitic at X, the model forms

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
array's ideal ratios with no pedestal, no threshold and no parasitic at X.
