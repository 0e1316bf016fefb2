"""MOSFETs, taps and vias drawn from layers"""

import math

import klayout.db as db

from layout.tech import DRAW, LABEL, PIN

GRID = 0.005

# Rule values (um)
SD = 0.29            # diffusion region between gates (and at the row's ends): 0.06 + licon + 0.06
CUT = 0.17           # licon, mcon
LICON_SP = 0.17
MCON_SP = 0.19
ENDCAP = 0.13        # poly past the diffusion
POLY_SP = 0.21
PLICON_DIFF = 0.235  # poly licon to (p) diffusion
NPC_ENC = 0.10
LI_ENC = 0.085       # li1 past licon on two opposite sides (rule 0.08)
M1_ENC = 0.03
M1_ENC2 = 0.06
IMP_ENC = 0.125
NW_ENC = 0.18
NW_MIN = 0.84
STRAP_GAP = 0.23     # diffusion edge to the near edge of a source/drain strap
STRAP_W = 0.30

CUTS = {
    # cut layer: (size, space, margin inside the box, (lower, upper) metal)
    "licon1": (0.17, 0.17, 0.06, ("diff", "li1")),
    "mcon": (0.17, 0.19, 0.06, ("li1", "met1")),
    "via": (0.15, 0.17, 0.085, ("met1", "met2")),
    "via2": (0.20, 0.20, 0.085, ("met2", "met3")),
    "via3": (0.20, 0.20, 0.09, ("met3", "met4")),
}
# Landing pad of a cut on each metal: half width, half height
# Each pad is legal alone: enclosure, directional enclosure, width and area.
PAD = {
    ("mcon", "li1"): (0.085, 0.17),
    ("mcon", "met1"): (0.115, 0.185),
    ("via", "met1"): (0.13, 0.16),
    ("via", "met2"): (0.13, 0.16),
    ("via2", "met2"): (0.14, 0.185),
    ("via2", "met3"): (0.245, 0.245),
    ("via3", "met3"): (0.245, 0.245),
    ("via3", "met4"): (0.245, 0.245),
}
METALS = ["li1", "met1", "met2", "met3", "met4"]
CUT_ABOVE = {"li1": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}


def snap(v):
    return round(v / GRID) * GRID


def snap_down(v):
    return math.floor(v / GRID + 1e-6) * GRID


def _layer(cell, name):
    return cell.layout().layer(*DRAW[name])


def rect(cell, layer, x1, y1, x2, y2):
    """One box on a drawing layer, in um; returns it as a DBox."""
    b = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(_layer(cell, layer)).insert(b)
    return b


def _cut_array(cell, layer, xs, ys):
    """Square cuts of `layer` at every (x, y) of the lower-left corners given; returns the array's
    outline (x1, y1, x2, y2)."""
    for cx in xs:
        for cy in ys:
            rect(cell, layer, cx, cy, cx + CUT, cy + CUT)
    return xs[0], ys[0], xs[-1] + CUT, ys[-1] + CUT


def _grid_positions(lo, hi, size, space, margin):
    """Lower edges of as many cuts as fit in [lo + margin, hi - margin], centred on the grid."""
    avail = (hi - margin) - (lo + margin)
    if avail < size - 1e-9:
        return []
    n = int(math.floor((avail - size) / (size + space) + 1e-9)) + 1
    used = n * size + (n - 1) * space
    start = lo + margin + snap_down((avail - used) / 2)
    return [snap(start + i * (size + space)) for i in range(n)]


def cuts(cell, layer, box, margin=None):
    """Fill box with an array of cuts of layer, margin (default the layer's) inside the box."""
    size, space, m, _ = CUTS[layer]
    if margin is not None:
        m = margin
    xs = _grid_positions(box.left, box.right, size, space, m)
    ys = _grid_positions(box.bottom, box.top, size, space, m)
    if not xs or not ys:
        raise ValueError(f"no room for a {layer} cut in {box}")
    for x in xs:
        for y in ys:
            rect(cell, layer, x, y, x + size, y + size)
    return len(xs) * len(ys)


def stack(cell, x, y, lo, hi, nx=1, ny=1):
    """Cuts and landing pads from metal lo up to metal hi, centred on (x, y); nx by ny cuts of each
    level. Returns {metal: DBox} for every metal from lo to hi."""
    i0, i1 = METALS.index(lo), METALS.index(hi)
    out = {}
    for i in range(i0, i1):
        m_lo, m_hi = METALS[i], METALS[i + 1]
        cut = CUT_ABOVE[m_lo]
        size, space, _, _ = CUTS[cut]
        wx = nx * size + (nx - 1) * space
        wy = ny * size + (ny - 1) * space
        x0 = snap(x - wx / 2)
        y0 = snap(y - wy / 2)
        for ix in range(nx):
            for iy in range(ny):
                cx = x0 + ix * (size + space)
                cy = y0 + iy * (size + space)
                rect(cell, cut, cx, cy, cx + size, cy + size)
        for m in (m_lo, m_hi):
            hx, hy = PAD[(cut, m)]
            ex, ey = hx - size / 2, hy - size / 2
            b = rect(cell, m, x0 - ex, y0 - ey, x0 + wx + ex, y0 + wy + ey)
            out[m] = out[m] + b if m in out else b
    return out


def wire(cell, layer, pts, w):
    """A Manhattan path through pts, width w, each segment extended by w/2 at its ends."""
    h = w / 2
    out = []
    for (x1, y1), (x2, y2) in zip(pts, pts[1:]):
        if abs(x1 - x2) > 1e-9 and abs(y1 - y2) > 1e-9:
            raise ValueError("wire segments must be horizontal or vertical")
        out.append(rect(cell, layer, min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h))
    return out


def nwell(cell, x1, y1, x2, y2):
    """An n-well box, grown about its centre to the 0.84 um minimum width."""
    if x2 - x1 < NW_MIN:
        c = (x1 + x2) / 2
        x1, x2 = c - NW_MIN / 2, c + NW_MIN / 2
    if y2 - y1 < NW_MIN:
        c = (y1 + y2) / 2
        y1, y2 = c - NW_MIN / 2, c + NW_MIN / 2
    return rect(cell, "nwell", x1, y1, x2, y2)


_nwell = nwell


def implant(cell, kind, x1, y1, x2, y2):
    """nsdm ("n") or psdm ("p") over a box."""
    return rect(cell, "nsdm" if kind == "n" else "psdm", x1, y1, x2, y2)


def label(cell, layer, box, text):
    """A port: the text on the metal's label purpose and a pin box on its pin purpose, over box
    (which must lie on drawn metal of that layer)."""
    ly = cell.layout()
    cell.shapes(ly.layer(*PIN[layer])).insert(box)
    c = box.center()
    cell.shapes(ly.layer(*LABEL[layer])).insert(db.DText(text, db.DTrans(c.x, c.y)))
    cell.shapes(ly.layer(*PIN[layer])).insert(db.DText(text, db.DTrans(c.x, c.y)))


class Pen:
    """Draws in a local frame: (u, v) -> (x0 + sx*u, y0 + sy*v), sx = -1 when mirrored in x."""

    def __init__(self, cell, x0, y0, mx=False, my=False):
        self.cell, self.x0, self.y0 = cell, x0, y0
        self.sx = -1 if mx else 1
        self.sy = -1 if my else 1

    def map(self, u, v):
        return self.x0 + self.sx * u, self.y0 + self.sy * v

    def box(self, u1, v1, u2, v2):
        x1, y1 = self.map(u1, v1)
        x2, y2 = self.map(u2, v2)
        return db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))

    def rect(self, layer, u1, v1, u2, v2):
        b = self.box(u1, v1, u2, v2)
        self.cell.shapes(_layer(self.cell, layer)).insert(b)
        return b


def _cut_column(pen, layer, u1, u2, v1, v2, margin_v):
    """One column of cuts (u1..u2 wide) between v1 and v2, margin_v inside; returns the v range
    of the cuts (first bottom, last top)."""
    size, space, _, _ = CUTS[layer]
    vs = _grid_positions(v1, v2, size, space, margin_v)
    if not vs:
        raise ValueError(f"no room for {layer} between {v1} and {v2}")
    for v in vs:
        pen.rect(layer, u1, v, u2, v + size)
    return vs[0], vs[-1] + size


class Row:
    pass


def row(cell, kind, x, y, w, l, gates, sd, contacts, mx=False, my=False, nwell=True):
    """A row of len(gates) fingers on one diffusion; returns a Row."""
    assert kind in ("n", "p")
    w, l = snap(w), snap(l)
    if w < 0.42 - 1e-9 or l < 0.15 - 1e-9:
        raise ValueError(f"w={w} l={l}: below the kit's 0.42 / 0.15 um")
    nf = len(gates)
    assert len(sd) == nf + 1
    pen = Pen(cell, x, y, mx, my)
    pitch = SD + l
    total = nf * pitch + SD
    r = Row()
    r.pen, r.w, r.l, r.nf, r.pitch, r.total, r.kind = pen, w, l, nf, pitch, total, kind
    r.gates, r.sd_nets = list(gates), list(sd)
    shapes = []
    r.diff = pen.rect("diff", 0, 0, total, w)
    shapes.append(pen.rect("nsdm" if kind == "n" else "psdm", -IMP_ENC, -IMP_ENC, total + IMP_ENC, w + IMP_ENC))
    if kind == "p" and nwell:
        u1, u2 = -NW_ENC, total + NW_ENC
        v1, v2 = -NW_ENC, w + NW_ENC
        if v2 - v1 < NW_MIN:
            v1, v2 = w / 2 - NW_MIN / 2, w / 2 + NW_MIN / 2
        shapes.append(pen.rect("nwell", u1, v1, u2, v2))
    # Contact the diffusion regions
    r.sd_local = []
    r.sd = []
    for i in range(nf + 1):
        u = i * pitch
        c1, c2 = _cut_column(pen, "licon1", u + 0.06, u + 0.23, 0, w, 0.06)
        l1, l2 = c1 - LI_ENC, c2 + LI_ENC
        pen.rect("li1", u + 0.06, l1, u + 0.23, l2)
        m1, m2 = _cut_column(pen, "mcon", u + 0.06, u + 0.23, l1, l2, 0.0)
        lo, hi = m1 - M1_ENC2, m2 + M1_ENC2
        if hi - lo < 0.37:
            c = (lo + hi) / 2
            lo, hi = c - 0.185, c + 0.185
        r.sd_local.append((u + 0.03, lo, u + 0.26, hi))
        r.sd.append(pen.rect("met1", u + 0.03, lo, u + 0.26, hi))
    # Tie the gates
    # Each side gets one poly bar for each cluster of neighbouring fingers that share a gate net.
    r.gate, r.gate_local = {}, {}
    for net, side in contacts.items():
        assert side in ("top", "bottom"), side
    poly_v = [[-ENDCAP, w + ENDCAP] for _ in range(nf)]
    for side in ("top", "bottom"):
        on = [j for j in range(nf) if contacts.get(gates[j]) == side]
        if not on:
            continue
        clusters = []
        for j in on:
            if clusters and gates[clusters[-1][-1]] == gates[j]:
                clusters[-1].append(j)
            else:
                clusters.append([j])
        split = len(on) < nf
        gap = (ENDCAP + POLY_SP + 0.08) if split else PLICON_DIFF
        c1 = w + gap if side == "top" else -gap - CUT
        c2 = c1 + CUT
        all_x = []
        prev = None
        for idx in clusters:
            net = gates[idx[0]]
            xs = []
            for j in idx:
                ug = j * pitch + SD
                uc = snap(ug + l / 2 - CUT / 2)
                xs.append(uc)
                pen.rect("licon1", uc, c1, uc + CUT, c2)
                if side == "top":
                    poly_v[j][1] = c2 + 0.08
                else:
                    poly_v[j][0] = c1 - 0.08
            b1 = min(min(j * pitch + SD for j in idx), xs[0] - 0.05)
            b2 = max(max(j * pitch + SD + l for j in idx), xs[-1] + CUT + 0.05)
            li = (xs[0] - LI_ENC, c1, xs[-1] + CUT + LI_ENC, c2)
            if prev is not None and (b1 - prev[0] < POLY_SP - 1e-9 or li[0] - prev[1] < 0.17 - 1e-9):
                raise ValueError(f"gate clusters too close on the {side} side (l={l})")
            prev = (b2, li[2])
            pen.rect("poly", b1, c1 - 0.08, b2, c2 + 0.08)
            all_x += xs
            r.gate_local.setdefault(net, []).append(li)
            r.gate.setdefault(net, []).append(pen.rect("li1", *li))
        pen.rect("npc", min(all_x) - NPC_ENC, c1 - NPC_ENC, max(all_x) + CUT + NPC_ENC, c2 + NPC_ENC)
    for j in range(nf):
        ug = j * pitch + SD
        pen.rect("poly", ug, poly_v[j][0], ug + l, poly_v[j][1])
    r.bbox = db.DBox()
    for s in shapes:
        r.bbox += s
    r.bbox += pen.box(-0.1, min(v[0] for v in poly_v) - 0.1, total + 0.1, max(v[1] for v in poly_v) + 0.1)

    def local(layer, u1, v1, u2, v2):
        b = pen.rect(layer, u1, v1, u2, v2)
        r.bbox += b
        return b
    r.local = local
    return r


class Mos:
    pass


def mos(cell, kind, x, y, w, l, nf=1, mx=False, my=False, nwell=True):
    """A MOSFET of nf fingers, each w wide; returns a Mos."""
    gates = ["G"] * nf
    sd = ["S" if i % 2 == 0 else "D" for i in range(nf + 1)]
    r = row(cell, kind, x, y, w, l, gates, sd, {"G": "top"}, mx=mx, my=my, nwell=nwell)
    w = r.w
    m = Mos()
    m.row, m.diff, m.sd = r, r.diff, r.sd
    s_lo, s_hi = -STRAP_GAP - STRAP_W, -STRAP_GAP
    d_lo, d_hi = w + STRAP_GAP, w + STRAP_GAP + STRAP_W
    for i, (u1, v1, u2, v2) in enumerate(r.sd_local):
        if sd[i] == "S":
            r.local("met1", u1, s_lo, u2, v2)
        else:
            r.local("met1", u1, v1, u2, d_hi)
    last_s = max(i for i in range(nf + 1) if sd[i] == "S")
    last_d = max(i for i in range(nf + 1) if sd[i] == "D")
    m.S = r.local("met1", r.sd_local[0][0], s_lo, r.sd_local[last_s][2], s_hi)
    m.D = r.local("met1", r.sd_local[1][0], d_lo, r.sd_local[last_d][2], d_hi)
    # Gate pad above region 0
    g1, gv1, g2, gv2 = r.gate_local["G"][0]
    pv1, pv2 = w + STRAP_GAP, w + STRAP_GAP + 0.37
    mv = pv1 + 0.10
    r.local("li1", 0.06, gv1, g2, gv2)
    r.local("li1", 0.06, gv1, 0.23, mv + CUT)
    r.local("mcon", 0.06, mv, 0.23, mv + CUT)
    m.G = r.local("met1", 0.03, pv1, 0.26, pv2)
    m.bbox = r.bbox
    m.w, m.l, m.nf, m.kind = r.w, r.l, nf, kind
    return m


def tap(cell, kind, x1, y1, x2, y2, nwell=True):
    """A contacted tap over the box; returns its met1 box."""
    assert kind in ("ptap", "ntap")
    x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
    horiz = (x2 - x1) >= (y2 - y1)
    short = (y2 - y1) if horiz else (x2 - x1)
    if short < 0.29 - 1e-9:
        raise ValueError("a tap needs 0.29 um across")
    rect(cell, "tap", x1, y1, x2, y2)
    imp = "psdm" if kind == "ptap" else "nsdm"
    rect(cell, imp, x1 - IMP_ENC, y1 - IMP_ENC, x2 + IMP_ENC, y2 + IMP_ENC)
    if kind == "ntap" and nwell:
        _nwell(cell, x1 - NW_ENC, y1 - NW_ENC, x2 + NW_ENC, y2 + NW_ENC)
    # Place licons 0.12 from the ends along the long side, 0.06 across
    if horiz:
        xs = _grid_positions(x1, x2, CUT, LICON_SP, 0.12)
        ys = _grid_positions(y1, y2, CUT, LICON_SP, 0.06)
    else:
        xs = _grid_positions(x1, x2, CUT, LICON_SP, 0.06)
        ys = _grid_positions(y1, y2, CUT, LICON_SP, 0.12)
    if not xs or not ys:
        raise ValueError("tap too short for a contact")
    cx1, cy1, cx2, cy2 = _cut_array(cell, "licon1", xs, ys)
    if horiz:
        li = rect(cell, "li1", cx1 - LI_ENC, cy1, cx2 + LI_ENC, cy2)
    else:
        li = rect(cell, "li1", cx1, cy1 - LI_ENC, cx2, cy2 + LI_ENC)
    mxs = _grid_positions(li.left, li.right, CUT, MCON_SP, 0.0)
    mys = _grid_positions(li.bottom, li.top, CUT, MCON_SP, 0.0)
    mx1, my1, mx2, my2 = _cut_array(cell, "mcon", mxs, mys)
    if horiz:
        a, b = mx1 - M1_ENC2, mx2 + M1_ENC2
        if b - a < 0.37:
            a, b = (a + b) / 2 - 0.185, (a + b) / 2 + 0.185
        return rect(cell, "met1", a, my1 - M1_ENC, b, my2 + M1_ENC)
    a, b = my1 - M1_ENC2, my2 + M1_ENC2
    if b - a < 0.37:
        a, b = (a + b) / 2 - 0.185, (a + b) / 2 + 0.185
    return rect(cell, "met1", mx1 - M1_ENC, a, mx2 + M1_ENC, b)
