"""Datasheet figures at the ports"""

import os
import sys

import numpy as np

from .waves import WaveError, crossings, read, run_post, _folder, _say, TCLK0, TCLK

DECISION_WINDOW = 100e-9     # FLAG's edge must follow CLK's falling edge within this
READ_AFTER = 200e-9          # FLAG read this long after a decision, as the benches read it
SAMPLE_LEAD = 2e-9           # VMON read this long before CLK's rising edge, the sample


def charge(time, current, start, end):
    """Charge delivered by a source over [start, end]: minus the integral of the current that
    ngspice reports through it (positive into its + node)."""
    if start < time[0] or end > time[-1]:
        raise WaveError(f"the window {start:.4g}..{end:.4g} s lies outside the waveform")
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    i = np.interp(t, time, current)
    return -float(np.sum((i[1:] + i[:-1]) / 2 * np.diff(t)))


def flag_delays(time, clk, flag, vdd, skip=1):
    """(rise delays, fall delays) from each CLK falling edge to the FLAG edge it causes, skipping
    the first `skip` decisions; a decision that leaves FLAG as it was counts in neither."""
    falls = crossings(time, clk, vdd / 2, -1)[skip:]
    ups, downs = crossings(time, flag, vdd / 2, +1), crossings(time, flag, vdd / 2, -1)
    rise, fall = [], []
    for edge in falls:
        for found, out in ((ups, rise), (downs, fall)):
            after = found[(found > edge) & (found < edge + DECISION_WINDOW)]
            if len(after):
                out.append(float(after[0] - edge))
    return rise, fall


def decisions(time, clk, flag, vdd, count):
    """FLAG read READ_AFTER each of the first `count` CLK falling edges, as 0 or 1."""
    falls = crossings(time, clk, vdd / 2, -1)
    if len(falls) < count:
        raise WaveError(f"{len(falls)} CLK falling edges, {count} needed")
    values = np.interp(falls[:count] + READ_AFTER, time, flag)
    if np.any((values > 0.1 * vdd) & (values < 0.9 * vdd)):
        raise WaveError(f"FLAG is between the rails when read: {values}")
    return [int(v > vdd / 2) for v in values]


def first_right(flags, expected):
    """The first decision (from 1) from which every FLAG is the expected one; len + 1 if none."""
    first = len(flags) + 1
    for n in range(len(flags), 0, -1):
        if flags[n - 1] != expected:
            break
        first = n
    return first


def slope(time, value, start, end):
    """Least-squares slope of value over [start, end] (units per second)."""
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 3:
        raise WaveError(f"fewer than 3 points between {start:.4g} and {end:.4g} s")
    return float(np.polyfit(time[inside], value[inside], 1)[0])


# ---- the benches' post scripts ---------------------------------------------------------------

def post_ports():
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = ["clk", "flag", "vmon", "i_vmon", "i_vref"]
    waves = read(_folder() / "ports.txt", names)
    time = waves["clk"][0]
    v = {name: waves[name][1] for name in names}

    # FLAG after CLK's fall
    flags = decisions(time, v["clk"], v["flag"], vdd, 7)
    if flags[1:7] != [1, 0, 1, 0, 1, 0]:
        raise WaveError(f"FLAG did not follow the alternating VMON: {flags[1:7]}")
    rise, fall = flag_delays(time, v["clk"], v["flag"], vdd)
    if len(rise) < 3 or len(fall) < 3:
        raise WaveError(f"{len(rise)} FLAG rises and {len(fall)} falls after CLK's falling edges")
    _say("flag_rise_ns", max(rise) * 1e9)
    _say("flag_fall_ns", max(fall) * 1e9)

    # charge in the third cycle at each level
    for volts, name, k in ((1.5, "1v5", 8), (1.0, "1v0", 11)):
        start, end = TCLK0 + (k + 0.69) * TCLK, TCLK0 + (k + 1.69) * TCLK
        _say(f"vmon_charge_pc_{name}", charge(time, v["i_vmon"], start, end) * 1e12)
        _say(f"vref_charge_pc_{name}", charge(time, v["i_vref"], start, end) * 1e12)
        inside = (time >= start) & (time <= end)
        _say(f"vmon_dip_mv_{name}", (volts - v["vmon"][inside].min()) * 1e3)
        sample = TCLK0 + (k + 1) * TCLK - SAMPLE_LEAD
        _say(f"vmon_error_uv_{name}", (volts - float(np.interp(sample, time, v["vmon"]))) * 1e6)


def post_clkstop():
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = ["clk", "x", "y", "vgate", "vmon", "ph1", "ph2"]
    waves = read(_folder() / "clkstop.txt", names)
    time = waves["clk"][0]
    v = {name: waves[name][1] for name in names}
    rises, falls = crossings(time, v["clk"], vdd / 2, +1), crossings(time, v["clk"], vdd / 2, -1)
    if len(rises) < 2 or len(falls) < 1:
        raise WaveError("the stretched cycle has no rising, falling and rising CLK edge")
    rise, fall = rises[0], falls[falls > rises[0]][0]
    after = rises[rises > fall]
    if not len(after):
        raise WaveError("no CLK rising edge after the long low phase")

    # CLK high: X and Y float
    high = (rise + 1e-6, fall - 1e-6)
    inside = (time >= high[0]) & (time <= high[1])
    if v["ph2"][inside].min() < 0.9 * vdd:
        raise WaveError("PH2 is not high through the long high phase")
    xy = v["x"] - v["y"]
    _say("high_us", (fall - rise) * 1e6)
    _say("xy_drift_uv_per_us", slope(time, xy, *high))   # V/s is uV/us
    _say("xy_change_uv", (np.interp(high[1], time, xy) - np.interp(high[0], time, xy)) * 1e6)

    # CLK low: CB alone drives MS's gate
    low = (fall + 1e-6, after[0] - 1e-6)
    inside = (time >= low[0]) & (time <= low[1])
    if v["ph1"][inside].min() < 0.9 * vdd:
        raise WaveError("PH1 is not high through the long low phase")
    drive = v["vgate"] - v["vmon"]
    _say("low_us", (after[0] - fall) * 1e6)
    _say("drive_start_v", float(np.interp(low[0], time, drive)))
    _say("drive_end_v", float(np.interp(low[1], time, drive)))
    _say("drive_droop_mv_per_us", -slope(time, drive, *low) * 1e-3)   # V/s to mV/us


def post_firstflag():
    vdd = float(os.environ["SIGNOFF_VDD"])
    level = float(os.environ.get("SIGNOFF_VMON_LEVEL", "0"))
    waves = read(_folder() / "firstflag.txt", ["clk", "flag"])
    time, clk = waves["clk"]
    flags = decisions(time, clk, waves["flag"][1], vdd, 4)
    expected = 1 if level < 1.15 else 0
    if 1.15 <= level <= 1.25:
        raise WaveError(f"VMON {level} V lies too near the trip point for a known answer")
    for n, value in enumerate(flags, 1):
        print(f"flag_decision{n} = {value}")
    _say("first_right_decision", first_right(flags, expected))


def main(argv):
    return run_post("moire.datasheet", {"ports": post_ports, "clkstop": post_clkstop, "firstflag": post_firstflag}, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
