"""Waveform measures against signals with a known answer; garbled and missing inputs fail."""

import numpy as np
import pytest

from moire import waves

VDD = 1.8
TCLK0, TCLK = waves.TCLK0, waves.TCLK


def ramp_signal(trip=1.2, window=0.03, glitch_at=None, extra_edge=False):
    """A ramp of VMON at 1 mV a cycle down from trip + 60 mV and back, with FLAG as an ideal
    sampled monitor would give it (decision 0.5 us after each sample, 1 ns edges)."""
    start = TCLK0 + 3 * TCLK
    turn = start + 120 * TCLK
    time = np.arange(0, turn + 123 * TCLK, 1e-9)
    vmon = np.where(time < start, trip + 0.06,
                    np.where(time < turn, trip + 0.06 - (time - start) * 1e3, trip - 0.06 + (time - turn) * 1e3))
    flag = np.zeros_like(time)
    state, k = 0, 0
    while TCLK0 + k * TCLK < time[-1]:
        sample = TCLK0 + k * TCLK
        level = np.interp(sample, time, vmon)
        state = int(level < (trip + window if state else trip))
        decided = sample + TCLK / 2 + 5e-9
        flag[time >= decided] = state * VDD
        k += 1
    if glitch_at is not None:
        flag[(time > glitch_at) & (time < glitch_at + 3e-9)] = 0.5 * VDD if flag[time > glitch_at][0] == 0 else 0.3 * VDD
    if extra_edge:
        late = time > turn + 100 * TCLK
        flag[late & (time < turn + 101 * TCLK)] = VDD
    return time, flag, vmon, start, turn


def test_ramp_known_answer():
    time, flag, vmon, start, turn = ramp_signal(trip=1.2, window=0.03)
    ok, trip, release = waves.ramp_cycle(time, flag, vmon, VDD, start, turn)
    assert ok == 1
    assert abs(trip - 1.2) <= 0.0011          # one sample of the 1 mV staircase
    assert abs(release - 1.23) <= 0.0011
    assert release > trip                    # a swapped edge would give release below trip


def test_ramp_glitch_fails():
    time, flag, vmon, start, turn = ramp_signal(glitch_at=TCLK0 + 20.3 * TCLK)
    assert waves.ramp_cycle(time, flag, vmon, VDD, start, turn)[0] == 0


def test_ramp_second_edge_fails():
    time, flag, vmon, start, turn = ramp_signal(extra_edge=True)
    assert waves.ramp_cycle(time, flag, vmon, VDD, start, turn)[0] == 0


def test_ramp_no_flag_fails():
    time, flag, vmon, start, turn = ramp_signal()
    ok, trip, release = waves.ramp_cycle(time, flag * 0, vmon, VDD, start, turn)
    assert ok == 0 and np.isnan(trip) and np.isnan(release)


def test_crossings_directions():
    time = np.linspace(0.1, 3.9, 381)
    value = np.sin(2 * np.pi * time / 2)       # period 2: falling through 0 at 1 and 3, rising at 2
    assert np.allclose(waves.crossings(time, value, 0.0, -1), [1, 3], atol=1e-3)
    assert np.allclose(waves.crossings(time, value, 0.0, +1), [2], atol=1e-3)


def test_least_in_picks_the_least_in_either_order():
    time = np.linspace(0, 10, 1001)
    value = np.where(time < 5, 1.40, 1.31)
    windows = [(1, 2), (6, 7)]
    assert waves.least_in(time, value, windows) == (1.31, 6)
    assert waves.least_in(time, value[::-1], windows) == (1.31, 1)


def test_track_windows_from_edges():
    time = np.arange(0, 3e-6, 1e-10)
    ph1 = np.where((time % 1e-6) > 0.55e-6, VDD, 0.0)
    ph1e = np.where(((time % 1e-6) > 0.54e-6) & ((time % 1e-6) < 0.998e-6), VDD, 0.0)
    wins = waves.track_windows(time, ph1, ph1e, VDD)
    assert len(wins) == 3                      # PH1 rises at 0.55, 1.55 and 2.55 us
    start, end = wins[0]
    assert abs(start - (0.55e-6 + 20e-9)) < 1e-9 and abs(end - 0.998e-6) < 1e-9


def test_soa_finds_the_worst_device_and_sign():
    n = 100
    nodes = {name: np.zeros(n) for name in ["vdd", "vss", "vmon", "vbot", "vgate", "cb_top", "cb_bot", "g4", "n5", "clks", "clksb"]}
    # the track phase: VGATE = CB_TOP = 3.4 V over VMON = CB_BOT = G4 = 1.5 V
    for name, volts in {"vdd": 1.8, "clks": 1.8, "vgate": 3.4, "cb_top": 3.4, "vmon": 1.5, "vbot": 1.5,
                        "cb_bot": 1.5, "g4": 1.5}.items():
        nodes[name][:] = volts
    nodes["n5"][:] = 1.2             # M5A: Vds = 3.4 - 1.2 = 2.2 V, over by 0.22 V
    margin, device, what = waves.soa(nodes)
    assert device == "M5A" and what == "Vds"
    assert abs(margin - (1.98 - 2.2)) < 1e-9
    nodes["n5"][:] = 1.6             # within: 1.8 V
    margin, device, _ = waves.soa(nodes)
    assert margin > 0


def test_soa_gate_bulk_only_while_off():
    n = 10
    nodes = {name: np.zeros(n) for name in ["vdd", "vss", "vmon", "vbot", "vgate", "cb_top", "cb_bot", "g4", "n5", "clks", "clksb"]}
    nodes["vdd"][:] = 1.8
    nodes["cb_top"][:] = 1.8
    nodes["g4"][:] = 1.8
    nodes["vgate"][:] = 2.5          # MS and M3 on (sources at 0): gate-bulk 2.5 V is allowed
    nodes["cb_top"][:] = 2.5
    nodes["n5"][:] = 0.7
    margin, device, what = waves.soa(nodes)
    assert what != "Vgb (off)" or device not in ("MS", "M3")


def test_read_missing_and_garbled(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read(tmp_path / "none.txt", ["a"])
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1\n1 x\n")
    with pytest.raises(waves.WaveError):
        waves.read(bad, ["a"])
    short = tmp_path / "short.txt"
    short.write_text("\n".join(f"{t} {t} {t} {t}" for t in range(20)))
    with pytest.raises(waves.WaveError):
        waves.read(short, ["a"])           # four columns are two vectors, not one
    nan = tmp_path / "nan.txt"
    nan.write_text("\n".join(f"{t} nan" for t in range(20)))
    with pytest.raises(waves.WaveError):
        waves.read(nan, ["a"])
