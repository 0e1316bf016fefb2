"""Sampling core layout"""

import argparse
import pathlib
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
for path in (ROOT, ROOT / "tools"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

from layout import mim as mm                       # noqa: E402
from layout.array import draw_array                # noqa: E402
from layout.bootstrap import draw_bootstrap        # noqa: E402
from layout.devices import tap                     # noqa: E402
from layout.netlist import read_subckt             # noqa: E402
from layout.strongarm import draw_strongarm        # noqa: E402
from layout.tech import DRAW, LABEL, PIN           # noqa: E402

CORE = ROOT / "cells" / "core.spice"
BOOTSTRAP = ROOT / "cells" / "bootstrap.spice"
STRONGARM = ROOT / "cells" / "strongarm.spice"

# Placement (um)
BOOT_RIGHT = -5.0      # right edge of the rotated bootstrap: 1.0 um left of the array's VDD line
BOOT_Y0 = 46.2         # its origin's height: ports at 44.9, VBOT's track under VBOT_Y, its
                       # tracks' ends 0.65 um below the array's VDD jumper (0.3 checked), and no gate
                       # pin at a height where the bootstrap has both met2 and met3 (checked)
SA_GAP = 1.0           # array's right edge (shield) to the StrongARM's n-well
XY_W = 0.8             # X and Y routes (met4) below the trunks' ends
XY_LIFT = 1.0          # the jog to INP / INN runs this far outside the StrongARM's edge
SHIELD = 1.0           # the routes' met2 shield reaches this far each side of their centre lines
EDGE_L = -17.4         # left edge of the core
RAIL_W = 1.0           # supply rails (met1)
RAIL_GAP = 1.0         # the inner (VSS) rails to the array's shield edge, top and bottom alike
PIN_JOG_X = -4.45      # via2 of the gate pins that cross the bootstrap on met3
VBOT_Y = 51.5          # height of VBOT's met4 track: between the array's met3 links at x = 6.6
VREF_Y = 35.6          # height of VREF's met4 track: between the array's met3 links at x = 3.4
PH1E_Y = 42.0          # height of PH1E's met2 track to the left edge
VMON_Y = 44.3          # height of VMON's met2 track to the left edge (below the bootstrap)


# ----------------------------------------------------------------------------------------------
# Helpers

def box(cell, layer, x1, y1, x2, y2):
    return db.DBox(*mm.box(cell, layer, x1, y1, x2, y2))


def port(cell, layer, b, text):
    """A port label: pin box and text on the pin purpose, text on the label purpose, over b."""
    ly = cell.layout()
    b = db.DBox(mm.snap(b.left), mm.snap(b.bottom), mm.snap(b.right), mm.snap(b.top))
    cell.shapes(ly.layer(*PIN[layer])).insert(b)
    c = b.center()
    for purpose in (LABEL, PIN):
        cell.shapes(ly.layer(*purpose[layer])).insert(db.DText(text, db.DTrans(mm.snap(c.x), mm.snap(c.y))))


def name(cell, layer, x, y, text):
    """A plain net name (label purpose only) at (x, y), which must lie on drawn metal of layer."""
    ly = cell.layout()
    cell.shapes(ly.layer(*LABEL[layer])).insert(db.DText(text, db.DTrans(mm.snap(x), mm.snap(y))))


def pins(cell):
    """{text: (metal, DBox)} of a piece's ports: each pin-purpose text with the pin box under it."""
    ly = cell.layout()
    out = {}
    for metal, spec in PIN.items():
        shapes = list(cell.shapes(ly.layer(*spec)).each())
        boxes = [s.dbbox() for s in shapes if s.is_box()]
        for s in shapes:
            if s.is_text():
                p = db.DPoint(s.dtext.x, s.dtext.y)
                hit = [b for b in boxes if b.contains(p)]
                if hit:
                    out[s.dtext.string] = (metal, hit[0])
    return out


def region(cell, layer):
    ly = cell.layout()
    return db.Region(cell.begin_shapes_rec(ly.layer(*DRAW[layer]))).merged()


def clear(cell, layer, b, space, what):
    """Asserts that no shape of layer in cell (a piece, in its own frame or placed) comes within
    space of b: the core's own track fits between the piece's shapes."""
    grown = db.DBox(b.left - space, b.bottom - space, b.right + space, b.top + space)
    hits = region(cell, layer) & db.Region(grown.to_itype(cell.layout().dbu))
    if not hits.is_empty():
        raise SystemExit(f"{what}: {layer} of the piece within {space} um of {b}: {hits.bbox().to_dtype(cell.layout().dbu)}")


def wiring(core_spice):
    """{instance's subckt: {its port: core net}} and the core's ports, from cells/core.spice."""
    here = pathlib.Path(core_spice).parent
    core = read_subckt(str(core_spice), "core")
    out = {}
    for d in core.devices:
        if d.model is None:                      # the estimated wire loads (CW lines)
            continue
        sub = read_subckt(str(here / f"{d.model}.spice"), d.model)
        if len(sub.ports) != len(d.nets):
            raise SystemExit(f"{core_spice}: {d.name} has {len(d.nets)} nets, {d.model} {len(sub.ports)} ports")
        out[d.model] = dict(zip(sub.ports, d.nets))
    return out, core.ports


# ----------------------------------------------------------------------------------------------
# The cell

def draw_core(layout, bootstrap=BOOTSTRAP, strongarm=STRONGARM, core_spice=CORE):
    """Draws the cell `core` (and its pieces) into layout (dbu 0.001); returns it."""
    nets, core_ports = wiring(core_spice)
    for piece in ("array", "bootstrap", "strongarm"):
        if piece not in nets:
            raise SystemExit(f"{core_spice}: no instance of {piece}")
    # Check the joins against the schematic
    want = {
        "bootstrap": {"VDD": "VDD", "VSS": "VSS", "VMON": "VMON", "CLKS": "PH1", "VBOT": "VBOT", "VGATE": "VGATE"},
        "strongarm": {"VDD": "VDD", "VSS": "VSS", "INP": "X", "INN": "Y", "CLK": "CMPCLK",
                      "OUTP": "OUTP", "OUTN": "OUTN"},
    }
    for piece, joins in want.items():
        if nets[piece] != joins:
            raise SystemExit(f"{core_spice}: {piece} is wired {nets[piece]}, the drawing joins {joins}")
    arr_nets = nets["array"]
    if any(arr_nets[p] != p for p in arr_nets):
        raise SystemExit(f"{core_spice}: the drawing joins each array port to the core net of its name")

    array = draw_array(layout)
    boot = draw_bootstrap(layout, schematic=str(bootstrap))
    cmp_ = draw_strongarm(layout, schematic=str(strongarm))
    core = layout.create_cell("core")

    # Place the pieces
    ap = pins(array)
    bp_local = pins(boot)
    sp_local = pins(cmp_)
    abox = array.dbbox()
    bbox_local = boot.dbbox()
    t_boot = db.DTrans(db.DTrans.R90, db.DVector(BOOT_RIGHT + bbox_local.bottom, BOOT_Y0))
    # R90 maps the local (x, y) to (-y, x): the local bottom edge becomes the right edge
    x_trunk_end = ap["X"][1].right
    y_x, y_y = ap["X"][1].center().y, ap["Y"][1].center().y
    y_sa = mm.snap((y_x + y_y) / 2)
    sbox_local = cmp_.dbbox()
    # M135 maps (x, y) to (-y, -x): the local top edge (n-well) becomes the left edge
    x_sa = mm.snap(abox.right + SA_GAP + sbox_local.top)
    t_sa = db.DTrans(db.DTrans.M135, db.DVector(x_sa, y_sa))
    core.insert(db.DCellInstArray(array.cell_index(), db.DTrans()))
    core.insert(db.DCellInstArray(boot.cell_index(), t_boot))
    core.insert(db.DCellInstArray(cmp_.cell_index(), t_sa))
    bp = {k: (m, t_boot * b) for k, (m, b) in bp_local.items()}
    sp = {k: (m, t_sa * b) for k, (m, b) in sp_local.items()}
    bb = t_boot * bbox_local
    sb = t_sa * sbox_local

    def arr_clear(layer, b, space, what):
        clear(array, layer, b, space, what)

    def onto_bus(x, y, net):
        """A via2 + via3 stack and its met3 landing at (x, y) on the array's met2 bus of `net`."""
        land = db.DBox(x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        arr_clear("met3", land, 0.3, f"{net}'s via stack on its bus")
        mm.square(core, "via2", x, y, 0.2)
        mm.square(core, "via3", x, y, 0.2)
        box(core, "met3", land.left, land.bottom, land.right, land.top)
        return land

    # ------------------------------------------------------------------------------------------
    # Route X and Y to INP and INN
    # Each runs from its trunk's end to a common column, jogs, and lands on a via stack.
    inp, inn = sp["INP"][1], sp["INN"][1]
    assert sp["INP"][0] == sp["INN"][0] == "met3"
    x_inp, x_inn = inp.center().x, inn.center().x
    x_col = mm.snap((x_inp + x_inn) / 2)             # equal jogs to both ports
    h = XY_W / 2
    lengths = {}
    for net, y_trunk, edge, sign, x_port in (("X", y_x, sb.top, 1, x_inp), ("Y", y_y, sb.bottom, -1, x_inn)):
        tw = ap[net][1].height()
        y_jog = mm.snap(edge + sign * XY_LIFT)
        lo, hi = sorted((y_jog, y_trunk))
        box(core, "met4", x_trunk_end - 0.1, y_trunk - tw / 2, x_col + h, y_trunk + tw / 2)
        box(core, "met4", x_col - h, lo, x_col + h, hi)
        box(core, "met4", min(x_port, x_col) - h, y_jog - h, max(x_port, x_col) + h, y_jog + h)
        # the port: met3 from the StrongARM's edge to a via3 under the jog's end
        mm.via(core, 3, x_port, y_jog)
        pw = (inp if net == "X" else inn).width()
        box(core, "met3", x_port - pw / 2, min(edge, y_jog) - 0.05, x_port + pw / 2, max(edge, y_jog) + 0.05)
        # the shield under it (met2 on VREFN), joined to the array's shield at its corner
        s = SHIELD
        if sign > 0:
            box(core, "met2", abox.right - 0.05, y_trunk - tw / 2 - 0.6, x_col + s, abox.top)
        else:
            box(core, "met2", abox.right - 0.05, abox.bottom, x_col + s, y_trunk + tw / 2 + 0.6)
        box(core, "met2", x_col - s, lo - (s if sign > 0 else 0), x_col + s, hi + (s if sign < 0 else 0))
        box(core, "met2", min(x_port, x_col) - s, y_jog - s, max(x_port, x_col) + s, y_jog + s)
        lengths[net] = (x_col - x_trunk_end) + (hi - lo) + abs(x_port - x_col)
        name(core, "met4", x_col, (y_jog + y_trunk) / 2, net)
    if abs(lengths["X"] - lengths["Y"]) > 0.01:
        raise SystemExit(f"X and Y routes differ in length: {lengths}")

    # ------------------------------------------------------------------------------------------
    # Take OUTP, OUTN and CMPCLK right
    edge_r = mm.snap(sb.right + 3.6)                   # right of the VSS and VDD lines (supplies)
    clk = sp["CLK"][1]
    assert sp["CLK"][0] == "met2"
    cb = box(core, "met2", clk.left, clk.bottom, edge_r, clk.top)
    port(core, "met2", db.DBox(edge_r - 0.5, cb.bottom, edge_r, cb.top), "CMPCLK")
    outs = {}
    for net in ("OUTN", "OUTP"):
        metal, b = sp[net]
        assert metal == "met2"
        c = b.center()                                 # on the output's met2 line, no met3 above
        vertical = b.height() > b.width()
        # via2 on the 0.28 um line: met2 pad along the line, met3 pad 0.49 square
        mm.square(core, "via2", c.x, c.y, 0.2)
        if vertical:
            box(core, "met2", c.x - 0.14, c.y - 0.185, c.x + 0.14, c.y + 0.185)
        else:
            box(core, "met2", c.x - 0.185, c.y - 0.14, c.x + 0.185, c.y + 0.14)
        mm.square(core, "met3", c.x, c.y, 0.49)
        outs[net] = c
    x_from = min(c.x for c in outs.values()) - 0.245    # both lines start at the first via: equal met3
    for net, c in outs.items():
        ob = box(core, "met3", x_from, c.y - 0.2, edge_r, c.y + 0.2)
        port(core, "met3", db.DBox(edge_r - 0.5, ob.bottom, edge_r, ob.top), net)

    # ------------------------------------------------------------------------------------------
    # Wire the bootstrap's ports
    def track(net):
        metal, b = bp[net]
        assert metal == "met2" and b.height() > b.width(), net
        return b                                      # the port's stub at the lower end of its track

    vb, vm, ck = track("VBOT"), track("VMON"), track("CLKS")
    x_vb = vb.center().x
    boot_m2 = region(boot, "met2").transformed(t_boot.to_itype(layout.dbu))
    boot_m3 = region(boot, "met3").transformed(t_boot.to_itype(layout.dbu))
    boot_capm = region(boot, "capm").transformed(t_boot.to_itype(layout.dbu))
    cut = db.DBox(x_vb - 0.14, VBOT_Y - 0.185, x_vb + 0.14, VBOT_Y + 0.185)   # via2 with its enclosure
    if not (db.Region(cut.to_itype(layout.dbu)) - boot_m2).is_empty():
        raise SystemExit(f"VBOT_Y = {VBOT_Y} is off the bootstrap's VBOT track: move BOOT_Y0")
    mm.square(core, "via2", x_vb, VBOT_Y, 0.2)
    mm.square(core, "via3", x_vb, VBOT_Y, 0.2)
    mm.square(core, "met3", x_vb, VBOT_Y, 0.5)
    mm.square(core, "met4", x_vb, VBOT_Y, 0.5)
    bus = ap["VBOT"][1]
    x_bus = bus.center().x
    land = onto_bus(x_bus, VBOT_Y, "VBOT")
    box(core, "met4", x_vb - 0.25, VBOT_Y - 0.25, x_bus + 0.25, VBOT_Y + 0.25)
    name(core, "met4", (x_vb + x_bus) / 2, VBOT_Y, "VBOT")

    # VMON: its stub down to a met2 track below the bootstrap, out to the left edge
    box(core, "met2", vm.left, VMON_Y - 0.2, vm.right, vm.bottom + 0.3)
    vmt = box(core, "met2", EDGE_L, VMON_Y - 0.2, vm.right, VMON_Y + 0.2)
    port(core, "met2", db.DBox(EDGE_L, vmt.bottom, EDGE_L + 0.5, vmt.top), "VMON")
    # PH1 (the bootstrap's CLKS): via2 at the stub's end, met3 to the left edge
    x_ck, y_ck = ck.center().x, ck.bottom + 0.25
    mm.square(core, "via2", x_ck, y_ck, 0.2)
    mm.square(core, "met3", x_ck, y_ck, 0.49)
    ckt = box(core, "met3", EDGE_L, y_ck - 0.2, x_ck, y_ck + 0.2)
    port(core, "met3", db.DBox(EDGE_L, ckt.bottom, EDGE_L + 0.5, ckt.top), "PH1")
    # VGATE: top-cell metal over the middle of its track, named
    metal, vg = bp["VGATE"]
    box(core, metal, vg.left, vg.bottom, vg.right, vg.top)
    name(core, metal, vg.center().x, vg.center().y, "VGATE")

    # ------------------------------------------------------------------------------------------
    # Take the array's gate pins, PH1E and VREF left
    gate_pins = {n: b for n, (m, b) in ap.items() if m == "met2" and b.right < 0}

    def meets(reg, b, space):
        g = db.DBox(b.left - space, b.bottom - space, b.right + space, b.top + space)
        return not (reg & db.Region(g.to_itype(layout.dbu))).is_empty()

    for net, b in sorted(gate_pins.items(), key=lambda kv: kv[1].center().y):
        y = b.center().y
        line = db.DBox(EDGE_L, b.bottom, b.left, b.top)
        if not meets(boot_m2, line, 0.3):
            pt = box(core, "met2", EDGE_L, b.bottom, b.left + 0.05, b.top)
            port(core, "met2", db.DBox(EDGE_L, pt.bottom, EDGE_L + 0.5, pt.top), net)
            continue
        # across the bootstrap's channel on met3 (its met2 tracks are below)
        line = db.DBox(EDGE_L, y - 0.25, PIN_JOG_X + 0.25, y + 0.25)
        if meets(boot_m3, line, 0.3) or meets(boot_capm, line, 1.34):
            raise SystemExit(f"pin {net} at y = {y:.2f} meets both the bootstrap's tracks and its CB: move BOOT_Y0")
        box(core, "met2", PIN_JOG_X - 0.185, b.bottom, b.left + 0.05, b.top)
        mm.square(core, "via2", PIN_JOG_X, y, 0.2)
        mm.square(core, "met2", PIN_JOG_X, y, 0.37)
        mm.square(core, "met3", PIN_JOG_X, y, 0.49)
        pt = box(core, "met3", EDGE_L, y - 0.2, PIN_JOG_X, y + 0.2)
        port(core, "met3", db.DBox(EDGE_L, pt.bottom, EDGE_L + 0.5, pt.top), net)
    # PH1E: via2 off its met3 line, met2 to the left edge
    metal, ph = ap["PH1E"]
    assert metal == "met3"
    x_ph = ph.center().x
    mm.square(core, "via2", x_ph, PH1E_Y, 0.2)
    mm.square(core, "met2", x_ph, PH1E_Y, 0.37)
    pt = box(core, "met2", EDGE_L, PH1E_Y - 0.15, x_ph, PH1E_Y + 0.15)
    port(core, "met2", db.DBox(EDGE_L, pt.bottom, EDGE_L + 0.5, pt.top), "PH1E")
    # VREF: met4 from the left edge, via3 and via2 onto its bus between the links
    metal, vr = ap["VREF"]
    x_vr = vr.center().x
    land = onto_bus(x_vr, VREF_Y, "VREF")
    pt = box(core, "met4", EDGE_L, VREF_Y - 0.25, x_vr + 0.25, VREF_Y + 0.25)
    port(core, "met4", db.DBox(EDGE_L, pt.bottom, EDGE_L + 0.5, pt.top), "VREF")

    # ------------------------------------------------------------------------------------------
    # Supplies: inner VSS rails, outer VDD rails
    # X's and Y's trunks see the same rails at the same distance. With VDD beside X's trunk only,
    # X saw 0.7 fF more of VDD than Y.
    metal, bvdd = bp["VDD"]
    assert metal == "met1"
    spine = (EDGE_L, bvdd.right)                          # VDD down the left edge
    x_vss = (sb.right + 0.5, sb.right + 1.5)              # VSS up the right side
    x_vdd = (sb.right + 2.1, sb.right + 3.1)              # VDD down the right edge
    top = mm.snap(abox.top + RAIL_GAP)
    bottom = mm.snap(abox.bottom - RAIL_GAP)
    vss_t = box(core, "met1", spine[1] + 0.6, top, x_vss[1], top + RAIL_W)
    vss_b = box(core, "met1", spine[1] + 0.6, bottom - RAIL_W, x_vss[1], bottom)
    for r in (vss_t, vss_b):
        tap(core, "ptap", r.left + 0.5, r.bottom + 0.2, r.right - 0.5, r.top - 0.2)
    vdd = box(core, "met1", EDGE_L, vss_t.top + 0.6, x_vdd[1], vss_t.top + 0.6 + RAIL_W)
    # the bottom VDD rail mirrors the top one under Y's trunk and route
    vdd_b = box(core, "met1", EDGE_L, vss_b.bottom - 0.6 - RAIL_W, x_col + 2.0, vss_b.bottom - 0.6)
    box(core, "met1", spine[0], vdd_b.bottom, spine[1], vdd.top)
    box(core, "met1", x_vss[0], vss_b.bottom, x_vss[1], vss_t.top)
    port(core, "met1", db.DBox(EDGE_L, vdd.bottom, EDGE_L + 1.0, vdd.top), "VDD")
    # the array's VDD line (met3): via2 at its middle, met2 under the bootstrap's CB (no met2 there)
    # to the spine. Raised to the top rail instead, it ran past S_X and X's via stack.
    metal, avdd = ap["VDD"]
    assert metal == "met3"
    x_av, y_av = avdd.center().x, avdd.center().y
    jumper = db.DBox(EDGE_L + 0.3, y_av - 0.15, x_av, y_av + 0.15)
    if meets(boot_m2, jumper, 0.3):
        raise SystemExit("the array's VDD jumper meets the bootstrap's met2: move BOOT_Y0")
    mm.via(core, 2, x_av, y_av)
    box(core, "met2", jumper.left - 0.185, jumper.bottom, jumper.right, jumper.top)
    mm.via(core, 1, EDGE_L + 0.45, y_av)
    # the StrongARM's n-tap ring: VDD down the right edge, a met2 feed over the VSS line and the
    # StrongARM's top edge, a met1 stub onto the ring's strip (which runs to x_sa + 1.26)
    feed = (sb.top + 0.5, sb.top + 1.1)
    box(core, "met1", x_vdd[0], feed[0], x_vdd[1], vdd.top)
    box(core, "met2", x_sa, feed[0], x_vdd[1], feed[1])
    for x in (x_sa + 0.5, (x_vdd[0] + x_vdd[1]) / 2):
        mm.via(core, 1, x, (feed[0] + feed[1]) / 2)
    box(core, "met1", x_sa, sb.top - 0.6, x_sa + 1.0, feed[1])
    # VSS: the array's rail down to the bottom rail; the StrongARM's p-tap rail to the right line at
    # both corners; a tab to the right edge for the port
    metal, avss = ap["VSS"]
    assert metal == "met1"
    box(core, "met1", avss.left, vss_b.top - 0.1, avss.right, avss.bottom + 0.1)
    metal, svss = sp["VSS"]
    assert metal == "met1"
    for y in (sb.bottom + 0.2, sb.top - 0.7):
        box(core, "met1", svss.left, y, x_vss[0] + 0.1, y + 0.5)
    tab_y = sb.bottom + 3.0
    box(core, "met1", x_vss[0], tab_y, edge_r, tab_y + 1.0)
    port(core, "met1", db.DBox(edge_r - 0.5, tab_y, edge_r, tab_y + 1.0), "VSS")
    # the bootstrap's VSS rail to the array's, two met1 jumpers
    metal, bvss = bp["VSS"]
    for y in (bb.bottom + 5.0, bb.bottom + 15.0):
        box(core, "met1", bvss.left, y - 0.25, avss.right, y + 0.25)
    # VREFN: the shield's bottom edge down to the core's edge
    metal, vrn = ap["VREFN"]
    assert metal == "met2"
    vn = box(core, "met2", vrn.left, vdd_b.bottom, vrn.right, abox.bottom + 0.3)
    port(core, "met2", db.DBox(vn.left, vn.bottom, vn.right, vn.bottom + 0.5), "VREFN")

    # Check that every port is labelled
    ly = core.layout()
    labelled = {s.dtext.string for spec in LABEL.values() for s in core.shapes(ly.layer(*spec)).each() if s.is_text()}
    missing = set(core_ports) - labelled
    if missing:
        raise SystemExit(f"ports without a label in the top cell: {sorted(missing)}")
    return core


def write_png(layout, cell, path, width=1100):
    """A picture of the drawn core with its blocks named and a scale bar."""
    import os
    import klayout.lay as lay
    view = lay.LayoutView()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "false"),
                       ("ruler-color", "#000000"), ("ruler-halo", "true")):
        view.set_config(key, value)
    view.create_layout(False)
    view.active_cellview().layout().assign(layout)
    view.active_cellview().cell_name = cell.name
    lyp = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if lyp.is_file():
        view.load_layer_props(str(lyp))

    # Show metals, capm, wells and diffusion, no cuts
    keep = {DRAW[n] for n in ("nwell", "dnwell", "diff", "tap", "poly", "li1", "met1", "met2", "met3", "met4", "capm")}
    it = view.begin_layers()
    while not it.at_end():
        p = it.current()
        if (p.source_layer, p.source_datatype) not in keep:
            p.visible = False
            view.set_layer_properties(it, p)
        it.next()
    view.max_hier()

    # Find the blocks
    placed = {inst.cell.name: inst for inst in cell.each_inst()}
    piece = {name: placed[name].dbbox() for name in ("array", "bootstrap", "strongarm")}
    boot = placed["bootstrap"]

    def in_boot(layer):
        return region(boot.cell, layer).transformed(boot.cplx_trans).bbox().to_dtype(layout.dbu)

    cb, island = in_boot("capm"), in_boot("dnwell")
    rows = in_boot("hvi")

    # Name them
    A = lay.Annotation

    def note(p1, p2, text, style, outline=A.OutlineDiag, xalign=None):
        a = A()
        a.p1, a.p2, a.fmt, a.fmt_x, a.fmt_y = p1, p2, text, "", ""
        a.style, a.outline = style, outline
        if xalign is not None:
            a.main_position, a.main_xalign, a.main_yalign = A.PositionP1, xalign, A.AlignCenter
        view.insert_annotation(a)

    b = cell.dbbox()
    for box_ in piece.values():
        note(box_.p1, box_.p2, "", A.StyleLine, A.OutlineBox)
    x_left, x_right = b.left - 4, b.right + 4
    for text, target in (("bootstrap", rows.center()), ("CB", cb.center()), ("MS's isolated p-well", island.center())):
        note(db.DPoint(x_left, target.y), target, text, A.StyleArrowEnd, xalign=A.AlignRight)
    array, sa = piece["array"], piece["strongarm"]
    note(db.DPoint(x_right, array.top - 16), db.DPoint(array.right, array.top - 16), "array", A.StyleArrowEnd,
         xalign=A.AlignLeft)
    note(db.DPoint(x_right, sa.top + 12), db.DPoint(sa.right, sa.top), "StrongARM", A.StyleArrowEnd, xalign=A.AlignLeft)

    # Add a scale bar and the caption
    y = b.bottom - 7
    note(db.DPoint(b.left, y), db.DPoint(b.left + 20, y), "20 um", A.StyleRuler)
    caption = f"core {b.width():.1f} x {b.height():.1f} um, generated by layout/core.py --png"
    note(db.DPoint(b.left + 26, y), db.DPoint(b.left + 26, y), caption, A.StyleLine, xalign=A.AlignLeft)

    # Render with margins for the names
    frame = db.DBox(b.left - 52, b.bottom - 11, b.right + 30, b.top + 1)
    view.save_image_with_options(str(path), width, int(width * frame.height() / frame.width()), 0, 2, 0.4, frame, False)


def main():
    parser = argparse.ArgumentParser(description="draws the sampling core (cell core)")
    parser.add_argument("--out", default=str(ROOT / "build" / "layout" / "core.gds"))
    parser.add_argument("--png", help="also a picture of the core with its blocks named (make layout-png writes doc/core-layout.png)")
    parser.add_argument("--bootstrap", default=str(BOOTSTRAP), help="the bootstrap's schematic")
    args = parser.parse_args()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw_core(layout, bootstrap=args.bootstrap)
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    b = cell.dbbox()
    print(f"wrote {out}: {b.width():.1f} x {b.height():.1f} um ({b.width() * b.height():.0f} um2)")
    if args.png:
        write_png(layout, cell, args.png)


if __name__ == "__main__":
    main()
