"""MIM capacitors and upper via stacks"""

import klayout.db as db

try:
    from .tech import DRAW
except ImportError:                # run as a script from layout/
    from tech import DRAW

GRID = 0.005                       # the kit's manufacturing grid (x.1b)

CAPM_MET3 = 0.14                   # capm.3: met3 enclosure of capm
CAPM_VIA3 = 0.14                   # capm.4: capm enclosure of via3 (Magic: contact 0.06 + 0.08)
CAPM_SPACE = 0.84                  # capm.2a
PLATE_SPACE = 1.2                  # capm.2b: between separate bottom plates
CAPM_OTHER_MET3 = 1.34             # Magic capm.11: capm to met3 of another plate
CAPM_OFF_VIA = 0.14                # capm.5 (via3 off capm), Magic capm.8 (via2: 0.1 + 0.04)

# Via levels with cut size, cut spacing and the sides of the square pads below and above
# Each pad is the larger of the decks' one-direction enclosure (via.5a, m2.5, via2.5, via3.5)
# taken all round and the metal's minimum area.
VIAS = {
    1: {"cut": "via", "size": 0.15, "space": 0.17, "lower": "met1", "upper": "met2", "pads": (0.32, 0.32)},
    2: {"cut": "via2", "size": 0.20, "space": 0.20, "lower": "met2", "upper": "met3", "pads": (0.37, 0.50)},
    3: {"cut": "via3", "size": 0.20, "space": 0.20, "lower": "met3", "upper": "met4", "pads": (0.50, 0.50)},
    4: {"cut": "via4", "size": 0.80, "space": 0.80, "lower": "met4", "upper": "met5", "pads": (1.18, 2.00)},
}


def snap(value):
    """The value on the manufacturing grid."""
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, x1, y1, x2, y2):
    """One rectangle on a drawing layer (a name of tech.DRAW), corners snapped to the grid."""
    x1, y1, x2, y2 = (snap(v) for v in (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
    cell.shapes(cell.layout().layer(*DRAW[layer])).insert(db.DBox(x1, y1, x2, y2))
    return (x1, y1, x2, y2)


def square(cell, layer, x, y, side):
    """A square centred at (x, y). The centre is snapped first, so that a 0.15 um cut keeps its size."""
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
    """Vias from met`low` to met`high` stacked at (x, y); returns each metal's largest pad by name."""
    sides = {}
    for level in range(low, high):
        spec = VIAS[level]
        square(cell, spec["cut"], x, y, spec["size"])
        for metal, side in zip((spec["lower"], spec["upper"]), spec["pads"]):
            sides[metal] = max(sides.get(metal, 0.0), side)
    return {metal: square(cell, metal, x, y, side) for metal, side in sides.items()}


def via3_array(w, l):
    """Centres of the via3 cuts that fit on a w x l capm, from its lower-left corner, at the minimum
    pitch."""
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
