# moire-trip layout

The sampling core (bootstrap, array and StrongARM latch) is drawn from layers by klayout.db scripts
in `layout/`, with no PCell, generator library or router. Each drawing reads the sizes and nets of
its devices from the schematic in `cells/`, which is the one source of both views. A drawing also
checks the nets that it wires against the schematic and stops when they differ. A changed schematic
therefore fails at once instead of drawing something else. `layout/core.py` places the three pieces
and wires them into the cell `core`. You draw it with

    $PYTHON_EXE layout/core.py --out build/layout/core.gds

All coordinates and sizes are in um. The layouts use a database unit of 0.001 um and the kit's
5 nm grid.

## The array

`layout/array.py` draws the cell `array`. The unit counts are those of `tools/gen_array.py` (C_S,
C_R, the trim bits, C_H, C_YR and C_YN). The nets of each group and the switches (names, nets, w and
l) are read from `cells/array.spice`, which that script writes. The groups are found by the instance
names that the script gives them (`XCS*`, `XCR*`, `XCT<k>_*`, `XCH*`, `XCYR*` and `XCYN*`). After
you change the counts, run `python3 tools/gen_array.py` first, because the drawing refuses a
`cells/array.spice` whose units disagree with them. A change of the counts moves the placement. With
trim bit 4 at 8 units, for example, the positions left over become shorted dummies on the ring of
the trim bits.

You can draw the array alone with `python3 layout/array.py`, which writes
`build/layout-array/array.gds` (and a picture with `--png FILE`).

### Floor plan

The array lies right of its switches and buses (x grows to the right, y upwards):

```
met3   gate  VSS   switches  VREFN  bottom-plate   met2 shield (VREFN) under array and trunks
lines  pins  rail  (NMOS)    strip  buses (met2)   +-------------------------------------+
(PH1E, VDD)        S_X  --------------------------------- X trunk (met4) --------------+ |
  |     |     |    ...                           | ring of dummy units (plates VREFN) | |
  |     |     |    ...      <- met3 links ->     | 34 rows x 32 columns of 1 x 1 um   | |
  |     |     |    ...      <- met1 tracks ----  | units, X and Y columns alternating | |
  |     |     |    S_Y  --------------------------------- Y trunk (met4) --------------+ |
```

### Grid and placement

The grid has 34 rows by 32 columns of units at a pitch of 2.5 um in x and 2.8 um in y, inside a
ring of dummy units at the same pitch. Columns alternate X, Y, X, Y from the left edge to the
middle and mirror from there, so that the columns of X and of Y both have the centre of the array
as their centroid. Each unit has its own met3 bottom plate, 1.2 um from the next, with a tab below
the capm that carries the unit's one via2 (or via3). Two via3s join its capm to the column's met4
line.

Every group is point-symmetric about the centre of the array. A unit at row r and column c has its
twin at row R-1-r and column C-1-c in the same group, and the centroid of each group is therefore
the centre. A group with an odd count (trim bit 0 with one unit, and C_Y's 207 units on VREFN) puts
one unit beside the centre and a dummy at its twin.

The trim bits and C_H lie on a ring whose radius is the rms radius of all X positions, so that
they see the mean quadratic gradient of C_S and C_R. Each bit is spread evenly in angle, largest
first. C_S and C_R fill the rest of X's positions, interleaved in the ratio of their counts by
error diffusion, and C_Y's two groups fill Y's positions in the same way.

### Top plates

Each column's met4 line runs over the capm of its units. X's lines leave the array upwards, jogging
into the gap beside a ring dummy, to the X trunk above the ring. Y's lines leave downwards to the Y
trunk below it. X and Y are mirror images of each other. Each crosses only its units' plates, the
ring's gap and the shield, and no clock line crosses either.

A met4 line on VREFN stands between every two columns, between X's and Y's lines, so that they
couple to VREFN and not to each other. It is tied to a ring dummy's pad at its free end. The
trunks end on the drains of S_X at the top and S_Y at the bottom, which are mirror images too.

### Bottom plates and the shield

Rows pair up (0 and 1, 2 and 3, and so on). Each pair has a band of met1 tracks, 0.14 um wide and
0.34 um apart, centred between its two via2 rows. A band holds at most seven tracks: C_R, C_Y's
two groups, and at most four trim bits or C_H, which the placement respects. A met2 strip of the
shield on VREFN covers the band and reaches 0.2 um past its outer tracks. Each unit reaches its
group's track with a via2, a met2 island in a hole of the shield, and a via1. The islands of the
lower row go up on one line of the column, and those of the upper row go down on the other.

C_S's tracks (VBOT) lie alone in the gaps between the bands, where the shield is open. One track
serves the upper row of one pair and the lower row of the next. It lies 1.55 um above the lower
via2 row and over 1.5 um from the nearest band. The first and last rows reach their tracks across
their band, which saves two tracks of five units each. VBOT's bus is the one nearest the array,
so that its tracks cross no other bus. Only VBOT loses its shield. It is driven, and what it
couples to X adds to C_S, which the trim takes up. Each inner unit's tab is only as wide as its
via2 needs, at the edge of the plate and away from the column's met4 line.

The following wiring capacitances were measured by `make wiring` on the extraction of commit
603ce5d, with the guards between X's and Y's lines at met4's minimum width.

| net | wiring | before |
|---|---|---|
| VBOT | 296 fF | 712 fF, with a shield over its tracks |
| X, Y | 337 fF each | 358 fF each |

The ring's dummies sit on the shield itself through their via2. Slots between the columns,
bridged in the middle of each band, keep every part of the shield under 3 um wide, so that no
wide-metal rule applies. Magic's met2.3a halo rule would flag the holes of a wide perforated
plate. Two holes on one line of a column that come within 0.3 um of each other are joined, so
that no sliver of shield is left between them. The two lines of a column stay apart, and the
shield between them joins the two sides of the column.

The tracks end on vertical met2 buses in a window of the shield, left of the array. Met3 links
carry the switches' sources and drains across to the buses. The shield reaches the switches as a
met2 strip left of the buses, and it also lies under both trunks.

### Switches

The NMOS switches stand in one column between the trunks. S_X is at the top with its drain on the
X trunk, S_Y is its mirror image at the bottom with its drain on the Y trunk, and the others are
spaced evenly between them in the schematic's order. Each switch has its own p+ tap 0.4 um left of
its diffusion, and a met1 VSS rail runs over the taps. Its gate goes on met2 to a pin on the
left. A gate net shared by several switches (PH1E) is joined by a met3 line of its own further
left. Sources and drains are raised to met3 at the stack column.

### Dummies

The ring's units have both plates on VREFN, the bottom plate by a via2 to the shield and the top
plate by a via3 from the tab to the unit's own met4 pad. Positions of the grid that the counts
leave over hold units with both plates on their column's top net (a via3 from the tab to the
line). LVS drops both kinds as shorted devices.

The planted layout fault `missing_via3` is a one-line patch of the via3 line in `unit()`, which
leaves one C_S unit without the via3s of its top plate. LVS must then fail.

## The StrongARM latch

`layout/strongarm.py` draws the cell `strongarm` from `cells/strongarm.spice`. The floor plan is
written for the latch's topology. x = 0 is the mirror axis of the two halves, and the left half is
XM1's side (DA and OUTN).

```
VDD  n-tap rail                                            (met1, top edge)
     INP strap (met1 over the poly bar's li1) -> met3 to the left edge
     input pair: one diffusion, 18 fingers of w/8 x l: TAIL dummy, then units of two
     fingers A B B A A B B A (A = XM1, B = XM2; each unit S D S, the sources shared),
     TAIL dummy. Over the diffusion four met2 lines: TAIL, DA, DB, TAIL.
     INN strap (met1) -> met3 to the right edge
VDD  n-tap rail (met1), joined to the top one by n-tap strips at both sides
     row C (p): XM3 | XMAP XMT XMBP | XM4
     channel: met2 lines DA|DB, RGA, OUTN, OUTP, RG, TG, CLK; met1 drops with via1
     row F (n): XMR1 XMR3 XM5 XMAN | XMBN XM6 XMR4 XMR2
VSS  p-tap rail (met1, bottom edge), joined to p-tap strips at both sides
```

The input pair is one common-centroid row. The dummies have gate, source and drain on TAIL, and
netgen drops them. Each region's met1 strip takes a via to the met2 line of its net. DA leaves to
the left and DB to the right by equal lengths of met2. INN's poly bar spans INP's fingers too, so
that both inputs carry equal poly. XMT's drain goes up to the TAIL lines on met3 at x = 0.

RG has two full-width lines, RGA and RG, one on each side of the OUTN and OUTP pair, so that the
two outputs see the same neighbours. With a single RG line OUTP had 1.7 fF to RG and OUTN 0.5 fF.

| port | layer | place |
|---|---|---|
| VDD | met1 | top rail |
| VSS | met1 | bottom rail |
| INP | met3 | left edge |
| INN | met3 | right edge |
| CLK | met2 | bottom edge |
| OUTN | met2 | its line, left half |
| OUTP | met2 | its line, right half |

The wiring capacitance of each net was summed from `signoff extract` (Magic, capacitance only) of
this drawing alone.

| nets | wiring |
|---|---|
| DA, DB | 12.76 fF, 12.83 fF |
| OUTP, OUTN | 7.30 fF, 7.30 fF |
| INP, INN | 10.34 fF, 10.38 fF |

## Reading the schematic

`layout/netlist.py` reads the devices of one `.subckt` of a hand-written SPICE file, so that a
drawing takes its sizes and wiring from the schematic.

```python
from layout.netlist import read_subckt
sub = read_subckt("cells/bootstrap.spice", "bootstrap")
sub.ports        # ['VDD', 'VSS', 'VMON', 'CLKS', 'VBOT', 'VGATE']
d = sub["XM1"]   # Device(name, nets, model, params)
d.d, d.g, d.s, d.b, d.w, d.l
```

The reader takes `*` comment lines, `;` and `$` inline comments and `+` continuations. Devices
are the X lines (kit subcircuits) and the C and R lines. The C and R lines are ideal elements such
as the estimated wire loads, and they are kept with the model None, so that a drawing can skip
them. Values take the SPICE suffixes (f, p, n, u, m, k, meg), and sizes are in um because the
kit's models set `scale=1u`.

## MIM capacitors and vias

`layout/mim.py` draws MIM capacitors and via stacks of the upper metals. Every function draws into
a klayout.db cell and returns boxes as (x1, y1, x2, y2) tuples.

| function | draws | returns |
|---|---|---|
| `box(cell, layer, x1, y1, x2, y2)` | one rectangle on a drawing layer of `layout/tech.py` | the box |
| `via(cell, level, x, y)` | one cut of via 1 (met1 to met2) up to via 4 (met4 to met5), with pads of the metals below and above that meet the enclosures and minimum areas | `{"cut", "lower", "upper"}` |
| `stack(cell, x, y, low, high)` | the vias from met`low` up to met`high`, stacked at (x, y) | the pad of each metal |
| `mim(cell, x, y, w, l, via3=True)` | a `sky130_fd_pr__cap_mim_m3_1` of w x l um of capm at its lower-left corner, with its met3 bottom plate, the via3 array and met4 over it | `{"capm", "met3", "met4"}`, met4 None with `via3=False` |

With `via3=False` the caller draws the top contact. In LVS the first pin of a MIM is its capm (top
plate) and the second its met3 (bottom plate).

The drawings follow these rules of the kit's KLayout deck and of Magic's tech file, which signoff
runs.

| rule | value |
|---|---|
| capm width (capm.1) | at least 1.0 um |
| capm spacing (capm.2a) | 0.84 um |
| met3 enclosure of capm (capm.3) | 0.14 um |
| separate bottom plates (capm.2b) | 1.2 um apart |
| capm to met3 of another plate (Magic capm.11) | 1.34 um |
| capm enclosure of via3 (capm.4) | 0.14 um |
| via3 off capm, to capm (capm.5) | 0.14 um |
| via2 to capm (Magic capm.8) | 0.14 um |

## Drawing the core

`layout/core.py` places the array, the bootstrap and the StrongARM and wires them into the cell
`core`, 137.5 x 111.0 um, with its own tracks, supplies, taps and port labels. Every shape is a box
on a layer, and no router is used.

    $PYTHON_EXE layout/core.py [--out build/layout/core.gds] [--png doc/core-layout.png] \
        [--bootstrap cells/bootstrap.spice]

`make layout` writes `build/layout/core.gds`, and `make layout-png` also writes the picture
`doc/core-layout.png`. From Python you call

```python
from layout.core import draw_core
cell = draw_core(layout)      # a klayout.db.Layout with dbu 0.001; returns the cell `core`
```

The wiring is read from `cells/core.spice`. Each piece's ports map to the core's nets through its X
line there, and the drawing stops when the schematic joins them differently from the tracks that it
draws. `--bootstrap` draws the bootstrap from another copy of its schematic, which is how the
planted fault `wells_to_vdd` reaches the drawing.

### Floor plan

Coordinates are the array's own, in um, with x to the right and y up.

```
      VDD rail (met1, outer) ------------------------------------------------------------+
      |   VSS rail (met1 over a p-tap, inner) -------------------------------------+    |
    V | pins (met2)    |                                   X trunk (met4) ===+     |    |
    D | PH2 GRR GNR    |                                                     |     V    V
    D |  +---------+   |                                                     X     S    D
      |  | CB      |   |        array (102.9 x 103.8)                        |     S    D
    s |  |         |VDD|        C_S, C_R, trim, C_H on X                     +-+   |    |
    p |  | boot-   |met3        C_Y on Y                                   +-----------+  CMPCLK
    i |  | strap   |   |        met2 shield on VREFN                       | strongarm |  OUTN
    n |  | (R90)   |  VBOT (met4) ----> VBOT bus                           | (M135)    |  OUTP
    e |  +-VMON-VBOT-CLKS                                                  +-----------+  VSS
      | PH1E VREF (met4) ----> VREF bus                                      +-+   |
      | pins (met2)    |                                                     Y     |
      | GR2 ... GNH    |                                   Y trunk (met4) ===+     |
      |   VSS rail (met1 over a p-tap, inner) -------------------------------------+
      VDD rail (met1, outer) -------------------------+   VREFN leaves the shield at the bottom
```

### X and Y

The StrongARM sits beside the ends of X's and Y's trunks, centred between them and mirrored about
the 135-degree axis, so that INP faces X's trunk (top) and INN faces Y's (bottom). X runs on met4
from its trunk's end to a common column, down to 1 um above the StrongARM and across to INP. Y
takes the same path mirrored about the StrongARM's centre line and jogs the other way to INN. Both
routes have three segments of the same lengths and the same via stack at the port, and a met2
shield on VREFN, joined to the array's shield, lies under every segment. No other net crosses
either route. OUTN and OUTP leave the StrongARM's lines on met3 for the right edge, each crossing
the other's met2 line once, and CMPCLK continues its met2 port to the right edge.

### The bootstrap's place

The bootstrap is rotated by 90 degrees and stands left of the array's gate pins, with its ports at
its lower end. VBOT rises to met4 on its track and runs about 21 um straight to the array's VBOT bus
in the shield window, between two met3 links, where via3 and via2 take it down. VMON leaves on met2
and PH1 (the bootstrap's CLKS) on met3, both to the left edge from the bootstrap's lower end, and
PH1E's track runs below VMON's. The bootstrap's VSS side faces the array's VSS rail, which two met1
jumpers reach, and its VDD side faces the VDD spine at the left edge.

The constants at the top of the script place it.

| constant | value (um) | what it sets |
|---|---|---|
| `BOOT_RIGHT` | -5.0 | the rotated bootstrap's right edge, 1.0 um left of the array's VDD line |
| `BOOT_Y0` | 46.2 | its origin's height, with the ports at 44.9 and VBOT's track under `VBOT_Y` |
| `VBOT_Y` | 51.5 | VBOT's met4 track, between the array's met3 links at x = 6.6 |
| `VMON_Y`, `PH1E_Y` | 44.3, 42.0 | the met2 tracks of VMON and PH1E to the left edge, below the bootstrap |

The drawing checks that the bootstrap's tracks end at least 0.3 um below the array's VDD jumper
(they end 0.65 um below it) and that no gate pin crosses at a height where the bootstrap has both
met2 and met3. With the 5 V devices the bootstrap grew from 37.2 to 41.5 um, and it moved 4.8 um
lower to stay clear of that jumper.

### Gate pins, PH1E and VREF

The array's gate pins continue on met2 to the left edge. Those at the height of the bootstrap's
channel cross it on met3, through a via2 left of the array's PH1E line, and those beside its CB
pass under the CB on met2. PH1E drops from its met3 line to met2 and leaves to the left edge. VREF
reaches its bus on met4 and through via3 and via2.

### Supplies

X's and Y's trunks run beside the same rails at the same distance, an inner VSS rail (met1 over a
p-tap) and an outer VDD rail. With VDD beside X's trunk only, X saw 0.7 fF more of VDD than Y. The
VSS rails meet at a VSS line right of the StrongARM, which joins its p-tap rail at both corners.
The array's VSS rail runs down to the bottom one, and the bootstrap reaches the array's by two met1
jumpers. The VDD rails meet at a spine down the left edge, which takes the bootstrap's VDD rail and,
by met2 under the CB, the array's VDD line, which holds the gates of C_Y's always-on switches. A
VDD line at the right edge feeds the StrongARM's n-tap ring over its top edge on met2. VREFN is the
array's shield, taken out at the bottom edge on met2. Nothing else taps it, so it stays a net of
its own.

### Ports

The ports of `.subckt core` are labelled, with label and pin purposes, on the metal of their track
at the cell's edge. X, Y, VBOT and VGATE carry plain labels on top-cell metal, so that a bench can
probe them in the extraction by the same names as on the schematic.

### The bootstrap

`layout/bootstrap.py` draws the cell `bootstrap`.

```python
from layout.bootstrap import draw_bootstrap
cell = draw_bootstrap(layout)          # the cell `bootstrap`
```

Every device, its size and the net of every terminal come from `cells/bootstrap.spice`. The drawing
places the devices in a fixed order and wires each terminal to the channel track of its net. It
stops when the schematic holds a device that it does not place, when a device other than XMS is not
a 5 V device, or when XMS is not an `nfet_01v8` with its body on its source. The bulk of XM1 and
XM4 is read from the schematic too. Their n-well's tap is joined by one met1 jumper either to the
VDD rail above it or to the CB_TOP strap below it, so that the fault that ties the wells to VDD in
`cells/bootstrap.spice` changes both views.

```
VDD      n-tap rail (met1) in the VDD well; its met1 runs on over the CB_TOP well
row P    flipped pfets, sources up: XMIP XMGP1 XMHP XM4B in the VDD well, each over its row-N
         partner (XMIN XMGN1 XMHN XM4C); past the end of row N the well tap, XM1 and XM4 in
         their own n-well (XM1's source on the VDD rail, XM4's source back down at its right)
channel  one met2 track a net, CB_TOP at the top to VMON at the bottom, VDD between CLKSB and
         CLKS; met1 drops and via1
row N    nfets, sources down: VSS sources onto the p-tap rail, the others (VBOT, N5) back up on
         met1 at the device's left; past its end XMS in its island
VSS      p-tap rail (met1)
CB       cap_mim_m3_1 right of the rows: capm (met4 over via3) on CB_TOP, met3 on CB_BOT, each
         reached from its track's right end
```

Each row-N device is placed past the longer of itself and its row-P partner. XMGP1 (l = 1) is
longer than XMGN1 (l = 0.5), and spaced by XMGN1 alone its diffusion ran into that of XMHP.

| port | layer | place |
|---|---|---|
| VDD | met1 | top rail |
| VSS | met1 | bottom rail |
| VMON, VBOT, CLKS | met2 | their tracks at the left edge |
| VGATE | met2 | labelled on its track |

#### 5 V devices

Every device but XMS lies under one hvi marker, which makes it a g5v0d10v5 device in DRC and LVS.
`layout/devices.py` draws the same shapes for both kinds, so the bootstrap keeps the 5 V rules
itself.

| rule | value |
|---|---|
| n-well around 5 V p-diffusion and n-taps | 0.33 um |
| between 5 V n-wells of different nets (the VDD well and the M1/M4 well on CB_TOP) | 2.0 um |
| hvi to a 1.8 V n-well (the ring of MS) | 0.7 um |
| hvi around 5 V diffusion and taps (diff/tap.22) | 0.185 um, checked by the drawing |
| deep n-well to any other n-well | 4.5 um, checked by the drawing |

Every 5 V device of the cell has l = 0.5 um or more, the kit's least length for g5v0d10v5.

#### The island of MS

XMS sits past the end of row N in a p-well cut off from the substrate. A deep n-well lies under an
n-well ring on VDD, and the ring's hole of 2.1 x 2.2 um is the p-well. The ring's n-well reaches
1.03 um inside the deep n-well's edge and 0.4 um beyond it. XMS sits 0.34 um from the ring, with
its p-tap on VBOT to its right, 0.13 um from the ring, and the ring's n-tap on its right side goes
up to the VDD track. hvi covers everything but the island.

The island is placed so that the gate drop of XMS lands on XM4's drain drop (VGATE), which comes
down over it. Placed under the M1/M4 well's drops, the gate drop met XM4's G4 drop. The extraction
puts the body of MS on vbot, which LVS matches, and adds about 0.9 fF from VBOT to VDD for the
p-well over the deep n-well. Magic extracts that junction as a capacitance only, with no diode.

#### CLKS kept off CLKSB

The gates of XMIN, XMIP, XMGN1 and XMGP1 are on CLKS, the core's PH1. Straight gate drops ran the
channel's height 0.18 to 0.4 um beside the drain drops of CLKSB and G5, and with the two tracks side
by side the extraction coupled 1.94 fF of PH1 into CLKSB, which overshot VDD by 0.13 V at ff_hot.
Each of these gates therefore reaches CLKS by a met1 jog from its pad to a drop 0.385 to 0.4 um
left of its diffusion, in the 0.7 um gap after the inverter or left of the row. The VDD track runs
between CLKSB's and CLKS's, and a VDD drop from each row stands midway between CLKSB's drops and the
jogged drops. With the jogs alone CLKSB still saw 1.1 fF of CLKS. With the shields 0.29 fF is left,
and PH1 to G5 fell from 0.79 to 0.51 fF.

### Device primitives

`layout/devices.py` draws MOSFETs, taps, contacts, vias, wires and port labels from layers, with no
PCell. Every function draws into a klayout.db cell and returns the metal boxes (`klayout.db.DBox`,
in the cell's coordinates) that you route to. All lengths are in um and are snapped to the 5 nm
grid. The drawings of the array, the bootstrap, the StrongARM and the core import this API, so keep
it stable.

| call | draws | returns |
|---|---|---|
| `mos(cell, kind, x, y, w, l, nf=1, mx=False, my=False, nwell=True)` | a MOSFET of nf fingers, each w wide, "n" or "p" | a `Mos` |
| `row(cell, kind, x, y, w, l, gates, sd, contacts, mx=False, my=False, nwell=True)` | a row of fingers with a net for each gate and each diffusion region | a `Row` |
| `tap(cell, "ptap" or "ntap", x1, y1, x2, y2, nwell=True)` | a contacted tap over the box | its met1 box |
| `cuts(cell, layer, box)` | as many cuts of mcon, via, via2, via3 or licon1 as fit in box, with both layers' enclosures inside it | the number of cuts |
| `stack(cell, x, y, lo, hi, nx=1, ny=1)` | cuts and landing pads from metal lo up to metal hi ("li1" to "met4"), centred on (x, y), each pad legal alone | `{layer: DBox}` |
| `rect(cell, layer, x1, y1, x2, y2)` | one box on a drawing layer | the box |
| `wire(cell, layer, pts, w)` | a Manhattan path of width w | its boxes |
| `nwell(cell, x1, y1, x2, y2)`, `implant(cell, "n" or "p", x1, y1, x2, y2)` | an n-well (grown to 0.84 um), nsdm or psdm | the box |
| `label(cell, layer, box, text)` | a port label and pin on a metal | |

`cuts` needs a box at least 0.29 um (mcon), 0.32 um (via), 0.37 um (via2) or 0.38 um (via3) on a
side.

#### MOSFETs

`mos` draws the same shapes for a 1.8 V and a 5 V device. A 5 V device takes its kind from the hvi
marker that you draw over it, and its n-well from you with the 5 V enclosure, so call it with
`nwell=False`. The n-well that `mos` draws has the 1.8 V enclosure of 0.18 um. w is the width of
one finger, so the device is nf x w wide and the schematic's w is nf x w.

(x, y) is the lower-left corner of the diffusion before mirroring, and mx mirrors about the
vertical line through x, my about the horizontal line through y. Unmirrored, the fingers are
vertical poly over a horizontal diffusion. The sources (regions 0, 2, 4 and so on) run down on met1
to the source strap under the device, the drains (1, 3 and so on) up on met1 to the drain strap
above it, and a poly bar above the diffusion ties the gates on li1 to a met1 pad above the leftmost
source.

| field of `Mos` | what it holds |
|---|---|
| `S`, `D`, `G` | met1 boxes of the source strap (below), the drain strap (above) and the gate pad |
| `bbox` | every shape drawn, implant and n-well included |
| `diff` | the diffusion |
| `sd` | the met1 strip over each diffusion region, left to right before mx |

The geometry, unmirrored, with (x, y) the diffusion's lower-left corner:

| shape | place |
|---|---|
| diffusion | nf x (l + 0.29) + 0.29 long |
| strip of region i | centred at x + i x (l + 0.29) + 0.145 |
| source strap | y - 0.53 to y - 0.23 |
| drain strap | y + w + 0.23 to y + w + 0.53 |
| gate pad | x + 0.03 to x + 0.26 by y + w + 0.23 to y + w + 0.60 |
| poly | from y - 0.13 to y + w + 0.485 |

A mirror maps these about x or y. A pfet gets its own n-well unless `nwell=False`, and then you
draw one over a group with `nwell()`. The device draws nsdm or psdm 0.125 um around its diffusion,
so devices of one type placed closer than 0.63 um (diffusion to diffusion) need one implant box over
both (`implant()`). Otherwise the two implants leave a gap under the 0.38 um rule.

`row` is the general finger row under `mos`, used for interdigitated pairs with dummies. `gates` is
the gate net of each finger from left to right, `sd` the net of each of the len(gates) + 1
diffusion regions, and `contacts` maps each gate net to the side ("top" or "bottom") where a poly
bar on li1 ties its fingers. A net left out is not contacted. Neighbouring fingers of one net that
are contacted on one side form a cluster with one bar. Dummies at the ends of a row of another
net's fingers get their own bars, which needs l of at least 0.27 um for 0.21 um of poly between
bars, and a side whose fingers are not all contacted puts its bars 0.21 um past their endcaps.
A `Row` holds `sd` (the met1 strip of each region, over the diffusion only), `gate[net]` (the li1
line of each cluster of that net, left to right before mx), `local(...)` to draw more in the row's
own frame, `bbox` and `diff`.

#### Taps

`tap` draws a contacted tap over the box: licon, li1, mcon and met1 along its long side. A ptap is
p+ in the substrate (psdm), and an ntap is n+ (nsdm) in an n-well drawn 0.18 um around it unless
`nwell=False`. Keep a ptap 0.13 um from any n-well and 0.27 um from any diffusion, and their
implants then meet without overlap.

#### LVS

These results come from `signoff extract` on a test cell holding an inverter, a two-finger pfet
between dummy fingers and a source = drain nfet. Fingers of one device merge, and their widths add.
A dummy finger whose gate, source and drain are one net is dropped. A device with source = drain but
a gate of its own, such as the bootstrap's XM5D, is kept and matched as drawn.

#### Rules kept by the primitives

These values come from Magic's sky130A full deck and the kit's KLayout deck.

| rule | value (um) |
|---|---|
| diffusion past a gate | 0.25 |
| poly endcap | 0.13 |
| diffusion licon to the gate | 0.055 |
| diffusion enclosure of licon, in x and y | 0.06 |
| poly licon to diffusion | 0.235, inside npc by 0.1 |
| li1 width and spacing, li1 around licon | 0.17 / 0.17, 0.08 |
| mcon spacing, met1 around mcon | 0.19, 0.03 (0.06 on two sides) |
| met1 and met2 around via1 | 0.055 (0.085) |
| met1 area, li1 area | 0.083, 0.0561 um2 |
| implant width and spacing | 0.38 |
| n-well width | 0.84 |
| n-well around p+ diffusion and n+ taps, n-well to n+ diffusion | 0.18, 0.34 |

### Layers

`layout/tech.py` holds the sky130A layer numbers as the kit's KLayout layer properties give them
(`libs.tech/klayout/tech/sky130A.lyp`). It lists the drawing layers and the label and pin purposes
of the metals that carry port labels. hvi (75/20) and dnwell (64/18) serve the bootstrap's 5 V
devices and the island of MS. No design rule is kept there, because the rules are the kit's
(Magic's and the KLayout deck), which signoff runs.

### The picture

`doc/core-layout.png` is written by `make layout-png` and names itself as generated by
`layout/core.py --png` in its caption. It shows the metals, capm, the wells and the diffusion, with
no cuts, and a 20 um scale bar. Boxes outline the array, the bootstrap and the StrongARM, and arrows
name them, CB and the isolated p-well of MS. The picture in `doc/` shows the core drawn from the
tree of 60ceeca. The commit that added the names changed only comments and the picture code in
`layout/`, and a KLayout XOR of its GDS against that of 60ceeca shows no difference.

### Judging the core alone

`signoff/core.toml` (kind analog) judges the drawn core alone: Magic and KLayout DRC, netgen LVS,
the extraction, and the row boot_drive from `benches/core_boot.sp` at tt, ss_cold and ff_hot on the
extraction of `build/layout/core.gds`.

    signoff sim signoff/core.toml core_boot --corner ss_cold --out build/NAME

`--schematic` runs `cells/core.spice`, which holds no wiring since the core is drawn, and reads 95
to 130 mV more drive than the extraction.

| view | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| extraction (V) | 1.634 | 1.475 | 1.779 | build/try/cb |
| schematic (V) | 1.742 | 1.569 | 1.906 | build/try/cbs |

Both runs are `signoff sim signoff/core.toml core_boot --corner tt,ss_cold,ff_hot` on the tree of
60ceeca, the second with `--schematic`. The configuration uses the monitor's tolerances (reltol =
1e-4, Gear, trtol = 3) with bypass, because the fixture's edge tables were measured with them. The
monitor itself runs without bypass, which held its latch balanced through a decision; boot_drive
reads no decision.
Its two planted faults patch what both the schematic and the drawing are made from, and
`make layout` remakes the core in the copy. With `wells_to_vdd` (M1 and M4 with their n-well on
VDD) boot_drive must fail, and with `missing_via3` LVS must fail.

#### The fixture

`benches/core_fixture.spice` puts the drawn core in place as the monitor drives and loads it.
`benches/core_boot.sp` and the model bench's core decks (`moire/model.py`) include it, and each deck
adds `VVMON` from node `vmon_s` to ground, which reaches VMON through the fixture's 1 kOhm.

| parameter | meaning |
|---|---|
| `vdd` | the supply |
| `tclk`, `tclk0` | the clock period and the time of CLK's first rising edge |
| `trim_code` | 0 to 63, the static inputs of the trim bits' pairs |
| `hys` | 0 or 1, the static input of C_H's pair |
| `t_late` | ns by which every edge after the decision moves later, 0 by default |

Nothing ideal stands between the core and what drives it. Each phase line and bottom-plate line is
driven by kit copies of the stage that drives it in the monitor, clockgen's output inverters and
ctrl's NOR and AOI pairs. Their inputs come from sources through 100 Ohm with the edges that those
inputs have in the monitor. Each line carries the gates that load it in the monitor, as kit devices,
and the wire estimates of `cells/monitor.spice`. OUTP and OUTN drive copies of srlatch's and
clockgen's input inverters and the gates behind them. A trim bit that is off holds its GR low and
its GN high through its own pair. VDD and VSS reach the core through 1 Ohm each, VREF through 1 kOhm
and VREFN through 1 Ohm. A bench probes the core's labelled nets `v(xdut.vgate)`, `v(xdut.x)`,
`v(xdut.y)` and `v(xdut.vbot)`, one name on the schematic and on the extraction.

The sources are placed so that the edges at the core's pins fall where the whole monitor puts them
at the run's corner. Each parameter holds one value for each corner and is keyed on the corner's
supply, so any other supply takes the nearest corner's edges.

- `t_*` is the 50 % crossing at the core's pin in ns after CLK's 50 % rise, in the monitor.
- `r_*` is the source's edge from 0 to 100 %, the 10-90 % time of the driver's input in the monitor
  over 0.8, so that each driver switches as fast as in the monitor. With 1 ns source edges the pins'
  edges came out two to three times slower than the monitor's (0.27 against 0.10 ns for PH1E's fall
  at tt), and drive_min_v read 4.4 mV low at ss_cold on the extraction.
- `d_*` is the fixture's delay from a source's 50 % point to the same edge's 50 % point at the pin,
  measured on the fixture with the core's extraction through `signoff sim` at each corner. Each
  source leads its target by it.

So placed, each clockgen line's edges land within 2 ps of the monitor's, GR* and GN* within 20 ps,
and every 10-90 % time within 0.03 ns. The monitor's edges follow, in ns after CLK's 50 % rise, each
with its 10-90 % time.

| line | edge | tt | ss_cold | ff_hot | note |
|---|---|---|---|---|---|
| PH1E | fall | 0.392 (0.13) | 0.666 (0.15) | 0.247 (0.12) | the sample |
| PH1 | fall | 5.178 (0.17) | 8.279 (0.19) | 3.706 (0.15) | |
| PH2 | rise | 12.404 (0.17) | 20.107 (0.22) | 8.954 (0.15) | |
| GNR | fall | 17.538 (0.18) | 28.284 (0.23) | 12.648 (0.15) | GN5 17.559 / 28.322 / 12.663 |
| GRR | rise | 17.876 (0.60) | 28.870 (0.95) | 12.873 (0.44) | GR5 18.072 / 29.234 / 13.000 |
| CMPCLK | rise | 500.332 (0.18) | 500.584 (0.25) | 500.232 (0.14) | |
| PH2 | fall | 506.140 (0.08) | 519.187 (0.09) | 503.697 (0.07) | |
| GRR | fall | 506.550 (0.13) | 519.808 (0.17) | 504.005 (0.11) | GR5 506.555 / 519.815 / 504.009 |
| PH1E | rise | 511.053 (0.41) | 527.086 (0.59) | 507.233 (0.34) | |
| PH1 | rise | 511.329 (0.34) | 527.532 (0.47) | 507.441 (0.28) | the track phase starts |
| CMPCLK | fall | 511.506 (0.11) | 527.837 (0.14) | 507.557 (0.09) | |
| GNR | rise | 511.836 (0.74) | 528.374 (1.17) | 507.784 (0.54) | GN5 511.805 / 528.317 / 507.765 |

The GR and GN rows are checks. The fixture places ctrl's PHRN and PHNB themselves, and its copied
pairs make GR* and GN* and their break-before-make order as ctrl does.

| ctrl line | edge | tt | ss_cold | ff_hot | edge | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| PHRN | fall | 17.302 | 27.893 | 12.482 | rise | 506.441 | 519.641 | 503.924 |
| PHNB | rise | 17.387 | 28.045 | 12.541 | fall | 511.448 | 527.706 | 507.533 |

The 10-90 % times of the drivers' inputs, which `r_*` takes, are these (ns).

| input | edge (line's edge) | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| N1B | rise (PH1E fall) | 0.056 | 0.075 | 0.048 |
| N1B | fall (PH1E rise) | 0.077 | 0.097 | 0.063 |
| P1B | rise (PH1 fall) | 0.268 | 0.369 | 0.209 |
| P1B | fall (PH1 rise) | 0.131 | 0.161 | 0.121 |
| P2B | fall (PH2 rise) | 0.091 | 0.115 | 0.073 |
| P2B | rise (PH2 fall) | 0.061 | 0.083 | 0.052 |
| CKB | fall (CMPCLK rise) | 0.064 | 0.074 | 0.054 |
| CKB | rise (CMPCLK fall) | 0.070 | 0.098 | 0.056 |
| PHRN | fall (GRR, GR5 rise) | 0.150 | 0.188 | 0.131 |
| PHRN | rise (GRR, GR5 fall) | 0.161 | 0.224 | 0.136 |
| PHNB | rise (GNR, GN5 fall) | 0.257 | 0.364 | 0.212 |
| PHNB | fall (GNR, GN5 rise) | 0.139 | 0.164 | 0.131 |

The edges are those of the cycles at VMON 1.5 V, code 32 and HYST_EN 0. At VMON 0, 0.5 and 1.0 V the
decision, and with it every edge from PH2's fall on, comes up to 1.3 ns later at tt, 14 to 17 ns
later at ss_cold and -0.2 to +0.4 ns later at ff_hot. The fixture keeps the 1.5 V timing at every
level. Moved to the 1.0 V timing at ss_cold, drive_min_v changed by less than 0.1 mV.

The edges were read off cycles 13 and 14 (their mean) of the monitor with the drawn core's
extraction and the schematics of clockgen, ctrl and srlatch, in `benches/fixture.spice` with
boot.sp's VMON staircase, through `signoff sim` at each corner of `signoff/core.limits.toml` (caps
high at ss_cold, low at ff_hot). The cells were those of 66ffcc8 with the 1.8 V bootstrap of that
time (VGATE a port, XMGN1 at l = 0.5, XMHP at w = 0.84). The tables were not measured again with the
5 V bootstrap, whose CLKS input is a different load on PH1. On the tree of 2c5ed35 the core alone
and the monitor agree on the drive within 1 mV at ss_cold (core_boot 1.469 V, boot 1.468 V).

In the monitor the edges after the decision wait for DONE, and a decision near the comparator's
threshold takes longer. Fixed sources cannot follow it, so a bench that decides near the threshold
(the model bench) sets `t_late` to the longest decision that it allows. X, Y and the decision are
made before those edges.
