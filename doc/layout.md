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
