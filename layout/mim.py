"""MIM capacitors and via stacks of the upper metals, drawn from layers with klayout.db (sky130A).

API (all coordinates and sizes in um; every function draws into a klayout.db.Cell and returns boxes
as (x1, y1, x2, y2) tuples in um):

    box(cell, layer, x1, y1, x2, y2)       one rectangle on a drawing layer of layout/tech.py
                                           ("met3", "capm", ...); returns the box
    via(cell, level, x, y)                 one cut of via `level` (1: met1-met2, 2: met2-met3,
                                           3: met3-met4, 4: met4-met5) centred at (x, y), with a pad
                                           of the metal below and above that meets the kit's
                                           enclosures and minimum areas; returns
                                           {"cut": box, "lower": box, "upper": box}
    stack(cell, x, y, low, high)           the vias from met`low` up to met`high` stacked at (x, y)
                                           (sky130 stacks via..via4); returns {"metN": pad box}
    mim(cell, x, y, w, l, via3=True)       a sky130_fd_pr__cap_mim_m3_1 of w x l um of capm with its
                                           lower-left corner at (x, y): its met3 bottom plate with
                                           the kit's enclosure, the via3 array on capm and met4
                                           over it; returns {"capm", "met3", "met4"} (met4 is None
                                           with via3=False, for a caller that draws its own top
                                           contact)

Rules used (the kit's KLayout deck sky130A_mr.drc and Magic's sky130A.tech, which signoff runs):
capm >= 1.0 wide, 0.84 apart (capm.1, capm.2a); met3 encloses capm by 0.14 (capm.3); separate
bottom plates 1.2 apart, and other met3 1.34 from capm (capm.2b, Magic capm.11); capm encloses
via3 by 0.14 and a via3 off capm stays 0.14 from it (capm.4, capm.5); a via2 stays 0.14 from capm
(Magic capm.8: contact 0.1). A MIM's first pin in LVS is its capm (top plate), the second its met3.
"""

import klayout.db as db

try:
    from .tech import DRAW
except ImportError:                # layout/ on sys.path, as its scripts run
    from tech import DRAW

GRID = 0.005                       # the kit's manufacturing grid (x.1b)

CAPM_MET3 = 0.14                   # capm.3: met3 enclosure of capm
CAPM_VIA3 = 0.14                   # capm.4: capm enclosure of via3 (Magic: contact 0.06 + 0.08)
CAPM_SPACE = 0.84                  # capm.2a
PLATE_SPACE = 1.2                  # capm.2b: between separate bottom plates
CAPM_OTHER_MET3 = 1.34             # Magic capm.11: capm to met3 of another plate
CAPM_OFF_VIA = 0.14                # capm.5 (via3 off capm), Magic capm.8 (via2: 0.1 + 0.04)

# Via levels: cut size, cut spacing, (pad of the metal below, pad of the metal above) as the side
# of a square pad centred on the cut. Each pad is the larger of the two-sided enclosure that the
# decks ask in one direction (via.5a, m2.5, via2.5, via3.5) all round and the metal's minimum area.
VIAS = {
    1: {"cut": "via", "size": 0.15, "space": 0.17, "lower": "met1", "upper": "met2", "pads": (0.32, 0.32)},
    2: {"cut": "via2", "size": 0.20, "space": 0.20, "lower": "met2", "upper": "met3", "pads": (0.37, 0.50)},
    3: {"cut": "via3", "size": 0.20, "space": 0.20, "lower": "met3", "upper": "met4", "pads": (0.50, 0.50)},
    4: {"cut": "via4", "size": 0.80, "space": 0.80, "lower": "met4", "upper": "met5", "pads": (1.18, 2.00)},
}


def snap(value):
    """value on the manufacturing grid."""
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, x1, y1, x2, y2):
    """One rectangle on a drawing layer (a name of tech.DRAW), corners snapped to the grid."""
    x1, y1, x2, y2 = (snap(v) for v in (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
    cell.shapes(cell.layout().layer(*DRAW[layer])).insert(db.DBox(x1, y1, x2, y2))
    return (x1, y1, x2, y2)


def square(cell, layer, x, y, side):
    """A square of the given side centred at (x, y); the centre snapped first, so that a 0.15 um
    cut keeps its size."""
    x, y, half = snap(x), snap(y), side / 2
    return box(cell, layer, x - half, y - half, x + half, y + half)


def via(cell, level, x, y):
    """One via cut centred at (x, y) with its lower and upper metal pads."""
    spec = VIAS[level]
    lower, upper = spec["pads"]
    return {"cut": square(cell, spec["cut"], x, y, spec["size"]),
            "lower": square(cell, spec["lower"], x, y, lower),
            "upper": square(cell, spec["upper"], x, y, upper)}


def stack(cell, x, y, low, high):
    """Vias from met`low` to met`high` stacked at (x, y); returns each metal's pad by name (the
    larger pad where two vias meet on one metal)."""
    sides = {}
    for level in range(low, high):
        spec = VIAS[level]
        square(cell, spec["cut"], x, y, spec["size"])
        for metal, side in zip((spec["lower"], spec["upper"]), spec["pads"]):
            sides[metal] = max(sides.get(metal, 0.0), side)
    return {metal: square(cell, metal, x, y, side) for metal, side in sides.items()}


def via3_array(w, l):
    """Centres of the via3 cuts that fit on a w x l capm with the kit's enclosure (relative to its
    lower-left corner): a grid at the minimum pitch, centred."""
    size, space = VIAS[3]["size"], VIAS[3]["space"]
    pitch = size + space

    def centres(extent):
        count = max(1, int((extent - 2 * CAPM_VIA3 + space) / pitch + 1e-9))
        first = (extent - (count * size + (count - 1) * space)) / 2 + size / 2
        return [first + k * pitch for k in range(count)]

    return [(cx, cy) for cx in centres(w) for cy in centres(l)]


def mim(cell, x, y, w, l, via3=True):
    """A cap_mim_m3_1 of w x l um of capm at (x, y): capm, the met3 bottom plate, via3s and met4."""
    if w < 1.0 or l < 1.0:
        raise ValueError(f"capm of {w} x {l} um: the kit asks at least 1.0 um (capm.1)")
    out = {"capm": box(cell, "capm", x, y, x + w, y + l),
           "met3": box(cell, "met3", x - CAPM_MET3, y - CAPM_MET3, x + w + CAPM_MET3, y + l + CAPM_MET3),
           "met4": None}
    if via3:
        centres = via3_array(w, l)
        half = VIAS[3]["size"] / 2
        for cx, cy in centres:
            square(cell, "via3", x + cx, y + cy, VIAS[3]["size"])
        # met4 over the cuts: their extent plus 0.065 (m4.3), and at least the minimum area (m4.4a)
        xs, ys = [x + cx for cx, _ in centres], [y + cy for _, cy in centres]
        x1, x2 = min(xs) - half - 0.065, max(xs) + half + 0.065
        y1, y2 = min(ys) - half - 0.065, max(ys) + half + 0.065
        grow = max(0.0, (0.5 - (x2 - x1)) / 2), max(0.0, (0.5 - (y2 - y1)) / 2)
        out["met4"] = box(cell, "met4", x1 - grow[0], y1 - grow[1], x2 + grow[0], y2 + grow[1])
    return out
