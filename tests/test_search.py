"""The search procedures against stand-ins with a known answer (design-review finding DR2)."""

import pytest

from moire.search import SearchError, find_release, find_trip, trim_search
from moire.standin import StandIn, linear_trip

T32 = 1.2  # trip at code 32 with no offset


def naive_bisection(step, lo, hi, steps):
    """The search that DR2 found wrong: bisection with HYST_EN = 1, each step read as it comes."""
    for _ in range(steps):
        mid = (lo + hi) / 2
        if step(mid, hyst=1):
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


@pytest.mark.parametrize("start_flag", [False, True])
@pytest.mark.parametrize("offset", [-0.0123, 0.0171])  # T below the bracket's middle, and above it
def test_trip_found_in_both_step_orders(start_flag, offset):
    part = StandIn(linear_trip(offset), window=0.030, code=32, flag=start_flag)
    found = find_trip(part.step, 1.12, 1.28, 10)
    assert abs(found - (T32 + offset)) <= 0.16 / 2 ** 10
    assert part.steps == 12  # two bracket ends and ten steps: one decision each


def test_hysteresis_fools_the_naive_search_but_not_ours():
    worst_naive = worst_ours = 0
    for offset in (0.0013, -0.0041, 0.0077, 0.0102):
        part = StandIn(linear_trip(offset), window=0.030, code=32)
        worst_naive = max(worst_naive, naive_bisection(part.step, 1.18, 1.34, 10) - (T32 + offset))
        part = StandIn(linear_trip(offset), window=0.030, code=32)
        worst_ours = max(worst_ours, abs(find_trip(part.step, 1.18, 1.34, 10) - (T32 + offset)))
    assert worst_naive > 0.015  # the DR2 failure: T converges up to a window high
    assert worst_ours < 0.0002


@pytest.mark.parametrize("start_flag", [False, True])
@pytest.mark.parametrize("window", [0.0215, 0.0362])
def test_release_found_in_both_step_orders(start_flag, window):
    part = StandIn(linear_trip(0.004), window=window, code=32, flag=start_flag)
    trip = find_trip(part.step, 1.12, 1.28, 10)
    release = find_release(part.step, trip, 0.080, 10)
    assert abs((release - trip) - window) < 0.0004
    assert release > trip  # a swapped sign would put R below T


def test_trip_bracket_that_misses_fails():
    part = StandIn(linear_trip(0.0), window=0.03, code=32)
    with pytest.raises(SearchError):
        find_trip(part.step, 1.21, 1.30, 8)
    with pytest.raises(SearchError):
        find_trip(part.step, 1.10, 1.19, 8)


def test_release_without_hysteresis_fails():
    part = StandIn(linear_trip(0.0), window=0.0, code=32)
    with pytest.raises(SearchError):
        find_release(part.step, 1.2001, 0.08, 8)


@pytest.mark.parametrize("offset", [0.0, 0.0040, -0.0093, 0.0611, -0.0950])
def test_trim_lands_within_one_lsb_below(offset):
    lsb = 0.6 / 168
    part = StandIn(linear_trip(offset), window=0.03, code=0)
    code = trim_search(part.step)
    trip = linear_trip(offset)(code)
    assert -lsb < trip - 1.20 <= 0
    assert part.steps == 6


def test_trim_keeps_msb_when_part_is_low():
    # a part whose trip sits 100 mV low needs a high code: a swapped keep rule would give a low one
    part = StandIn(linear_trip(-0.100), window=0.03)
    assert trim_search(part.step) >= 56
    part = StandIn(linear_trip(+0.100), window=0.03)
    assert trim_search(part.step) <= 8
