"""Datasheet measures"""

import numpy as np
import pytest

from moire import datasheet
from moire.waves import WaveError

VDD = 1.8


def square(time, period, high_first_at, width):
    """A 0/VDD square wave with 1 ns edges, rising at high_first_at + n * period."""
    phase = np.mod(time - high_first_at, period)
    up = np.clip(phase / 1e-9, 0, 1)
    down = np.clip((phase - width) / 1e-9, 0, 1)
    return VDD * (up - down)


def clk_and_flag(rise_ns, fall_ns, count=6):
    """CLK at 1 MHz (falling edges at 0.75 us + n us) and a FLAG that toggles after each falling
    edge, rising rise_ns and falling fall_ns after it."""
    time = np.arange(0, count + 1, 0.05e-3) * 1e-6
    clk = square(time, 1e-6, 0.25e-6, 0.5e-6)
    flag = np.zeros_like(time)
    level = 0.0
    for n in range(count):
        edge = 0.75e-6 + n * 1e-6 + 0.5e-9
        level = VDD - level
        delay = (rise_ns if level else fall_ns) * 1e-9
        flag = np.where(time >= edge + delay, level, flag)
    return time, clk, flag


def test_charge_of_a_constant_current():
    time = np.linspace(0, 2e-6, 2001)
    current = np.full_like(time, -1e-6)            # 1 uA drawn from the source
    assert datasheet.charge(time, current, 0.5e-6, 1.5e-6) == pytest.approx(1e-12, rel=1e-6)
    assert datasheet.charge(time, -current, 0.5e-6, 1.5e-6) == pytest.approx(-1e-12, rel=1e-6)


def test_charge_window_outside_the_waveform_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(WaveError):
        datasheet.charge(time, np.zeros_like(time), 0.5e-6, 1.5e-6)


@pytest.mark.parametrize("rise_ns, fall_ns", [(8.0, 5.0), (5.0, 8.0)])
def test_flag_delays_each_direction(rise_ns, fall_ns):
    time, clk, flag = clk_and_flag(rise_ns, fall_ns)
    rise, fall = datasheet.flag_delays(time, clk, flag, VDD, skip=0)
    assert max(rise) * 1e9 == pytest.approx(rise_ns, abs=0.05)
    assert max(fall) * 1e9 == pytest.approx(fall_ns, abs=0.05)
    assert len(rise) == 3 and len(fall) == 3


def test_decisions_read_each_cycle():
    time, clk, flag = clk_and_flag(8, 5, count=4)
    assert datasheet.decisions(time, clk, flag, VDD, 4) == [1, 0, 1, 0]


def test_decisions_fail_when_flag_is_between_rails():
    time, clk, flag = clk_and_flag(8, 5, count=4)
    with pytest.raises(WaveError):
        datasheet.decisions(time, clk, flag * 0 + VDD / 2, VDD, 4)


def test_decisions_fail_without_enough_edges():
    time, clk, flag = clk_and_flag(8, 5, count=2)
    with pytest.raises(WaveError):
        datasheet.decisions(time[: len(time) // 2], clk[: len(time) // 2], flag[: len(time) // 2], VDD, 4)


@pytest.mark.parametrize("flags, expected, first", [
    ([0, 1, 1, 1], 1, 2), ([1, 1, 1, 1], 1, 1), ([1, 0, 1, 1], 1, 3), ([1, 1, 1, 0], 1, 5), ([1, 0, 0, 0], 0, 2)])
def test_first_right(flags, expected, first):
    assert datasheet.first_right(flags, expected) == first


def test_slope_known_and_sign():
    time = np.linspace(0, 10e-6, 101)
    assert datasheet.slope(time, 2e3 * time, 1e-6, 9e-6) == pytest.approx(2e3)
    assert datasheet.slope(time, -2e3 * time, 1e-6, 9e-6) == pytest.approx(-2e3)
    with pytest.raises(WaveError):
        datasheet.slope(time, time, 1.01e-6, 1.02e-6)
