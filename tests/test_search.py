"""The search procedures against stand-ins with a known answer (design-review finding DR2)."""

import pytest

from moire import search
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
    assert part.steps == 10  # ten steps, one decision each: the ends are not tried when T is inside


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
    release = find_release(part.step, trip, 0.0, 0.080, 10)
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
        find_release(part.step, 1.2001, 0.0, 0.08, 8)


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


class Recorder:
    """A stand-in's step that keeps every (vmon, hyst) it was given, to check the step order."""

    def __init__(self, part):
        self.part, self.calls = part, []

    def step(self, vmon, code=None, hyst=None):
        self.calls.append((vmon, hyst))
        return self.part.step(vmon, code=code, hyst=hyst)


# A release search that steps straight to each level with HYST_EN = 1, without entering from
# below, is the naive bisection above: after a release, FLAG = 0 and the active point is T, so
# levels inside the window read as released too.
naive_release = naive_bisection


@pytest.mark.parametrize("start_flag", [False, True])
@pytest.mark.parametrize("window", [0.0215, 0.0362])   # R below the first midpoint (T + 30 mV), and above it
def test_release_known_answer_in_both_step_orders(start_flag, window):
    offset = -0.0037
    part = StandIn(linear_trip(offset), window=window, code=32, flag=start_flag)
    trip = find_trip(part.step, 1.12, 1.28, 10)
    release = find_release(part.step, trip, 0.0, 0.060, 10)
    assert abs(trip - (T32 + offset)) <= 0.16 / 2 ** 10
    assert abs(release - (T32 + offset + window)) <= 0.16 / 2 ** 10 + 0.060 / 2 ** 10
    # a factor of 2 in the window, or R measured from the bracket's end, is far outside this


def test_release_search_steps_in_order():
    part = StandIn(linear_trip(0.0021), window=0.0286, code=32)
    rec = Recorder(part)
    trip = find_trip(rec.step, 1.12, 1.28, 10)
    assert len(rec.calls) == 10 and all(hyst == 0 for _, hyst in rec.calls)
    assert rec.calls[0][0] == pytest.approx(1.20)     # the halvings from the bracket's middle
    rec.calls.clear()
    find_release(rec.step, trip, 0.0, 0.060, 8)      # the defaults: two entry cycles, 60 mV below T
    assert len(rec.calls) == 8 * 3
    assert all(hyst == 1 for _, hyst in rec.calls)
    for n in range(0, len(rec.calls), 3):          # each level entered from two cycles 60 mV below T
        assert rec.calls[n][0] == rec.calls[n + 1][0] == pytest.approx(trip - 0.060)
        assert rec.calls[n + 2][0] > trip - 1e-12
    assert rec.calls[2][0] == pytest.approx(trip + 0.030)   # the first level: the bracket's middle


def test_hysteresis_fools_the_naive_release_search_but_not_ours():
    worst_naive = worst_ours = 0
    for window in (0.0215, 0.0286, 0.0321, 0.0362):   # unequal windows, R on both sides of the midpoint
        part = StandIn(linear_trip(0.0), window=window, code=32)
        worst_naive = max(worst_naive, abs(naive_release(part.step, T32, T32 + 0.060, 10) - (T32 + window)))
        part = StandIn(linear_trip(0.0), window=window, code=32)
        worst_ours = max(worst_ours, abs(find_release(part.step, T32, 0.0, 0.060, 10) - (T32 + window)))
    assert worst_naive > 0.015     # the DR2 failure: the naive search finds T, not R
    assert worst_ours < 0.0001


def test_trip_search_ignores_hysteresis_and_flag_state():
    # started with HYST_EN = 1 and FLAG = 1 (the active point at T + window), or with FLAG = 0:
    # the same T, because every step of find_trip clears HYST_EN
    for flag in (True, False):
        part = StandIn(linear_trip(0.0055), window=0.0362, code=32, hyst=1, flag=flag)
        assert abs(find_trip(part.step, 1.12, 1.28, 12) - (T32 + 0.0055)) <= 0.16 / 2 ** 12


def test_release_entry_that_does_not_set_flag_fails():
    # a trip point passed 70 mV too high: its entry level, 60 mV below it, is still above T
    part = StandIn(linear_trip(0.0), window=0.03, code=32)
    with pytest.raises(SearchError):
        find_release(part.step, T32 + 0.070, 0.0, 0.060, 8)


def test_release_bracket_that_misses_fails():
    part = StandIn(linear_trip(0.0), window=0.0362, code=32)
    with pytest.raises(SearchError):
        find_release(part.step, T32, 0.0, 0.030, 8)      # R = T + 36.2 mV lies above T + 30 mV


def test_trip_empty_bracket_fails():
    part = StandIn(linear_trip(0.0), window=0.03, code=32)
    with pytest.raises(SearchError):
        find_trip(part.step, 1.28, 1.12, 8)


@pytest.mark.parametrize("flag", [False, True])
def test_trim_ignores_hysteresis_and_flag_state(flag):
    for offset in (0.0040, -0.0093):
        fresh = trim_search(StandIn(linear_trip(offset), window=0.0362).step)
        rec = Recorder(StandIn(linear_trip(offset), window=0.0362, hyst=1, flag=flag))
        assert trim_search(rec.step) == fresh
        assert all(hyst == 0 and vmon == 1.20 for vmon, hyst in rec.calls)


def test_trim_known_codes():
    # trip(code) = 1.2 V + (code - 32) x LSB + offset; the largest code with trip <= 1.20 V
    lsb = 0.6 / 168
    # (offsets a quarter or a half LSB off the code grid: a trip exactly at 1.20 V is a tie)
    for offset, code in ((-0.25 * lsb, 32), (0.25 * lsb, 31), (-0.5 * lsb, 32), (-10.5 * lsb, 42), (20.5 * lsb, 11)):
        assert trim_search(StandIn(linear_trip(offset), window=0.03).step) == code


def test_trip_is_the_middle_of_the_last_bracket():
    # find_trip returns the middle of its last bracket: within half its width of T for any T
    width = 0.16 / 2 ** 10
    for n in range(40):
        offset = -0.07 + n * 0.0035 + 0.000013 * n    # T at many positions inside the bracket's grid
        part = StandIn(linear_trip(offset), window=0.03, code=32)
        assert abs(find_trip(part.step, 1.12, 1.28, 10) - (T32 + offset)) <= width / 2 + 1e-12


def test_latest_picks_the_largest_in_either_order():
    assert search.latest([1.2e-6, 2.7e-6, 0.9e-6]) == 2.7e-6
    assert search.latest([2.7e-6, 1.2e-6, 0.9e-6]) == 2.7e-6
    assert search.latest([0.9e-6, 1.2e-6, 2.7e-6]) == 2.7e-6


def test_latest_fails_on_no_delay_or_a_negative_one():
    with pytest.raises(search.SearchError):
        search.latest([])
    with pytest.raises(search.SearchError):
        search.latest([1e-6, -5e-9])


def test_release_entry_below_one_cycle_fails():
    with pytest.raises(search.SearchError):
        search.released(lambda vmon, code=None, hyst=None: True, 1.21, 1.2, entry=0)


@pytest.mark.parametrize("offset", [-0.0350, 0.0290])   # T below the narrow bracket, and above it
def test_trip_outside_narrow_bracket_is_found_by_the_wider_retry(offset):
    part = StandIn(linear_trip(offset), window=0.03, code=32)
    found = find_trip(part.step, 1.18, 1.22, 7, wider=(1.12, 1.28, 10))
    assert abs(found - (T32 + offset)) <= 0.16 / 2 ** 10
    assert part.steps == 7 + 1 + 10   # the narrow search, the end that reads wrong, the wider search


@pytest.mark.parametrize("offset", [-0.0199, 0.0199])   # T inside the narrow bracket, next to either end
def test_trip_next_to_an_end_tries_that_end_once(offset):
    part = StandIn(linear_trip(offset), window=0.03, code=32)
    found = find_trip(part.step, 1.18, 1.22, 7, wider=(1.12, 1.28, 10))
    assert abs(found - (T32 + offset)) <= 0.04 / 2 ** 7
    assert part.steps == 7 + 1


def test_trip_wider_retry_that_misses_too_fails():
    part = StandIn(linear_trip(0.120), window=0.03, code=32)
    with pytest.raises(SearchError):
        find_trip(part.step, 1.18, 1.22, 7, wider=(1.12, 1.28, 10))


@pytest.mark.parametrize("window", [0.0120, 0.0530])   # R below the narrow bracket, and above it
def test_release_outside_narrow_bracket_is_found_by_the_wider_retry(window):
    part = StandIn(linear_trip(0.0), window=window, code=32)
    found = find_release(part.step, T32, 0.015, 0.045, 8, wider=(0.0, 0.080, 9))
    assert abs(found - (T32 + window)) <= 0.080 / 2 ** 9
    assert found > T32   # a swapped sign would put R below T


def test_release_narrow_bracket_needs_no_end_when_inside():
    part = StandIn(linear_trip(0.0), window=0.0286, code=32)
    rec = Recorder(part)
    found = find_release(rec.step, T32, 0.015, 0.045, 8, wider=(0.0, 0.080, 9))
    assert abs(found - (T32 + 0.0286)) <= 0.030 / 2 ** 8
    assert len(rec.calls) == 8 * 3


def test_release_with_one_entry_cycle():
    # one cycle 60 mV below T sets FLAG, and the level's decision sees the hysteresis
    for window in (0.0215, 0.0362):
        part = StandIn(linear_trip(0.0), window=window, code=32)
        rec = Recorder(part)
        found = find_release(rec.step, T32, 0.0, 0.060, 10, entry=1)
        assert abs(found - (T32 + window)) <= 0.060 / 2 ** 10
        assert len(rec.calls) == 10 * 2
        assert all(rec.calls[n][0] == pytest.approx(T32 - 0.060) for n in range(0, 20, 2))


def test_largest_magnitude_keeps_the_sign_in_either_order():
    assert search.largest_magnitude([0.4e-3, -1.7e-3, 1.1e-3]) == -1.7e-3
    assert search.largest_magnitude([1.1e-3, -1.7e-3, 0.4e-3]) == -1.7e-3
    assert search.largest_magnitude([-0.2e-3, 1.9e-3, -1.1e-3]) == 1.9e-3
    assert search.largest_magnitude([-1.1e-3, 1.9e-3, -0.2e-3]) == 1.9e-3


@pytest.mark.parametrize("values", [[], [0.1e-3, float("nan")], [0.1e-3, "1.2"], [float("inf")]])
def test_largest_magnitude_fails_on_no_value_or_a_garbled_one(values):
    with pytest.raises(search.SearchError):
        search.largest_magnitude(values)
