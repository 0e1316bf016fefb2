"""Charge-redistribution array layout"""

import argparse
import math
import re
import pathlib
import sys
from collections import Counter

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
for path in (ROOT, ROOT / "tools"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import gen_array                                   # noqa: E402  (tools/gen_array.py)
from layout import devices as dv                   # noqa: E402
from layout import mim as mm                       # noqa: E402
from layout.netlist import read_subckt             # noqa: E402
from layout.tech import LABEL, PIN                 # noqa: E402

SCHEMATIC = ROOT / "cells" / "array.spice"
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"

# Grid
ROWS, COLS = 34, 32          # active positions, 544 for each of X and Y (543 needed)
PX, PY = 2.5, 2.8            # unit pitch: plates 1.28 x 1.595 um, 1.22 and 1.205 um apart (capm.2b: 1.2)
TAB = 0.455                  # plate below the capm: holds the via cut 0.14 from capm, 0.09 inside
VIA_Y = -0.265               # centre of the tab's via2 / via3, from the capm's lower edge
LINE = (0.3, 0.7)            # the column's met4 line over the capm (x from the capm's left edge)
TOP_VIA3 = (0.3, 0.7)        # y centres of the unit's two via3s on its capm
GUARD_W = 0.3                # met4 lines on VREFN between X's and Y's columns (m4.1's minimum)
TRACK_W, TRACK_PITCH = 0.14, 0.34   # met1; a via1 lands on a 0.26 x 0.32 pad of its track
PAD_W, PAD_L = 0.26, 0.32
BAND = 7                     # tracks a band holds, 0.34 um apart, centred between two via2 rows
BAND_MARGIN = 0.2            # a band's shield beyond its outer tracks
HOLE = 0.2                   # shield to island (met2 spacing 0.14; the slotted shield has no wide metal)
HOLE_VBOT = 0.5              # shield to a C_S island, on the side away from the column's other line
SLIT = 0.3                   # the shield's slots between columns: no part of it is 3 um wide
BUS_W, BUS_PITCH = 0.5, 0.8
BUS_W_VBOT = 0.37            # VBOT's bus: the width of a via2 pad, for less wiring
TRUNK_W = 1.0

# Groups by instance name prefix, with tools/gen_array.py's counts
COUNTS = {"S": gen_array.C_S, "R": gen_array.C_R, **{f"T{k}_": n for k, n in enumerate(gen_array.TRIM)},
          "H": gen_array.C_H, "YR": gen_array.C_YR, "YN": gen_array.C_YN}
BULK = {"X": ("S", "R"), "Y": ("YR", "YN")}   # interleaved over the grid; X's other groups on the ring
BAND_FIXED = ("R", "YR", "YN")                 # the first tracks of every band; ring groups after them
SPARE = {"X": "XD", "Y": "YD"}   # left-over positions: units shorted onto their column's top net
SAMPLE = "S"                     # C_S: its bottom plates (VBOT) swing from VMON every cycle
VIA_X = (0.03, 0.97)             # via2 in the tab, from the capm's left edge: lower and upper row of a pair
TABS = ((-0.14, 0.2), (0.8, 1.14))   # the tab under each of them (the full width for dummies)
RING_CLEAR = 0.3                 # the shield round a dummy's via2, in the ring's column
VBOT_AT = 1.55                   # VBOT's track above the via2 row below it


class Groups(dict):
    """{group: (top net, bottom net, count)} of the schematic's MIM units."""

    def top(self, g):
        return self[g][0]

    def bottom(self, g):
        return self[g][1]

    def count(self, g):
        return self[g][2]


# Schematic

def schematic():
    """The array's subcircuit and its MIM groups, checked against tools/gen_array.py's counts."""
    sub = read_subckt(str(SCHEMATIC), "array")
    found = {}
    for d in sub.devices:
        if d.model != MIM_MODEL:
            continue
        if (d.params.get("w"), d.params.get("l")) != (1.0, 1.0):
            raise SystemExit(f"{d.name}: the drawing has 1 x 1 um units only")
        g = re.fullmatch(r"XC(.+?)\d+", d.name.upper())[1]
        nets = (d.nets[0], d.nets[1])
        if found.setdefault(g, [nets, 0])[0] != nets:
            raise SystemExit(f"{d.name}: the units of group {g} do not share their nets")
        found[g][1] += 1
    groups = Groups({g: (*nets, n) for g, (nets, n) in found.items()})
    if {g: groups.count(g) for g in groups} != COUNTS:
        raise SystemExit(f"{SCHEMATIC} holds other units than tools/gen_array.py's counts: "
                         "run `python3 tools/gen_array.py` first")
    if {groups.top(g) for g in groups} != {"X", "Y"}:
        raise SystemExit("the units' top plates are not X and Y")
    return sub, groups


# Placement

def column_top(c):
    """X or Y: alternating from each edge, mirrored about the middle."""
    k = c if c < COLS // 2 else COLS - 1 - c
    return "X" if k % 2 == 0 else "Y"


def twin(p):
    return (ROWS - 1 - p[0], COLS - 1 - p[1])


def _polar(p):
    dx, dy = (p[1] - (COLS - 1) / 2) * PX, (p[0] - (ROWS - 1) / 2) * PY
    return math.hypot(dx, dy), math.atan2(dy, dx) % (2 * math.pi)


def _spread(positions, counts, grid):
    """Fill half of the twin positions with the groups of `counts` by error diffusion; each twin
    gets the same group."""
    total = sum(counts.values())
    assert total <= len(positions)
    done = Counter()
    for i, p in enumerate(positions[:total]):
        # the group furthest behind its share of the first i + 1 positions
        g = max(counts, key=lambda g: (counts[g] * (i + 1) / total - done[g], counts[g]))
        done[g] += 1
        grid[p] = grid[twin(p)] = g
    return positions[total:]


def plan(groups):
    """{(row, column): group} for the ROWS x COLS grid (the schematic's groups, or XD / YD spares)."""
    assert COLS % 4 == 0 and ROWS % 2 == 0, "X and Y columns must mirror onto their own kind"
    grid = {}
    for top in ("X", "Y"):
        half = [(r, c) for r in range(ROWS // 2) for c in range(COLS) if column_top(c) == top]
        counts = {g: groups.count(g) for g in groups if groups.top(g) == top}
        if sum(counts.values()) > 2 * len(half):
            raise SystemExit(f"{sum(counts.values())} units on {top} do not fit {2 * len(half)} positions")
        free = sorted(half, key=lambda p: _polar(p)[0])
        odd = [g for g in counts if counts[g] % 2]
        if len(odd) > 1:
            raise SystemExit(f"groups {odd} have odd counts: one odd group fits beside the centre")
        pairs = {g: n // 2 for g, n in counts.items()}
        if odd:                                           # beside the centre; its twin a dummy
            p = free.pop(0)
            grid[p], grid[twin(p)] = odd[0], SPARE[top]
        free.sort()
        bulk = {g: n for g, n in pairs.items() if g in BULK[top]}
        ring = {g: n for g, n in pairs.items() if g not in bulk}
        spare = len(free) - sum(pairs.values())
        if spare:
            ring[SPARE[top]] = spare
        free = _ring(free, ring, grid)
        _spread(free, bulk, grid)
    return grid


def _ring(free, pairs, grid):
    """Place the trim bits, C_H and the spare positions on the ring, evenly in angle and largest
    first; returns the positions left in raster order."""
    every = [(r, c) for r in range(ROWS) for c in range(COLS) if column_top(c) == "X"]
    rms = math.sqrt(sum(_polar(p)[0] ** 2 for p in every) / len(every))
    slots = sorted(free, key=lambda p: (abs(_polar(p)[0] - rms), p))[:2 * sum(pairs.values()) + 8]
    in_pair = {}
    for g in sorted(pairs, key=lambda g: (g in SPARE.values(), -pairs[g], g)):
        for k in range(pairs[g]):
            want = math.pi + (k + 0.5) * math.pi / pairs[g]     # the lower half; twins the upper
            ok = [p for p in slots if g in SPARE.values() or len(in_pair.get(p[0] // 2, set()) | {g}) <= BAND - len(BAND_FIXED)]
            if not ok:
                raise SystemExit(f"no ring position left for {g} within {BAND} tracks a band")
            # nearest in angle; among near ones (within 0.1 rad) the one nearest the radius
            best = min(abs((_polar(p)[1] - want + math.pi) % (2 * math.pi) - math.pi) for p in ok)
            near = [p for p in ok if abs((_polar(p)[1] - want + math.pi) % (2 * math.pi) - math.pi) <= best + 0.1]
            p = min(near, key=lambda p: (abs(_polar(p)[0] - rms), p))
            slots.remove(p)
            grid[p] = grid[twin(p)] = g
            if g not in SPARE.values():
                in_pair.setdefault(p[0] // 2, set()).add(g)
    return [p for p in free if p not in grid]


def track_dy(grid, row, g):
    """A unit's track height in um from its via2, negative below. The first and last rows reach
    their VBOT tracks across their band, which saves two tracks of five units each."""
    lower = row % 2 == 0
    if g == SAMPLE:
        if row == 0:
            return PY + VBOT_AT
        if row == ROWS - 1:
            return VBOT_AT - 2 * PY
        return VBOT_AT - PY if lower else VBOT_AT
    offset = band(grid, row // 2)[g]
    return offset if lower else offset - PY


def band(grid, pair):
    """{group: track height above the pair's lower via2 row} for every group but C_S, centred
    in the gap."""
    rows = [r for r in (2 * pair, 2 * pair + 1) if r < ROWS]
    there = {grid[(r, c)] for r in rows for c in range(COLS)} - set(SPARE.values()) - {SAMPLE}
    order = [g for g in BAND_FIXED if g in there] + sorted(there - set(BAND_FIXED))
    if len(order) > BAND:
        raise SystemExit(f"rows {rows} need {len(order)} tracks; a band holds {BAND}")
    return {g: mm.snap(PY / 2 + (k - (len(order) - 1) / 2) * TRACK_PITCH) for k, g in enumerate(order)}


# Drawing helpers

def label(cell, layer, box, text):
    """A port's text on the metal's label and pin purposes over a drawn box (x1, y1, x2, y2)."""
    ly = cell.layout()
    b = db.DBox(*box)
    cell.shapes(ly.layer(*PIN[layer])).insert(b)
    for purpose in (LABEL, PIN):
        cell.shapes(ly.layer(*purpose[layer])).insert(db.DText(text, db.DTrans(b.center().x, b.center().y)))


def unit(cell, x, y, name, tab=(-mm.CAPM_MET3, 1.0 + mm.CAPM_MET3)):
    """One 1 x 1 um unit at its capm's lower-left corner, with its tab and top-plate via3s. Its bottom
    contact is drawn by the caller."""
    mm.mim(cell, x, y, 1.0, 1.0, via3=False)
    mm.box(cell, "met3", x + tab[0], y - TAB, x + tab[1], y)
    for cy in TOP_VIA3: mm.square(cell, "via3", x + 0.5, y + cy, 0.2)     # the top plate's via3s


def region(*boxes):
    r = db.Region()
    for b in boxes:
        r.insert(db.Box(*(round(v * 1000) for v in b)))
    return r


# The cell

def draw_array(layout):
    """Draws the cell `array` into layout (dbu 0.001) and returns it."""
    sub, groups = schematic()
    grid = plan(groups)
    cell = layout.create_cell("array")
    switches = {d.name[2:]: d for d in sub.mos()}         # "XMSX" -> "SX"
    strip_net = "VREFN"                                   # the shield's net: dummies, sources
    sources = sorted({d.s for d in switches.values()} - {strip_net})
    bottoms = [groups.bottom(g) for g in sorted(groups, key=lambda g: (groups.top(g) == "X", -groups.count(g), g))]
    # C_S's bus (VBOT) last, nearest the array: its tracks cross no other bus
    vbot = groups.bottom(SAMPLE)
    bus_nets = sources + [n for n in bottoms if n not in sources and n != vbot] + [vbot]

    # columns from the left
    # Gate pins, VSS rail, switches, stacks, VREFN strip, window with buses, array
    x_dev = 0.0
    x_stack = x_dev + 1.2
    x_strip = (x_stack + 0.55, x_stack + 1.55)
    xw1 = x_strip[1]
    bus_x = {n: xw1 + 0.4 + BUS_W / 2 + i * BUS_PITCH for i, n in enumerate(bus_nets)}
    xw2 = xw1 + 0.8 + len(bus_nets) * BUS_PITCH - (BUS_PITCH - BUS_W)
    XA = xw2 + 1.6                                        # capm of the ring's left column
    YA = 0.0                                              # capm of the ring's lowest row
    cap_x = lambda gc: XA + gc * PX                       # noqa: E731  grid column (0: ring)
    cap_y = lambda gr: YA + gr * PY                       # noqa: E731  grid row (0: ring)
    top_capm = cap_y(ROWS + 1) + 1.0
    xt = (top_capm + 0.9, top_capm + 0.9 + TRUNK_W)       # X trunk: 0.9 above the ring's capm
    yt = (YA - 0.9 - TRUNK_W, YA - 0.9)                   # Y trunk: 0.9 below the ring's capm

    # draw the units
    holes, reach, counter = [], [], Counter()
    track_ends = {}                                       # (group, height) -> rightmost via1
    for gr in range(ROWS + 2):
        for gc in range(COLS + 2):
            x, y = cap_x(gc), cap_y(gr)
            ring = gr in (0, ROWS + 1) or gc in (0, COLS + 1)
            g = "D" if ring else grid[(gr - 1, gc - 1)]
            counter[g] += 1
            vx, vy = x + 0.5, y + VIA_Y
            inner = not ring and g not in SPARE.values()
            unit(cell, x, y, f"{g}{counter[g] - 1}", *([TABS[(gr - 1) % 2]] if inner else []))
            if ring:                                      # both plates on the shield's net
                mm.square(cell, "via2", vx, vy, 0.2)
                mm.square(cell, "via3", vx, vy, 0.2)
                mm.box(cell, "met4", x + LINE[0], vy - 0.165, x + LINE[1], y + TOP_VIA3[1] + 0.165)
            elif g in SPARE.values():                     # both plates on the column's top net
                mm.square(cell, "via3", vx, vy, 0.2)
            else:                                         # via2, island in the shield, via1 to its track
                vx = x + VIA_X[(gr - 1) % 2]
                ty = vy + track_dy(grid, gr - 1, g)
                mm.square(cell, "via2", vx, vy, 0.2)
                mm.square(cell, "via", vx, ty, 0.15)
                mm.box(cell, "met1", vx - PAD_L / 2, ty - PAD_W / 2, vx + PAD_L / 2, ty + PAD_W / 2)
                island = (vx - 0.14, min(ty - 0.16, vy - 0.185), vx + 0.14, max(ty + 0.16, vy + 0.185))
                mm.box(cell, "met2", *island)
                lower = (gr - 1) % 2 == 0
                if g == SAMPLE:                           # a wider hole, away from the other line
                    grow = (HOLE_VBOT if lower else HOLE, HOLE_VBOT, HOLE if lower else HOLE_VBOT, HOLE_VBOT)
                else:
                    grow = (HOLE,) * 4
                    reach.append((vy, island))
                holes.append((vx, (island[0] - grow[0], island[1] - grow[1], island[2] + grow[2], island[3] + grow[3])))
                key = (g, mm.snap(ty))
                track_ends[key] = max(track_ends.get(key, -math.inf), vx)

    # draw the column lines and trunks
    for gc in range(1, COLS + 1):
        x = cap_x(gc)
        jog_x = x + PX - 0.75                              # the gap to the right, between ring units
        lo, hi = cap_y(1) - TAB + 0.025, cap_y(ROWS) + TOP_VIA3[1] + 0.165
        if column_top(gc - 1) == "X":
            jy = cap_y(ROWS) + 1.6
            mm.box(cell, "met4", x + LINE[0], lo, x + LINE[1], jy + 0.2)
            mm.box(cell, "met4", x + LINE[0], jy - 0.2, jog_x + 0.2, jy + 0.2)
            mm.box(cell, "met4", jog_x - 0.2, jy - 0.2, jog_x + 0.2, xt[1])
        else:
            jy = cap_y(1) - 1.015
            mm.box(cell, "met4", x + LINE[0], jy - 0.2, x + LINE[1], hi)
            mm.box(cell, "met4", x + LINE[0], jy - 0.2, jog_x + 0.2, jy + 0.2)
            mm.box(cell, "met4", jog_x - 0.2, yt[0], jog_x + 0.2, jy + 0.2)
    # guard the columns
    # A met4 line on VREFN stands in every gap between columns, so that X's and Y's lines couple
    # to it and not to each other. Each leaves at the end that no jog blocks and joins the pad of
    # the ring unit on its left there.
    for gc in range(0, COLS + 1):
        x = cap_x(gc) + PX - 0.75
        top_free = gc == 0 or column_top(gc - 1) != "X"
        bottom_free = gc == 0 or column_top(gc - 1) != "Y"
        lo = cap_y(0) if bottom_free else cap_y(1) - 1.015 + 0.2 + 0.3
        hi = cap_y(ROWS + 1) + 0.4 if top_free else cap_y(ROWS) + 1.6 - 0.2 - 0.3
        mm.box(cell, "met4", x - GUARD_W / 2, lo, x + GUARD_W / 2, hi)
        for free, gr in ((bottom_free, 0), (top_free, ROWS + 1)):
            if free:
                mm.box(cell, "met4", cap_x(gc) + LINE[0], cap_y(gr), x + GUARD_W / 2, cap_y(gr) + 0.4)
    last_jog = cap_x(COLS) + PX - 0.75 + 0.2
    xtrunk = mm.box(cell, "met4", x_stack - 0.25, xt[0], last_jog, xt[1])
    ytrunk = mm.box(cell, "met4", x_stack - 0.25, yt[0], last_jog, yt[1])
    label(cell, "met4", (xtrunk[2] - 2.0, xt[0], xtrunk[2], xt[1]), "X")
    label(cell, "met4", (ytrunk[2] - 2.0, yt[0], ytrunk[2], yt[1]), "Y")

    # place the switches between the trunks
    links = _draw_switches(cell, switches, x_dev, x_stack, xt, yt)

    # run the met1 tracks to the buses
    span = {n: [math.inf, -math.inf] for n in bus_nets}
    for (g, ty), x_end in sorted(track_ends.items()):
        net = groups.bottom(g)
        mm.box(cell, "met1", bus_x[net] - PAD_L / 2, ty - TRACK_W / 2, x_end, ty + TRACK_W / 2)
        mm.square(cell, "via", bus_x[net], ty, 0.15)    # on the bus; its met1 pad as at the units
        mm.box(cell, "met1", bus_x[net] - PAD_L / 2, ty - PAD_W / 2, bus_x[net] + PAD_L / 2, ty + PAD_W / 2)
        span[net] = [min(span[net][0], ty), max(span[net][1], ty)]
    # link the switches to the buses
    strip_x = (x_strip[0] + x_strip[1]) / 2
    for net, y, x_from in links:
        x_to = strip_x if net == strip_net else bus_x[net]
        mm.box(cell, "met3", x_from - 0.25, y - 0.2, x_to + 0.25, y + 0.2)
        mm.via(cell, 2, x_to, y)
        if net != strip_net:
            span[net] = [min(span[net][0], y), max(span[net][1], y)]
    buses = {}
    for net in bus_nets:
        lo, hi = span[net]
        half = (BUS_W_VBOT if net == vbot else BUS_W) / 2
        buses[net] = mm.box(cell, "met2", bus_x[net] - half, lo - 0.3, bus_x[net] + half, hi + 0.3)
        if net in sub.ports:
            b = buses[net]
            label(cell, "met2", (b[0], (b[1] + b[3]) / 2 - 0.5, b[2], (b[1] + b[3]) / 2 + 0.5), net)

    # outline the shield with a window for the buses
    yw = (min(b[1] for b in buses.values()) - 0.4, max(b[3] for b in buses.values()) + 0.4)
    assert yw[1] < xt[0] and yw[0] > yt[1], "the bus window reaches under a trunk"
    outline = (x_strip[0], yt[0] - 0.5, cap_x(COLS + 1) + 2.0, xt[1] + 0.5)
    shield = region(outline) - region((xw1, yw[0], xw2, yw[1]))

    # cover each band BAND_MARGIN beyond its outer tracks
    via_row = lambda row: cap_y(row + 1) + VIA_Y            # noqa: E731
    strips = []
    for p in range(ROWS // 2):
        heights = band(grid, p).values()
        strips.append((via_row(2 * p) + min(heights) - BAND_MARGIN, via_row(2 * p) + max(heights) + BAND_MARGIN))

    # open it over VBOT's gaps between the bands
    # Open the ring's column only between the dummies' via2s, because they sit on the shield. End
    # each opening at the slot after its last C_S unit, so that no sliver is left.
    slots = []
    ring_end = XA + PX - 0.75 - SLIT / 2
    for q in range(1, ROWS // 2):
        last = max(x for (g, ty), x in track_ends.items() if g == SAMPLE and via_row(2 * q - 1) < ty < via_row(2 * q))
        end = XA + math.floor((last - XA) / PX) * PX + PX - 0.75 + SLIT / 2
        slots += [(xw2, via_row(2 * q - 1) + RING_CLEAR, ring_end, via_row(2 * q) - RING_CLEAR),
                  (ring_end, strips[q - 1][1], end, strips[q][0])]
    shield -= region(*slots)

    # cap the holes that reach a band's far edge
    # Carry the shield 0.14 um past such a hole, because an island that crosses its band to the
    # outer track would otherwise cut the band in two at the margin.
    caps = []
    for vy, island in reach:
        for lo, hi in strips:
            if vy < lo and island[3] + HOLE + 0.14 > hi:
                caps.append((island[0] - HOLE - 0.14, hi - 0.005, island[2] + HOLE + 0.14, island[3] + HOLE + 0.14))
            elif vy > hi and island[1] - HOLE - 0.14 < lo:
                caps.append((island[0] - HOLE - 0.14, island[1] - HOLE - 0.14, island[2] + HOLE + 0.14, lo + 0.005))
    shield += region(*caps)
    shield -= region(*_holes(holes))

    # slot it between the columns, bridged at each band's middle
    # The slots keep every part of the shield under 3 um wide, so that no wide-metal rule applies
    # (Magic's met2.3a halo rule flags the holes of a wide perforated plate).
    bridges = [(outline[0], (lo + hi) / 2 - 0.25, outline[2], (lo + hi) / 2 + 0.25) for lo, hi in strips]
    slits = [(cap_x(gc) - 0.75 - SLIT / 2, outline[1] + 0.5, cap_x(gc) - 0.75 + SLIT / 2, outline[3] - 0.5)
             for gc in range(COLS + 2)]
    shield -= region(*slits) - region(*bridges)
    pieces = shield.merged().count()
    assert pieces == 1, f"the shield falls into {pieces} pieces"
    shield.break_(64, 0.0)                                # GDS polygons of at most 64 points
    cell.shapes(layout.layer(*mm.DRAW["met2"])).insert(shield)
    label(cell, "met2", (x_strip[0], yw[0], x_strip[1], yw[0] + 1.0), strip_net)
    missing = set(sub.ports) - set(_labels(cell))
    assert not missing, f"ports without a label: {sorted(missing)}"
    return cell


def _labels(cell):
    ly = cell.layout()
    return {s.text.string for layer in LABEL.values() for s in cell.shapes(ly.layer(*layer)).each() if s.is_text()}


def _holes(holes):
    """The shield's holes from (line, box) pairs, with the gap between two holes on one line that
    come within 0.3 um filled, so that no sliver of shield is left between them."""
    ordered = sorted(holes, key=lambda h: (round(h[0], 3), h[1][1]))
    gaps = []
    for (line, lower), (other, upper) in zip(ordered, ordered[1:]):
        x0, x1 = max(lower[0], upper[0]), min(lower[2], upper[2])
        if abs(line - other) < 1e-6 and upper[1] - lower[3] < 0.3:
            gaps.append((x0, lower[3], x1, upper[1]))
    return [box for _, box in holes] + gaps


def _draw_switches(cell, switches, x_dev, x_stack, xt, yt):
    """The NMOS switches in a column from S_X on the X trunk to S_Y on the Y trunk; returns the met3
    links to draw as (net, y, x)."""
    links = []
    pin_x = x_dev - 2.2
    rail = [math.inf, -math.inf]
    gates = []

    def one(name, y, mirrored):
        d = switches[name]
        m = dv.mos(cell, "n", x_dev, y, d.w, d.l, my=mirrored)
        y1, y2 = (y - d.w, y) if mirrored else (y, y + d.w)
        if y2 - y1 < 0.42:
            y1, y2 = (y1 + y2) / 2 - 0.21, (y1 + y2) / 2 + 0.21
        tap = dv.tap(cell, "ptap", x_dev - 0.74, y1, x_dev - 0.40, y2)
        rail[0], rail[1] = min(rail[0], tap.bottom), max(rail[1], tap.top)
        ends = {}
        for net, strap in ((d.s, m.S), (d.d, m.D)):
            dv.rect(cell, "met1", strap.left, strap.bottom, x_stack + 0.16, strap.top)
            ends[net] = strap.center().y
            mm.stack(cell, x_stack, ends[net], 1, 3)
        g = m.G
        dv.rect(cell, "met1", g.left - 0.13, g.bottom, g.right, g.top)
        gx, gy = g.left - 0.13 + 0.18, g.center().y
        mm.via(cell, 1, gx, gy)
        gates.append((d.g, gy, gx))
        return d, ends

    names = ["SX", *[n for n in switches if n not in ("SX", "SY")], "SY"]

    # centre S_X's drain on the X trunk and S_Y's on the Y trunk
    sx, sx_ends = one("SX", (xt[0] + xt[1]) / 2 - switches["SX"].w - 0.38, False)
    sy, sy_ends = one("SY", (yt[0] + yt[1]) / 2 + switches["SY"].w + 0.38, True)
    for d, ends in ((sx, sx_ends), (sy, sy_ends)):
        mm.stack(cell, x_stack, ends[d.d], 3, 4)
        links.append((d.s, ends[d.s], x_stack))
    top = sx_ends[sx.s] - 0.25 - 0.5
    bottom = sy_ends[sy.s] + 0.25 + 0.5
    middle = names[1:-1]
    heights = [switches[n].w + 1.26 for n in middle]      # S link bottom to D link top
    gap = (top - bottom - sum(heights)) / max(1, len(middle) - 1)
    assert gap >= 0.3, f"the switches need {sum(heights) + 0.3 * len(middle):.1f} um, {top - bottom:.1f} um are there"
    y = top
    for n, h in zip(middle, heights):
        y -= h
        d, ends = one(n, y + 0.63, False)
        links += [(net, ends[net], x_stack) for net in (d.s, d.d)]
        y -= gap
    vss = dv.rect(cell, "met1", x_dev - 0.72, rail[0], x_dev - 0.42, rail[1])
    label(cell, "met1", (vss.left, vss.bottom, vss.right, vss.bottom + 1.0), "VSS")
    # gate pins on met2; a net on several gates gets a met3 line of its own at the far left
    shared = [n for n, k in Counter(net for net, _, _ in gates).items() if k > 1]
    line_x = {n: pin_x - 0.7 - 0.8 * i for i, n in enumerate(shared)}
    for net, gy, gx in gates:
        if net in line_x:
            mm.box(cell, "met2", line_x[net] - 0.2, gy - 0.15, gx, gy + 0.15)
            mm.via(cell, 2, line_x[net], gy)
        else:
            mm.box(cell, "met2", pin_x, gy - 0.15, gx, gy + 0.15)
            label(cell, "met2", (pin_x, gy - 0.15, pin_x + 0.5, gy + 0.15), net)
    for net, x in line_x.items():
        ys = [gy for n, gy, _ in gates if n == net]
        line = mm.box(cell, "met3", x - 0.25, min(ys), x + 0.25, max(ys))
        mid = (line[1] + line[3]) / 2
        label(cell, "met3", (line[0], mid - 0.5, line[2], mid + 0.5), net)
    return links


def write_png(layout, cell, path, width=1200):
    """A picture of the cell (klayout's LayoutView), for docs."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.create_layout(False)
    view.active_cellview().layout().assign(layout)
    view.active_cellview().cell_name = cell.name
    lyp = pathlib.Path(__import__("os").environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if lyp.is_file():
        view.load_layer_props(str(lyp))
    view.max_hier()
    view.zoom_fit()
    box = cell.dbbox()
    view.save_image(str(path), width, int(width * box.height() / box.width()))
    del index


def main():
    parser = argparse.ArgumentParser(description="Draw the array alone.")
    parser.add_argument("--out", default=str(ROOT / "build" / "layout-array" / "array.gds"),
                        help="GDS file (default build/layout-array/array.gds)")
    parser.add_argument("--png", help="also write a picture of the layout")
    args = parser.parse_args()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw_array(layout)
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    print(f"wrote {out}: {cell.dbbox().width():.1f} x {cell.dbbox().height():.1f} um")
    if args.png:
        write_png(layout, cell, args.png)


if __name__ == "__main__":
    main()
