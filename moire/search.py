"""Search procedures of the benches"""

import math


class SearchError(RuntimeError):
    """The search could not stand: its bracket does not hold the point, or an entry failed."""


def find_trip(step, lo, hi, steps, wider=None):
    """T, the VMON level at which FLAG rises on a falling VMON, by bisection with HYST_EN = 0.

    The bracket lo .. hi is where T is known to lie; its ends are not tried first. An end is tried
    only when the search never left it (every decision went one way), and must then read as a
    bracket's end must (lo: FLAG = 1, hi: FLAG = 0). If it does not, T lies outside: the search
    is made again over `wider`, a tuple (lo, hi, steps), or fails when there is none.
    Returns the middle of the last bracket: its width is (hi - lo) / 2**steps.
    """
    if not lo < hi or steps < 1:
        raise SearchError(f"empty bracket {lo!r} .. {hi!r} or no steps ({steps!r})")
    a, b = lo, hi
    for _ in range(steps):
        mid = (a + b) / 2
        if step(mid, hyst=0):
            a = mid
        else:
            b = mid
    missed = None
    if a == lo and not step(lo, hyst=0):
        missed = f"VMON = {lo:.5f} V reads FLAG = 0: the trip point is below the bracket"
    elif b == hi and step(hi, hyst=0):
        missed = f"VMON = {hi:.5f} V reads FLAG = 1: the trip point is above the bracket"
    if missed:
        if wider is None:
            raise SearchError(missed)
        return find_trip(step, *wider)
    return (a + b) / 2


def released(step, level, trip, below=0.060, entry=2):
    """Whether FLAG releases at `level`, entered from FLAG = 1 (`entry` cycles at trip - below)."""
    if entry < 1:
        raise SearchError(f"entry = {entry!r}: the release search needs at least one cycle below the trip point")
    for _ in range(entry):
        flag = step(trip - below, hyst=1)
    if not flag:
        raise SearchError(f"FLAG stayed 0 at {trip - below:.5f} V, {below * 1e3:.0f} mV below the trip point")
    return not step(level, hyst=1)


def find_release(step, trip, low, high, steps, below=0.060, entry=2, wider=None):
    """R, the VMON level at which FLAG falls on a rising VMON, with HYST_EN = 1.

    The bracket is trip + low .. trip + high (low >= 0), where R is known to lie; as in find_trip
    an end is tried only when the search never left it (low must hold FLAG, high release it), and
    a miss repeats the search over `wider`, a tuple (low, high, steps), or fails. A release at the
    trip point itself is a failure: no hysteresis.
    """
    if not 0 <= low < high or steps < 1:
        raise SearchError(f"empty release bracket {low!r} .. {high!r} or no steps ({steps!r})")
    a, b = trip + low, trip + high
    for _ in range(steps):
        mid = (a + b) / 2
        if released(step, mid, trip, below, entry):
            b = mid
        else:
            a = mid
    missed = None
    if a == trip + low and released(step, a, trip, below, entry):
        missed = (f"FLAG released at the trip point {a:.5f} V: no hysteresis" if low == 0 else
                  f"FLAG released at {a:.5f} V: the release point is below the bracket")
    elif b == trip + high and not released(step, b, trip, below, entry):
        missed = f"FLAG held at {b:.5f} V: the release point is above the bracket"
    if missed:
        if wider is None or low == 0:
            raise SearchError(missed)
        return find_release(step, trip, *wider, below=below, entry=entry)
    return (a + b) / 2


def trim_search(step, vmon=1.20, bits=6):
    """The tester's trim: VMON held at 1.20 V, HYST_EN = 0, the code set MSB first, each bit kept
    where FLAG stays 0 (the trip point, which rises with the code, is then still below VMON).
    The result's trip point lies within one LSB below VMON."""
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if not step(vmon, code=trial, hyst=0):
            code = trial
    return code


def latest(delays):
    """The worst (largest) of the delays measured at each clock phase; an empty or negative one fails."""
    delays = list(delays)
    if not delays:
        raise SearchError("no delay was measured")
    if min(delays) < 0:
        raise SearchError(f"a negative delay {min(delays)!r}: FLAG rose before VMON reached the trip point")
    return max(delays)


def largest_magnitude(values):
    """The value of the largest magnitude, with its sign (the worst of shifts either way); an empty
    list or a value that is not a number fails."""
    values = list(values)
    if not values:
        raise SearchError("no value to take the largest of")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise SearchError(f"a value that is not a finite number among {values!r}")
    return max(values, key=abs)
