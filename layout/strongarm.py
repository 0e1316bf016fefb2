"""StrongARM latch layout"""

import klayout.db as db

from layout import devices as dv
from layout.netlist import read_subckt

SCHEMATIC = "cells/strongarm.spice"

# Channel lines under row C
# RG has two full-width lines, RGA and RG, one on each side of OUTN and OUTP, so that both outputs
# see the same neighbours. With one RG line OUTP had 1.7 fF to RG and OUTN 0.5 fF.
LINE_W = 0.28
LINES = {"DADB": -4.0, "RGA": -4.5, "OUTN": -5.0, "OUTP": -5.5, "RG": -6.0, "TG": -6.5, "CLK": -7.0}
DROP_W = 0.26
ROWC_Y0 = -1.6      # top of row C's centre diffusion (flipped pfets)
ROWC_Y0_HALF = -2.0  # top of XM3/XM4's diffusion (their sources are not VDD)
ROWF_Y = -8.8       # bottom of row F's diffusion
EDGE_X = 9.1        # half width of the cell (n-well edge)
TAP_X = 8.9         # outer edge of the side taps
TAP_W = 0.41


def _check(sub, name, d=None, g=None, s=None, b=None):
    dev = sub[name]
    for want, got, what in ((d, dev.d, "drain"), (g, dev.g, "gate"), (s, dev.s, "source"), (b, dev.b, "bulk")):
        if want is not None and want != got:
            raise ValueError(f"{SCHEMATIC}: {name}'s {what} is {got}, the drawing expects {want}")
    return dev


def _drop(cell, x, y_from, y_line):
    """met1 from a terminal at y_from to a met2 line at y_line, with a via1 on the line."""
    ext = 0.16 if y_line < y_from else -0.16
    dv.rect(cell, "met1", x - DROP_W / 2, y_from, x + DROP_W / 2, y_line - ext)
    dv.stack(cell, x, y_line, "met1", "met2")


def _line(cell, y, x1, x2):
    return dv.rect(cell, "met2", x1 - 0.13, y - LINE_W / 2, x2 + 0.13, y + LINE_W / 2)


def draw_strongarm(layout, schematic=SCHEMATIC):
    sub = read_subckt(schematic, "strongarm")
    c = layout.create_cell("strongarm")

    # check the schematic's nets
    m1 = _check(sub, "XM1", b="VDD")
    m2 = _check(sub, "XM2", b="VDD")
    inp, inn, tail, da, db_ = m1.g, m2.g, m1.s, m1.d, m2.d
    assert m2.s == tail and (m1.w, m1.l) == (m2.w, m2.l)
    vdd, vss = "VDD", "VSS"
    outn = _check(sub, "XM3", s=da, b=vdd).d
    outp = _check(sub, "XM4", s=db_, b=vdd).d
    _check(sub, "XM3", g=outp)
    _check(sub, "XM4", g=outn)
    _check(sub, "XM5", d=outn, g=outp, s=vss, b=vss)
    _check(sub, "XM6", d=outp, g=outn, s=vss, b=vss)
    rg = _check(sub, "XMR1", d=da, s=vss, b=vss).g
    _check(sub, "XMR2", d=db_, g=rg, s=vss, b=vss)
    _check(sub, "XMR3", d=outn, g=rg, s=vss, b=vss)
    _check(sub, "XMR4", d=outp, g=rg, s=vss, b=vss)
    tg = _check(sub, "XMT", d=tail, s=vdd, b=vdd).g
    clk = _check(sub, "XMAP", d=tg, s=vdd, b=vdd).g
    _check(sub, "XMAN", d=tg, g=clk, s=vss, b=vss)
    _check(sub, "XMBP", d=rg, g=clk, s=vdd, b=vdd)
    _check(sub, "XMBN", d=rg, g=clk, s=vss, b=vss)
    drawn = {"XM1", "XM2", "XM3", "XM4", "XM5", "XM6", "XMR1", "XMR2", "XMR3", "XMR4", "XMT", "XMAP",
             "XMAN", "XMBP", "XMBN"}
    missing = {d.name for d in sub.mos()} - drawn
    if missing:
        raise ValueError(f"{schematic}: devices the floorplan does not place: {sorted(missing)}")

    # draw the input pair
    # TAIL dummy, units A B B A A B B A of two fingers each, TAIL dummy
    wf, lp = m1.w / 8, m1.l
    net = {"A": (inp, da), "B": (inn, db_)}
    gates, sd = [tail], [tail]
    for u in "ABBAABBA":
        g, d = net[u]
        gates += [g, g]
        sd += [tail, d]
    gates.append(tail)
    sd += [tail, tail]
    pitch = dv.SD + lp
    total = len(gates) * pitch + dv.SD
    x0 = dv.snap(-total / 2)
    pair = dv.row(c, "p", x0, 0.0, wf, lp, gates, sd, {inp: "top", inn: "bottom", tail: "top"}, nwell=False)
    w = pair.w
    # run met2 lines over the diffusion
    yl = {"T2": 0.65, "DA": w / 2 - 0.575, "DB": w / 2 + 0.575, "T1": w - 0.65}
    lw = 0.6
    x_dav, x_dbv = -(TAP_X - 1.0), TAP_X - 1.0   # DA and DB leave on met2 verticals here
    for key in ("T1", "T2"):
        dv.rect(c, "met2", pair.sd[0].center().x - 0.2, yl[key] - lw / 2, pair.sd[-1].center().x + 0.2,
                yl[key] + lw / 2)
    first_a = min(i for i, n in enumerate(sd) if n == da)
    last_a = max(i for i, n in enumerate(sd) if n == da)
    first_b = min(i for i, n in enumerate(sd) if n == db_)
    last_b = max(i for i, n in enumerate(sd) if n == db_)
    # route DA and DB at equal lengths
    # DA runs from its vertical to the last A drain, and DB from the first A drain's place to its
    # vertical.
    assert first_a + last_a == len(sd) - 1 and first_b + last_b == len(sd) - 1
    dv.rect(c, "met2", x_dav - 0.15, yl["DA"] - lw / 2, pair.sd[last_a].center().x + 0.2, yl["DA"] + lw / 2)
    dv.rect(c, "met2", pair.sd[first_a].center().x - 0.2, yl["DB"] - lw / 2, x_dbv + 0.15, yl["DB"] + lw / 2)
    for i, n in enumerate(sd):
        s = pair.sd[i]
        xc = s.center().x
        keys = {tail: ("T1", "T2"), da: ("DA",), db_: ("DB",)}[n]
        for k in keys:
            dv.rect(c, "met1", xc - 0.13, yl[k] - 0.32, xc + 0.13, yl[k] + 0.32)
            for yy in (yl[k] - 0.235, yl[k] + 0.085):
                dv.rect(c, "via", xc - 0.075, yy, xc + 0.075, yy + 0.15)
    # tie the dummies' gates to TAIL
    for k, reg in ((0, 0), (1, len(sd) - 1)):
        head = pair.gate[tail][k]
        s = pair.sd[reg]
        li_x1, li_x2 = s.left + 0.03, s.right - 0.03
        dv.rect(c, "li1", min(li_x1, head.left), head.bottom, max(li_x2, head.right), head.top)
        dv.rect(c, "li1", li_x1, s.top - 0.2, li_x2, head.top)
    # extend INN's poly bar
    # Draw INN's bar over the same span as INP's, 0.21 um past the A fingers' endcaps, so that both
    # inputs carry equal poly.
    fa = [j for j, g in enumerate(gates) if g == inp]
    fb = [j for j, g in enumerate(gates) if g == inn]
    bar_b = pair.gate[inn][0]
    dv.rect(c, "poly", x0 + min(fa) * pitch + dv.SD, bar_b.bottom - 0.08, x0 + max(fa) * pitch + dv.SD + lp,
            bar_b.top + 0.08)
    assert min(fa) < min(fb) and max(fa) > max(fb)
    # strap both gates on met1
    gi, gn = pair.gate[inp][0], pair.gate[inn][0]
    sx1, sx2 = gi.left, gi.right
    assert abs((sx1 + sx2) / 2) < 0.01
    straps = {}
    for key, g in ((inp, gi), (inn, gn)):
        dv.rect(c, "li1", sx1, g.bottom, sx2, g.top)
        dv.cuts(c, "mcon", db.DBox(sx1, g.bottom, sx2, g.top), margin=0.0)
        straps[key] = dv.rect(c, "met1", sx1 - 0.06, g.bottom - 0.065, sx2 + 0.06, g.top + 0.065)
    # bring INP left and INN right on met3
    port = {}
    yi = straps[inp].center().y
    st = dv.stack(c, straps[inp].left + 0.19, yi, "met1", "met3")
    port[inp] = dv.rect(c, "met3", -EDGE_X, yi - 0.2, st["met3"].right, yi + 0.2)
    yn = straps[inn].center().y
    st = dv.stack(c, straps[inn].right - 0.19, yn, "met1", "met3")
    port[inn] = dv.rect(c, "met3", st["met3"].left, yn - 0.2, EDGE_X, yn + 0.2)

    # ring the pair with n-taps
    top_y1 = w + 0.85
    rail_d = (-1.26, -0.85)
    dv.tap(c, "ntap", -TAP_X, top_y1, TAP_X, top_y1 + TAP_W, nwell=False)
    dv.tap(c, "ntap", -TAP_X, rail_d[0], TAP_X, rail_d[1], nwell=False)
    vdd_top = dv.rect(c, "met1", -TAP_X, top_y1, TAP_X, top_y1 + TAP_W)
    dv.rect(c, "met1", -TAP_X, rail_d[0], TAP_X, rail_d[1])
    for sgn in (-1, 1):
        xa, xb = sorted((sgn * TAP_X, sgn * (TAP_X - TAP_W)))
        # Stop the strip's diffusion 0.3 um short of the rails so that its contacts keep their
        # spacing, and bridge the gaps with metal and implant.
        dv.tap(c, "ntap", xa, rail_d[1] + 0.3, xb, top_y1 - 0.3, nwell=False)
        dv.rect(c, "met1", xa, rail_d[0], xb, top_y1 + TAP_W)
        dv.implant(c, "n", xa - 0.125, rail_d[0] - 0.125, xb + 0.125, top_y1 + TAP_W + 0.125)

    # place row C, pfets with sources up
    def place(kind, name, x, y, nf, mx=False, my=False):
        d = sub[name]
        return dv.mos(c, kind, x, y, d.w / nf, d.l, nf=nf, mx=mx, my=my, nwell=False)

    xmt = place("p", "XMT", -0.935, ROWC_Y0, 2, my=True)
    xmap = place("p", "XMAP", -2.6, ROWC_Y0, 2, my=True)
    xmbp = place("p", "XMBP", 1.43, ROWC_Y0, 1, my=True)
    for m in (xmt, xmap, xmbp):           # sources onto the VDD rail
        dv.rect(c, "met1", m.S.left, m.S.bottom, m.S.right, rail_d[0] + 0.1)
    half = {}
    for sgn in (-1, 1):
        mx = sgn > 0
        name = "XM3" if sgn < 0 else "XM4"
        m3 = place("p", name, sgn * 7.3, ROWC_Y0_HALF, 2, mx=mx, my=True)
        xv = x_dav if sgn < 0 else x_dbv
        # run the source bar to the DA or DB vertical
        xa, xb = sorted((xv, m3.S.center().x))
        dv.rect(c, "met1", xa - 0.13, m3.S.bottom, xb, m3.S.top)
        dv.stack(c, xv, m3.S.center().y, "met1", "met2")
        half[sgn] = {"m3": m3}
    # add implant and n-well
    dv.implant(c, "p", -7.3 - 0.125, ROWC_Y0_HALF - sub["XM3"].w / 2 - 0.125, 7.3 + 0.125, ROWC_Y0 + 0.125)
    dv.rect(c, "nwell", -EDGE_X, -3.25, EDGE_X, top_y1 + TAP_W + 0.18)

    # draw the DA and DB verticals
    # Both span the same heights, so DA's runs up to DB's line as a stub.
    for xv in (x_dav, x_dbv):
        dv.rect(c, "met2", xv - 0.15, LINES["DADB"] - LINE_W / 2, xv + 0.15, yl["DB"] + lw / 2)

    # place row F, nfets with sources on the VSS rail
    for sgn in (-1, 1):
        mx = sgn > 0
        names = ("XMR1", "XMR3", "XM5") if sgn < 0 else ("XMR2", "XMR4", "XM6")
        for k, (name, xl) in enumerate(zip(names, (6.2, 5.2, 4.2))):
            half[sgn][name] = place("n", name, sgn * xl, ROWF_Y, 1, mx=mx)
    xman = place("n", "XMAN", -1.725, ROWF_Y, 1)
    xmbn = place("n", "XMBN", 2.95, ROWF_Y, 1, mx=True)
    dv.implant(c, "n", -6.2 - 0.125, ROWF_Y - 0.125, 6.2 + 0.125, ROWF_Y + 1.0 + 0.125)
    vss_y = (ROWF_Y - 0.8, ROWF_Y - 0.35)
    dv.tap(c, "ptap", -TAP_X, vss_y[0], TAP_X, vss_y[1])
    vss_rail = dv.rect(c, "met1", -TAP_X, vss_y[0], TAP_X, vss_y[1])
    for sgn in (-1, 1):
        xa, xb = sorted((sgn * TAP_X, sgn * (TAP_X - TAP_W)))
        dv.tap(c, "ptap", xa, vss_y[1] + 0.3, xb, -3.25 - 0.2)
        dv.rect(c, "met1", xa, vss_y[0], xb, -3.25 - 0.2)
        dv.implant(c, "p", xa - 0.125, vss_y[0] - 0.125, xb + 0.125, -3.25 - 0.2 + 0.125)
    nf_all = [half[s][n] for s in (-1, 1) for n in half[s] if n != "m3"] + [xman, xmbn]
    for m in nf_all:
        dv.rect(c, "met1", m.S.left, vss_y[1] - 0.1, m.S.right, m.S.bottom)

    # wire the channel
    def gx(m):
        return m.G.center().x

    def dx(m):
        return m.D.center().x

    L = LINES
    for sgn in (-1, 1):
        h = half[sgn]
        m3 = h["m3"]
        xr1 = h["XMR1" if sgn < 0 else "XMR2"]
        xr3 = h["XMR3" if sgn < 0 else "XMR4"]
        x5 = h["XM5" if sgn < 0 else "XM6"]
        own, other = (L["OUTN"], L["OUTP"]) if sgn < 0 else (L["OUTP"], L["OUTN"])
        _drop(c, dx(m3), m3.D.bottom, own)         # XM3 drain: OUTN (XM4: OUTP)
        _drop(c, gx(m3), m3.G.bottom, other)       # XM3 gate: OUTP
        _drop(c, dx(xr1), xr1.D.top, L["DADB"])    # XMR1 drain: DA
        _drop(c, gx(xr1), xr1.G.top, L["RGA"])      # XMR1 / XMR2 gates join the two RG lines
        dv.stack(c, gx(xr1), L["RG"], "met1", "met2")
        _drop(c, dx(xr3), xr3.D.top, own)
        _drop(c, gx(xr3), xr3.G.top, L["RG"])
        _drop(c, dx(x5), x5.D.top, own)
        _drop(c, gx(x5), x5.G.top, other)
        xv = x_dav if sgn < 0 else x_dbv
        xa, xb = sorted((xv, dx(xr1)))
        _line(c, L["DADB"], xa, xb)
    # cross-couple OUTN and OUTP
    lo = {}
    lo[outn] = _line(c, L["OUTN"], dx(half[-1]["m3"]), gx(half[1]["m3"]))
    lo[outp] = _line(c, L["OUTP"], gx(half[-1]["m3"]), dx(half[1]["m3"]))
    _line(c, L["RG"], gx(half[-1]["XMR1"]), gx(half[1]["XMR2"]))
    _line(c, L["RGA"], gx(half[-1]["XMR1"]), gx(half[1]["XMR2"]))
    # wire TG
    assert abs(gx(xmt) - dx(xman)) < 1e-6
    dv.rect(c, "met1", gx(xmt) - DROP_W / 2, xman.D.top - 0.1, gx(xmt) + DROP_W / 2, xmt.G.bottom)
    dv.stack(c, gx(xmt), L["TG"], "met1", "met2")
    _drop(c, dx(xmap), xmap.D.bottom, L["TG"])
    _line(c, L["TG"], dx(xmap), gx(xmt))
    # wire RG
    assert abs(dx(xmbp) - dx(xmbn)) < 1e-6
    dv.rect(c, "met1", dx(xmbp) - DROP_W / 2, xmbn.D.top - 0.1, dx(xmbp) + DROP_W / 2, xmbp.D.bottom)
    dv.stack(c, dx(xmbp), L["RG"], "met1", "met2")
    # wire CLK to the bottom edge
    _drop(c, gx(xmap), xmap.G.bottom, L["CLK"])
    _drop(c, gx(xmbp), xmbp.G.bottom, L["CLK"])
    _drop(c, gx(xman), xman.G.top, L["CLK"])
    _drop(c, gx(xmbn), xmbn.G.top, L["CLK"])
    _line(c, L["CLK"], gx(xmap), gx(xmbn))
    x_clk = 0.5
    clk_port = dv.rect(c, "met2", x_clk - 0.15, vss_y[0] - 0.3, x_clk + 0.15, L["CLK"])
    # raise TAIL to both lines on met3
    assert abs(dx(xmt)) < 1e-6
    dv.stack(c, 0.0, xmt.D.center().y, "met1", "met3")
    dv.rect(c, "met3", -0.25, xmt.D.center().y, 0.25, yl["T1"] + 0.3)
    for k in ("T1", "T2"):
        dv.stack(c, 0.0, yl[k], "met2", "met3")

    # label the ports
    dv.label(c, "met1", vdd_top, vdd)
    dv.label(c, "met1", vss_rail, vss)
    dv.label(c, "met3", db.DBox(port[inp].left, port[inp].bottom, port[inp].left + 0.4, port[inp].top), inp)
    dv.label(c, "met3", db.DBox(port[inn].right - 0.4, port[inn].bottom, port[inn].right, port[inn].top), inn)
    dv.label(c, "met2", db.DBox(clk_port.left, clk_port.bottom, clk_port.right, clk_port.bottom + 0.4), clk)
    x_on = -2.9
    dv.label(c, "met2", db.DBox(x_on - 0.2, lo[outn].bottom, x_on + 0.2, lo[outn].top), outn)
    dv.label(c, "met2", db.DBox(-x_on - 0.2, lo[outp].bottom, -x_on + 0.2, lo[outp].top), outp)
    return c
