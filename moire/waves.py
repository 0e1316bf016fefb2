"""Figures read off waveforms"""

import os
import pathlib
import sys

import numpy as np

TCLK0, TCLK = 0.25e-6, 1e-6   # the fixture's clock: first rising edge, period
# benches/ramp.sp: VMON from T_nominal + RAMP_ABOVE (held RAMP_START cycles) down to
# T_nominal - RAMP_BELOW and back, 1 mV a cycle (tests/test_waves.py reads the deck against these)
RAMP_ABOVE, RAMP_BELOW, RAMP_START, RAMP_SLOPE = 0.031, 0.010, 2, 0.001


class WaveError(RuntimeError):
    """The waveform file is missing, garbled, or does not hold what the measure needs."""


def read(path, names):
    """{name: (time, values)} from a wrdata file of len(names) vectors."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WaveError(f"{path} is not a table of numbers: {error}") from None
    if data.shape[1] != 2 * len(names) or data.shape[0] < 10:
        raise WaveError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows; expected {2 * len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path} holds a value that is not a number")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {name: (data[:, 2 * n], data[:, 2 * n + 1]) for n, name in enumerate(names)}


def crossings(time, value, level, edge):
    """Times where value crosses level, rising (edge = +1) or falling (edge = -1), interpolated."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[(value[index + 1] > value[index]) == (edge > 0)]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def ramp_cycle(time, flag, vmon, vdd, start, turn, tclk0=TCLK0, tclk=TCLK, edge_ns=10):
    """Judge one fall-and-rise ramp of VMON (falling from `start` to `turn`, rising after it).

    Returns (cycle_ok, trip, release): cycle_ok is 1 when FLAG rises exactly once while VMON falls,
    falls exactly once while it rises, and otherwise stays within 10 % of its rail from `start` on.
    trip and release are VMON at the sample (CLK's rising edge) whose decision moved FLAG; nan
    where there is no such edge.
    """
    keep = time >= start
    time, flag, vmon = time[keep], flag[keep], vmon[keep]
    ups, downs = crossings(time, flag, vdd / 2, +1), crossings(time, flag, vdd / 2, -1)
    ok = (len(ups) == 1 and len(downs) == 1 and ups[0] < turn <= downs[0])

    def sample(when):
        edge = tclk0 + np.floor((when - tclk0) / tclk) * tclk   # the last rising edge before the decision
        return float(np.interp(edge, time, vmon))

    trip = sample(ups[0]) if len(ups) == 1 else float("nan")
    release = sample(downs[0]) if len(downs) == 1 else float("nan")
    if ok:
        expected = np.where((time > ups[0]) & (time < downs[0]), vdd, 0.0)
        near = np.zeros(len(time), bool)
        for edge in (ups[0], downs[0]):
            near |= np.abs(time - edge) < edge_ns * 1e-9
        ok = bool(np.all(np.abs(flag - expected)[~near] <= 0.1 * vdd))
    return int(ok), trip, release


def track_windows(time, ph1, ph1e, vdd, settle=20e-9):
    """(start, end) of each track phase: from PH1's rise + settle to PH1E's fall (the sample)."""
    rises, falls = crossings(time, ph1, vdd / 2, +1), crossings(time, ph1e, vdd / 2, -1)
    windows = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            windows.append((rise + settle, later[0]))
    return windows


def least_in(time, value, windows):
    """The least value over the windows, and the window's start where it occurs."""
    best, where = np.inf, None
    for start, end in windows:
        inside = (time >= start) & (time <= end)
        if not np.any(inside):
            raise WaveError(f"no time point between {start:.4g} and {end:.4g} s")
        low = value[inside].min()
        if low < best:
            best, where = low, start
    if where is None:
        raise WaveError("no track window in the waveform")
    return float(best), where


# ---- SOA of the bootstrap devices ------------------------------------------------------------

# each device's rating across its gate oxide and from drain to source, by its model
RATINGS = {
    "sky130_fd_pr__nfet_01v8": 1.98, "sky130_fd_pr__pfet_01v8": 1.98,    # 1.8 V devices at the top of the supply range
    "sky130_fd_pr__nfet_g5v0d10v5": 5.5, "sky130_fd_pr__pfet_g5v0d10v5": 5.5,
}
JUNCTION_LIMIT = 5.5    # V, the kit's 5.5 V diode rating (diode_pw2nd_05v5, diode_pd2nw_05v5)
CHANNEL_ON = 0.6        # V of gate overdrive past source or drain, beyond which the channel is inverted
BOOTSTRAP = pathlib.Path(__file__).resolve().parent.parent / "cells" / "bootstrap.spice"


def cell_devices(path=BOOTSTRAP, name="bootstrap"):
    """(name, kind, drain, gate, source, bulk, rating) of every MOSFET of the subcircuit, as the
    schematic gives it: the leading X dropped from the name, nets in lower case (the soa bench's
    column names). A MOSFET of a model without a rating raises."""
    # import here, so that the ramp and boot measures do not need the layout package
    from layout.netlist import read_subckt

    try:
        sub = read_subckt(str(path), name)
    except (OSError, KeyError, ValueError) as error:
        raise WaveError(f"no devices read from {path}: {error}") from None
    devices = []
    for d in sub.mos():
        if d.model not in RATINGS:
            raise WaveError(f"{path}: {d.name} is a {d.model}, which has no rating here")
        label = d.name[1:] if d.name.upper().startswith("X") else d.name
        devices.append((label.upper(), d.kind, *(net.lower() for net in (d.d, d.g, d.s, d.b)), RATINGS[d.model]))
    if not devices:
        raise WaveError(f"{path}: no MOSFET in {name}")
    return devices


def soa(nodes, devices=None, junction=JUNCTION_LIMIT, on=CHANNEL_ON):
    """The worst margin over devices and time: (margin in V, device, which voltage).

    nodes maps a node name to its voltage array (one time base); devices are cell_devices() tuples
    (the bootstrap's, read from its schematic, by default). |Vgs|, |Vgd|, |Vds| are held to the
    device's rating always, |Vgb| only while the channel is off, and the reverse bias of each
    source and drain junction to `junction`.
    """
    if devices is None:
        devices = cell_devices()
    worst = (np.inf, "", "")
    for name, kind, d, g, s, b, oxide in devices:
        try:
            vd, vg, vs, vb = (np.asarray(nodes[n]) for n in (d, g, s, b))
        except KeyError as error:
            raise WaveError(f"no waveform of node {error} for {name}") from None
        sign = 1 if kind == "n" else -1
        channel_on = np.maximum(sign * (vg - vs), sign * (vg - vd)) > on
        checks = {"Vgs": (np.abs(vg - vs), oxide), "Vgd": (np.abs(vg - vd), oxide), "Vds": (np.abs(vd - vs), oxide),
                  "Vgb (off)": (np.where(channel_on, 0, np.abs(vg - vb)), oxide),
                  "Vdb": (sign * (vd - vb), junction), "Vsb": (sign * (vs - vb), junction)}
        for what, (value, limit) in checks.items():
            margin = limit - float(np.max(value))
            if margin < worst[0]:
                worst = (margin, name, what)
    return worst


# ---- the benches' post scripts ---------------------------------------------------------------

def _folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError("SIGNOFF_DIR is not set: run this through signoff")
    return pathlib.Path(folder)


def _say(name, value):
    if not np.isfinite(value):
        raise WaveError(f"{name} has no value")
    print(f"{name} = {value:.6g}")


def post_ramp():
    code, vdd = int(float(os.environ["SIGNOFF_TRIM_CODE"])), float(os.environ["SIGNOFF_VDD"])
    waves = read(_folder() / "ramp.txt", ["flag", "vmon"])
    time, flag = waves["flag"]
    vmon = waves["vmon"][1]
    nominal = 0.6 * (304 + code) / 168
    fall_cycles = round((RAMP_ABOVE + RAMP_BELOW) / RAMP_SLOPE)
    turn = TCLK0 + (RAMP_START + fall_cycles) * TCLK          # the ramp's lowest point (benches/ramp.sp)
    ok, trip, release = ramp_cycle(time, flag, vmon, vdd, start=TCLK0 + RAMP_START * TCLK, turn=turn)
    print(f"cycle_ok = {ok}")
    if np.isfinite(trip):
        _say("trip_mv", trip * 1e3)
        _say("trip_offset_mv", (trip - nominal) * 1e3)
    if np.isfinite(release):
        _say("release_mv", release * 1e3)


def post_boot():
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves = read(_folder() / "boot.txt", ["vgate", "vmon", "ph1", "ph1e"])
    time, vgate = waves["vgate"]
    vmon, ph1, ph1e = waves["vmon"][1], waves["ph1"][1], waves["ph1e"][1]
    windows = track_windows(time, ph1, ph1e, vdd)
    drive = vgate - vmon
    least, _ = least_in(time, drive, windows)
    _say("drive_min_v", least)
    for level in (0.0, 0.5, 1.0, 1.5):
        mine = [w for w in windows if abs(np.interp(w[1], time, vmon) - level) < 0.02]
        if not mine:
            raise WaveError(f"no track phase with VMON at {level} V")
        _say(f"drive_v_vmon{level:g}".replace(".", "p"), least_in(time, drive, mine)[0])


# the columns of benches/soa.sp's soa.txt: the bootstrap's nets, CLKS being the core's PH1
SOA_NODES = ["vdd", "vss", "vmon", "vbot", "vgate", "cb_top", "cb_bot", "g4", "n5", "clks", "clksb", "g5", "g5b"]


def post_soa():
    waves = read(_folder() / "soa.txt", SOA_NODES)
    margin, device, what = soa({name: waves[name][1] for name in SOA_NODES})
    print(f"worst device: {device}, {what}")
    _say("worst_margin_v", margin)


def run_post(module, posts, argv):
    """Run the post script that argv names; 1 when its waveform is missing or garbled."""
    if len(argv) != 1 or argv[0] not in posts:
        print(f"usage: python3 -m {module} {{{'|'.join(posts)}}}", file=sys.stderr)
        return 2
    try:
        posts[argv[0]]()
    except (WaveError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv):
    return run_post("moire.waves", {"ramp": post_ramp, "boot": post_boot, "soa": post_soa}, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
