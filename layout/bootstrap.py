"""Bootstrapped switch layout"""

import klayout.db as db

from layout import devices as dv
from layout import mim as mm
from layout.netlist import read_subckt
from layout.tech import DRAW

SCHEMATIC = "cells/bootstrap.spice"

# Channel tracks, top to bottom (met2)
TRACKS = ["CB_TOP", "VGATE", "G4", "G5B", "G5", "CLKSB", "VDD", "CLKS", "CB_BOT", "N5", "VBOT", "VMON"]
TRACK_TOP, TRACK_PITCH, TRACK_W = 7.5, 0.5, 0.28
DROP_W = 0.26
Y_N = 0.0            # bottom of row N's diffusion
Y_P = 9.4            # top of row P's diffusion (devices whose source is on the VDD rail)
X_LEFT = -1.3        # the cell's left edge (ports)
ROW_N = ["XMIN", "XMGN1", "XMHN", "XM4C", "XMGN2", "XM2", "XM5", "XM5D", "XM5A", "XM3", "XM4A"]
# Row-P pfets over their row-N partners
# Each pair shares a gate or drain net, so that their drops share x and merge.
ROW_P_VDD = {"XMIP": "XMIN", "XMGP1": "XMGN1", "XMHP": "XMHN", "XM4B": "XM4C"}
NF = {"XM4": 3}      # fingers (the schematic's w split evenly)
# CLKS's gate drops, jogged left
# Straight drops beside CLKSB's coupled 1.9 fF of PH1 into CLKSB, which then overshot VDD by 0.13 V
# at ff_hot. Jogged this far left, with a VDD shield between, 0.29 fF is left.
GATE_JOG = {"XMIN": 0.4, "XMIP": 0.4, "XMGN1": 0.385, "XMGP1": 0.385}
GAP_AFTER = {"XMIN": 0.7}
# 5 V devices, under one hvi marker
THICK = {"sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"}
NW_HV = 0.33         # n-well around 5 V p-diffusion and n-taps
NW_HV_SPACE = 2.0    # between 5 V n-wells of different nets
HVI_NW_SPACE = 0.7   # hvi to a 1.8 V n-well
HVI_DIFF = 0.185     # hvi around 5 V diffusion and taps (the kit's 0.18, diff/tap.22)
# MS's island
HOLE_W, HOLE_H = 2.1, 2.2
DNW_IN, DNW_OUT = 1.03, 0.4      # the ring's n-well inside and outside the deep n-well's edge
DNW_NW_SPACE = 4.5               # deep n-well to any other n-well


class Channel:
    """Straight met1 drops from device terminals onto one met2 track a net; checks that drops of
    different nets keep their spacing."""

    def __init__(self, cell, tracks):
        self.cell = cell
        self.y = {n: TRACK_TOP - i * TRACK_PITCH for i, n in enumerate(tracks)}
        self.drops = []
        self.span = {}

    def pin(self, net, x, y_from):
        if net not in self.y:
            raise ValueError(f"no channel track for net {net}")
        y = self.y[net]
        ext = 0.16 if y < y_from else -0.16
        y1, y2 = sorted((y_from, y - ext))
        self.drops.append((x, y1, y2, net))
        lo, hi = self.span.get(net, (x, x))
        self.span[net] = (min(lo, x), max(hi, x))

    def reach(self, net, x):
        """Extend a track to x (a port at the edge, a via up to the MIM)."""
        lo, hi = self.span.get(net, (x, x))
        self.span[net] = (min(lo, x), max(hi, x))

    def draw(self):
        for i, (x, y1, y2, net) in enumerate(self.drops):
            for x_, a, b, n in self.drops[i + 1:]:
                if n != net and abs(x - x_) < DROP_W + 0.14 - 1e-9 and a < y2 + 0.14 and y1 < b + 0.14:
                    raise ValueError(f"drops of {net} (x={x:.3f}) and {n} (x={x_:.3f}) collide")
        for i, (x, y1, y2, net) in enumerate(self.drops):
            dv.rect(self.cell, "met1", x - DROP_W / 2, y1, x + DROP_W / 2, y2)
            dv.stack(self.cell, x, self.y[net], "met1", "met2")
            for x_, _, _, n in self.drops[i + 1:]:     # one net's near drops: pads joined
                if n == net and 1e-6 < abs(x - x_) < DROP_W + 0.14:
                    y = self.y[net]
                    for layer in ("met1", "met2"):
                        dv.rect(self.cell, layer, min(x, x_) - 0.13, y - 0.16, max(x, x_) + 0.13, y + 0.16)
        self.box = {}
        for net, (lo, hi) in self.span.items():
            y = self.y[net]
            self.box[net] = dv.rect(self.cell, "met2", lo - 0.13, y - TRACK_W / 2, hi + 0.13, y + TRACK_W / 2)


def draw_bootstrap(layout, schematic=SCHEMATIC):
    sub = read_subckt(schematic, "bootstrap")
    c = layout.create_cell("bootstrap")
    ch = Channel(c, TRACKS)
    vdd, vss = "VDD", "VSS"
    mos = {d.name: d for d in sub.mos()}
    placed = set(ROW_N) | set(ROW_P_VDD) | {"XM1", "XM4", "XMS"}
    if set(mos) != placed:
        raise ValueError(f"{schematic}: devices not placed {sorted(set(mos) - placed)}, "
                         f"placed but absent {sorted(placed - set(mos))}")
    thin = sorted(name for name, d in mos.items() if d.model not in THICK)
    if thin != ["XMS"]:
        raise ValueError(f"{schematic}: the drawing puts every device but XMS under hvi; not 5 V devices: {thin}")
    ms = mos["XMS"]
    if ms.model != "sky130_fd_pr__nfet_01v8" or ms.b != ms.s:
        raise ValueError(f"{schematic}: XMS is drawn as an nfet_01v8 in its own p-well, its body on its source")
    well = mos["XM1"].b
    if mos["XM4"].b != well:
        raise ValueError(f"{schematic}: XM1 and XM4 share one n-well, but their bulks are {well} and {mos['XM4'].b}")
    if well not in ("CB_TOP", vdd):
        raise ValueError(f"{schematic}: the M1/M4 well can be tied to CB_TOP or VDD, not {well}")

    def draw(name, x, y, mx=False, my=False):
        d = mos[name]
        nf = NF.get(name, 1)
        return dv.mos(c, d.kind, x, y, d.w / nf, d.l, nf=nf, mx=mx, my=my, nwell=False)

    def gate_pin(name, net, m, y_from):
        """The gate's drop onto its track: straight up or down from the pad, or (GATE_JOG) a jog
        to the left and the drop there."""
        if name not in GATE_JOG:
            ch.pin(net, m.G.center().x, y_from)
            return
        x_drop = m.diff.left - GATE_JOG[name]
        dv.rect(c, "met1", x_drop - DROP_W / 2, m.G.bottom, m.G.right, m.G.top)
        ch.pin(net, x_drop, m.G.bottom if y_from == m.G.top else m.G.top)

    # Row N: nfets, sources down
    vss_rail = (Y_N - 1.1, Y_N - 0.69)
    x = 0.0
    n_left, n_right = None, None
    placed_n = {}
    for name in ROW_N:
        d = mos[name]
        if d.kind != "n" or d.b != vss:
            raise ValueError(f"{name}: row N holds nfets on VSS")
        wrap = d.s != vss
        if wrap:
            x += 0.55
        m = draw(name, x, Y_N)
        placed_n[name] = m
        n_left = m.diff.left if n_left is None else n_left
        n_right = m.diff.right
        gate_pin(name, d.g, m, m.G.top)
        ch.pin(d.d, m.D.center().x, m.D.top)
        if wrap:      # source back up at the device's left
            xw = m.diff.left - 0.27
            dv.rect(c, "met1", xw - DROP_W / 2, m.S.bottom, m.S.right, m.S.top)
            ch.pin(d.s, xw, m.S.bottom)
        else:
            dv.rect(c, "met1", m.S.left, vss_rail[1] - 0.1, m.S.right, m.S.bottom)
        # Step past the longer of this device and its row-P partner
        # A longer row-P partner (XMGP1 over XMGN1) otherwise runs into the next pfet's diffusion.
        right = m.diff.right
        for above, below in ROW_P_VDD.items():
            if below == name:
                right = max(right, m.diff.left + mos[above].l + 2 * dv.SD)
        x = right + 0.35 + GAP_AFTER.get(name, 0.0)
    dv.implant(c, "n", n_left - 0.125, Y_N - 0.125, n_right + 0.125, Y_N + max(mos[n].w for n in ROW_N) + 0.125)

    # Row P: the VDD well
    rail = (Y_P + 0.4, Y_P + 0.81)
    p_left, p_right = None, None
    placed_p = {}
    for name, partner in ROW_P_VDD.items():
        d = mos[name]
        if d.kind != "p" or d.b != vdd or d.s != vdd:
            raise ValueError(f"{name}: the VDD well's row holds pfets with source and bulk on VDD")
        m = draw(name, placed_n[partner].diff.left, Y_P, my=True)
        p_left = m.diff.left if p_left is None else p_left
        p_right = m.diff.right
        dv.rect(c, "met1", m.S.left, m.S.bottom, m.S.right, rail[0] + 0.1)
        gate_pin(name, d.g, m, m.G.bottom)
        ch.pin(d.d, m.D.center().x, m.D.bottom)
        placed_p[name] = m
    # Shield CLKSB's drops with VDD
    # The jogs alone left 1.1 fF of CLKS on CLKSB. A VDD drop from each row, midway between,
    # takes most of it.
    inv_n, inv_p = placed_n["XMIN"], placed_p["XMIP"]
    x_out = inv_n.D.center().x
    for name in ("XMIN", "XMGN1"):
        x_in = placed_n[name].diff.left - GATE_JOG[name]
        x_shield = mm.snap((x_in + x_out) / 2)
        ch.pin(vdd, x_shield, inv_n.G.top + 0.14)
        ch.pin(vdd, x_shield, inv_p.G.bottom - 0.14)
    w_p = max(mos[name].w for name in ROW_P_VDD)        # the widest of the row: implant and well reach it
    dv.implant(c, "p", p_left - 0.125, Y_P - w_p - 0.125, p_right + 0.125, Y_P + 0.125)
    vdd_well = (p_left - NW_HV, Y_P - w_p - NW_HV, p_right + NW_HV, rail[1] + NW_HV)
    dv.tap(c, "ntap", vdd_well[0] + NW_HV, rail[0], vdd_well[2] - NW_HV, rail[1], nwell=False)
    dv.rect(c, "nwell", *vdd_well)

    # Row P: the M1/M4 well
    m1d, m4d = mos["XM1"], mos["XM4"]
    if m1d.s != vdd or m4d.s != m1d.d:
        raise ValueError("XM1's source on VDD and XM4's source on XM1's drain (CB_TOP) are drawn")
    # Place it past row N's end, NW_HV_SPACE from the VDD well
    xw = max(vdd_well[2] + NW_HV_SPACE + NW_HV, n_right + 0.6)   # the well tap's left edge
    wt = (xw, Y_P - 0.45, xw + 0.41, Y_P + 0.15)
    x1 = xw + 0.41 + 0.4                      # XM1 (mirrored: gate pad on its right)
    m1 = draw("XM1", x1 + 0.58 + m1d.l, Y_P, mx=True, my=True)
    dv.rect(c, "met1", m1.S.left, m1.S.bottom, m1.S.right, rail[0] + 0.1)
    ch.pin(m1d.g, m1.G.center().x, m1.G.bottom)
    ch.pin(m1d.d, m1.D.center().x, m1.D.bottom)
    # XM1's drain (CB_TOP) strap runs left under the well tap
    stub = dv.rect(c, "met1", xw, m1.D.bottom, m1.D.right, m1.D.top)
    x4 = m1.diff.right + 0.5
    m4 = draw("XM4", x4, Y_P - 0.5, my=True)
    ch.pin(m4d.g, m4.G.center().x, m4.G.bottom)
    ch.pin(m4d.d, m4.D.center().x, m4.D.bottom)
    xs4 = m4.diff.right + 0.24                # XM4's source (CB_TOP) back down at its right
    dv.rect(c, "met1", m4.S.left, m4.S.bottom, xs4 + DROP_W / 2, m4.S.top)
    ch.pin(m4d.s, xs4, m4.S.top)
    dv.implant(c, "p", m1.diff.left - 0.125, m4.diff.bottom - 0.125, m4.diff.right + 0.125, Y_P + 0.125)
    dv.tap(c, "ntap", *wt, nwell=False)
    dv.rect(c, "met1", *wt)
    cb_well = (xw - NW_HV, m4.diff.bottom - NW_HV, m4.diff.right + NW_HV, wt[3] + NW_HV)
    dv.rect(c, "nwell", *cb_well)
    # the VDD rail's met1 runs on over XM1's source
    vdd_rail = dv.rect(c, "met1", X_LEFT, rail[0], m1.S.right, rail[1])
    # Join the well tap as the schematic says
    # The planted fault wells_to_vdd moves this jumper from CB_TOP up to VDD.
    if well == vdd:
        dv.rect(c, "met1", wt[0], wt[3] - 0.1, wt[2], rail[0] + 0.1)
    else:
        dv.rect(c, "met1", wt[0], stub.top - 0.1, wt[2], wt[1] + 0.1)

    # MS in its island
    # Place the island so that MS's gate drop lands on XM4's drain drop (VGATE), which comes down
    # over it. Placed under the M1/M4 well's drops, the gate drop met XM4's G4 drop.
    x_gate = m4.D.center().x
    x_ring = max(n_right + 0.2 + 0.185 + HVI_NW_SPACE + 0.1, x_gate - (DNW_IN + DNW_OUT) - 0.61 - 0.145)
    ring = db.DBox(x_ring, Y_N - 1.1, x_ring + HOLE_W + 2 * (DNW_IN + DNW_OUT),
                   Y_N - 1.1 + HOLE_H + 2 * (DNW_IN + DNW_OUT))
    dnw = ring.enlarged(-DNW_OUT, -DNW_OUT)
    hole = dnw.enlarged(-DNW_IN, -DNW_IN)
    for near in (vdd_well, cb_well):
        gap = max(near[0] - dnw.right, dnw.left - near[2], near[1] - dnw.top, dnw.bottom - near[3])
        if gap < DNW_NW_SPACE - 1e-9:
            raise ValueError(f"the deep n-well is {gap:.2f} um from an n-well; {DNW_NW_SPACE} needed")
    dv.rect(c, "dnwell", dnw.left, dnw.bottom, dnw.right, dnw.top)
    dv.rect(c, "nwell", ring.left, ring.bottom, hole.left, ring.top)
    dv.rect(c, "nwell", hole.right, ring.bottom, ring.right, ring.top)
    dv.rect(c, "nwell", hole.left, ring.bottom, hole.right, hole.bottom)
    dv.rect(c, "nwell", hole.left, hole.top, hole.right, ring.top)
    # MS 0.34 from the ring, its p-tap to its right, 0.13 from the ring
    xm = hole.left + 0.34 + 0.27                # room for the source's wrap at its left
    m_ms = dv.mos(c, "n", xm, hole.bottom + 0.34, ms.w, ms.l)
    dv.rect(c, "met1", xm - 0.27 - DROP_W / 2, m_ms.S.bottom, m_ms.S.right, m_ms.S.top)
    ch.pin(ms.s, xm - 0.27, m_ms.S.bottom)
    ch.pin(ms.d, m_ms.D.center().x, m_ms.D.top)
    if abs(m_ms.G.center().x - x_gate) > 1e-6:
        raise ValueError("the island left no room to meet XM4's drain drop: move it right")
    ch.pin(ms.g, x_gate, m_ms.G.top)
    body = dv.tap(c, "ptap", m_ms.diff.right + 0.27, m_ms.diff.bottom, hole.right - 0.13, m_ms.diff.top)
    ch.pin(ms.b, body.center().x, body.top)
    # the ring's n-tap on its right side, up to the VDD track
    ring_tap = dv.tap(c, "ntap", hole.right + 0.18, hole.bottom, ring.right - 0.18, hole.top, nwell=False)
    ch.pin(vdd, ring_tap.center().x, ring_tap.top)

    # VDD down to its track (XM5A's gate)
    x_vdd = X_LEFT + 0.45
    dv.rect(c, "met1", x_vdd - DROP_W / 2, ch.y[vdd] - 0.16, x_vdd + DROP_W / 2, rail[0] + 0.1)
    ch.drops.append((x_vdd, ch.y[vdd] - 0.16, rail[0], vdd))
    dv.stack(c, x_vdd, ch.y[vdd], "met1", "met2")
    ch.reach(vdd, x_vdd)
    # Ports on the left edge
    for net in ("VMON", "VBOT", "CLKS"):
        ch.reach(net, X_LEFT + 0.13)

    # CB right of the rows
    cb = sub["XCB"]
    if cb.model != "sky130_fd_pr__cap_mim_m3_1":
        raise ValueError("XCB is drawn as a cap_mim_m3_1")
    top_net, bot_net = cb.nets
    # Keep capm 1.6 um right of the top plate's stack (1.34 um from other met3)
    x_cap = max(n_right, xs4, ring.right) + 0.6 + 1.6
    y_cap = Y_N - 0.5
    cap = mm.mim(c, x_cap, y_cap, cb.params["w"], cb.params["l"])
    capm = db.DBox(*cap["capm"])
    # Top plate: stack to met4, met4 across
    x_t = capm.left - 1.6
    ch.reach(top_net, x_t)
    y_t = ch.y[top_net]
    st = dv.stack(c, x_t, y_t, "met2", "met4")
    m4box = db.DBox(*cap["met4"])
    dv.rect(c, "met4", st["met4"].left, y_t - 0.25, m4box.left + 0.5, y_t + 0.25)
    # Bottom plate: met3 tab, via2
    x_b = capm.left - 1.0
    ch.reach(bot_net, x_b + 0.1)
    y_b = ch.y[bot_net]
    plate = db.DBox(*cap["met3"])
    dv.rect(c, "met3", x_b - 0.25, y_b - 0.25, plate.left + 0.1, y_b + 0.25)
    dv.cuts(c, "via2", db.DBox(x_b - 0.2, y_b - 0.14, x_b + 0.2, y_b + 0.14), margin=0.04)

    ch.draw()
    # VSS rail under row N
    vss_box = dv.rect(c, "met1", X_LEFT, vss_rail[0], n_right + 0.2, vss_rail[1])
    dv.tap(c, "ptap", n_left - 0.3, vss_rail[0], n_right + 0.2, vss_rail[1])

    # hvi over all but the island
    # HVI_DIFF past the VSS rail's p-tap at the bottom and past row N at the sides
    hvi = db.DBox(min(n_left - 0.3, vdd_well[0]) - HVI_DIFF, vss_rail[0] - HVI_DIFF,
                  max(n_right + 0.2 + HVI_DIFF, cb_well[2]), max(vdd_well[3], cb_well[3]))
    keep_out = db.DBox(ring.left - HVI_NW_SPACE, hvi.bottom - 1, hvi.right + 1, ring.top + HVI_NW_SPACE)
    dbu = c.layout().dbu
    marker = db.Region(hvi.to_itype(dbu)) - db.Region(keep_out.to_itype(dbu))
    c.shapes(c.layout().layer(*DRAW["hvi"])).insert(marker)
    # Check diff/tap.22 here: signoff's decks don't hold it
    # sky130A_mr.drc has no rule for hvi around diffusion, and Magic reads hvi only as the kind of
    # the diffusion under it.
    ly = c.layout()
    difftap = db.Region()
    for name in ("diff", "tap"):
        difftap += db.Region(c.begin_shapes_rec(ly.layer(*DRAW[name])))
    short = marker.enclosing_check(difftap.merged(), round(0.18 / dbu))
    if not short.is_empty():
        where = short.bbox().to_dtype(dbu)
        raise ValueError(f"hvi encloses diffusion or tap by less than 0.18 um (diff/tap.22) in {where}")

    # Ports
    dv.label(c, "met1", db.DBox(X_LEFT, vdd_rail.bottom, X_LEFT + 0.4, vdd_rail.top), vdd)
    dv.label(c, "met1", db.DBox(X_LEFT, vss_box.bottom, X_LEFT + 0.4, vss_box.top), vss)
    for net in ("VMON", "VBOT", "CLKS"):
        b = ch.box[net]
        dv.label(c, "met2", db.DBox(b.left, b.bottom, b.left + 0.3, b.top), net)
    b = ch.box["VGATE"]
    dv.label(c, "met2", db.DBox(b.center().x - 0.15, b.bottom, b.center().x + 0.15, b.top), "VGATE")
    return c
