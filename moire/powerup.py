"""Power-up row figures"""

import os
import pathlib
import sys

import numpy as np

from moire.waves import WaveError, crossings, read

# powerup.txt's vectors in the deck's order
NAMES = ["vddr", "vdd_lo", "clk_lo", "flag_lo", "vdd_hi", "clk_hi", "flag_hi"]
# Copies as figure suffix, the deck's level parameter, node suffix and the FLAG they must read
CASES = [("vmon1p0", "vmon_lo", "lo", 1), ("vmon1p45", "vmon_hi", "hi", 0)]
LEVELS = {"vmon_lo": 1.0, "vmon_hi": 1.45}    # V, as in the deck
TOLERANCE = 0.1            # of the copy's supply, around the rail FLAG must read
SETTLED = 1e-4             # of the run's supply, where VDD counts as settled
MIN_CYCLES_AFTER = 3       # periods past r2; the deck runs four


def settle_time(time, vddr, vdd):
    """The instant the ramp first comes within SETTLED of vdd; raises if it never does or overshoots."""
    if np.max(vddr) > vdd * (1 + 1e-3):
        raise WaveError(f"the supply ramp reaches {np.max(vddr):.4g} V, over the run's {vdd:.4g} V")
    reached = np.nonzero(vddr >= vdd * (1 - SETTLED))[0]
    if not len(reached):
        raise WaveError(f"the supply ramp never reaches {vdd:.4g} V (highest {np.max(vddr):.4g} V)")
    return float(time[reached[0]])


def clock_edges(time, clk, vdd, settled):
    """r1, r2: the first two rising edges of CLK (through vdd / 2) after `settled`."""
    rises = crossings(time, clk, vdd / 2, +1)
    rises = rises[rises > settled]
    if len(rises) < 2:
        raise WaveError(f"{len(rises)} rising CLK edge(s) after VDD settled at {settled * 1e6:.4g} us; need two")
    return float(rises[0]), float(rises[1])


def wrong(flag, supply, want):
    """True where FLAG is not within TOLERANCE x supply of the rail it must read (want 1 or 0)."""
    return np.abs(flag - want * supply) > TOLERANCE * supply


def last_wrong(time, flag, supply, want, r2):
    """The last instant at which FLAG is wrong, r2 itself judged by interpolation; None when never."""
    bad = wrong(flag, supply, want)
    last = float(time[np.nonzero(bad)[0][-1]]) if np.any(bad) else None
    if wrong(np.interp(r2, time, flag), np.interp(r2, time, supply), want) and (last is None or last < r2):
        last = r2
    return last


def judge(waves, vdd, min_cycles_after=MIN_CYCLES_AFTER):
    """flag_right, the settling time, and each copy's r2 and last wrong instant (None when never),
    from read()'s waves."""
    time, vddr = waves["vddr"]
    settled = settle_time(time, vddr, vdd)
    result = {"settled": settled, "start": float(time[0]), "r2": {}, "wrong_until": {}}
    right = True
    for case, _, node, want in CASES:
        t, clk = waves[f"clk_{node}"]
        flag, supply = waves[f"flag_{node}"][1], waves[f"vdd_{node}"][1]
        r1, r2 = clock_edges(t, clk, vdd, settled)
        if t[-1] < r2 + min_cycles_after * (r2 - r1):
            raise WaveError(f"{case}: the run ends at {t[-1] * 1e6:.4g} us, under {min_cycles_after} periods after r2 "
                            f"({r2 * 1e6:.4g} us)")
        until = last_wrong(t, flag, supply, want, r2)
        result["r2"][case], result["wrong_until"][case] = r2, until
        right = right and (until is None or until < r2)
    result["flag_right"] = int(right)
    return result


def _say(name, value):
    if not np.isfinite(value):
        raise WaveError(f"{name} has no value")
    print(f"{name} = {value:.6g}")


def main():
    # read the run
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError("SIGNOFF_DIR is not set: run this through signoff")
    vdd = float(os.environ["SIGNOFF_VDD"])
    result = judge(read(pathlib.Path(folder) / "powerup.txt", NAMES), vdd)

    # print the figures
    settled = result["settled"]
    print(f"flag_right = {result['flag_right']}")
    for case, _, _, _ in CASES:
        until = result["wrong_until"][case]
        if until is None:
            print(f"{case}: FLAG never wrong (the figure is the run's start)")
            until = result["start"]
        _say(f"flag_wrong_until_us_{case}", (until - settled) * 1e6)
    _say("r2_after_settle_us", (result["r2"][CASES[0][0]] - settled) * 1e6)


if __name__ == "__main__":
    try:
        main()
    except (WaveError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
