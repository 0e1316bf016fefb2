"""Waveform measures against signals with a known answer; garbled and missing inputs fail."""

import pathlib

import numpy as np
import pytest

from moire import waves

VDD = 1.8
TCLK0, TCLK = waves.TCLK0, waves.TCLK


def ramp_signal(trip=1.2, window=0.03, glitch_at=None, extra_edge=False, answer=None):
    """The ramp of benches/ramp.sp about `trip` (VMON from trip + RAMP_ABOVE down to trip - RAMP_BELOW
    at 1 mV a cycle, and back), with FLAG as an ideal sampled monitor would give it (decision
    0.5 us after each sample, 1 ns edges). When `answer` is a list, VMON at each sample whose
    decision moved FLAG is appended to it."""
    above, below = waves.RAMP_ABOVE, waves.RAMP_BELOW
    cycles = round((above + below) / waves.RAMP_SLOPE)
    start = TCLK0 + waves.RAMP_START * TCLK
    turn = start + cycles * TCLK
    time = np.arange(0, turn + (cycles + 3) * TCLK, 1e-9)
    vmon = np.where(time < start, trip + above,
                    np.where(time < turn, trip + above - (time - start) * 1e3, trip - below + (time - turn) * 1e3))
    flag = np.zeros_like(time)
    state, k = 0, 0
    while TCLK0 + k * TCLK < time[-1]:
        sample = TCLK0 + k * TCLK
        level = np.interp(sample, time, vmon)
        moved = int(level < (trip + window if state else trip))
        if answer is not None and moved != state:
            answer.append(float(level))
        state = moved
        decided = sample + TCLK / 2 + 5e-9
        flag[time >= decided] = state * VDD
        k += 1
    if glitch_at is not None:
        flag[(time > glitch_at) & (time < glitch_at + 3e-9)] = 0.5 * VDD if flag[time > glitch_at][0] == 0 else 0.3 * VDD
    if extra_edge:
        late = time > turn + (cycles + 1) * TCLK    # after the release, at the ramp's top: FLAG is 0 there
        flag[late & (time < turn + (cycles + 2) * TCLK)] = VDD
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


def track_phase(n=100):
    """The bootstrap's nodes while it tracks: VGATE = CB_TOP = 3.4 V over VMON = VBOT = CB_BOT = G4 = 1.5 V."""
    nodes = {name: np.zeros(n) for name in waves.SOA_NODES}
    for name, volts in {"vdd": 1.8, "clks": 1.8, "vgate": 3.4, "cb_top": 3.4, "vmon": 1.5, "vbot": 1.5,
                        "cb_bot": 1.5, "g4": 1.5, "g5b": 1.8, "n5": 1.2}.items():
        nodes[name][:] = volts
    return nodes


def test_soa_on_the_cell_judges_each_device_by_its_rating():
    # MS (1.8 V device) at Vgs = 1.9 V is the worst; M5A (5 V device) at Vds = 2.2 V is well within
    nodes = track_phase()
    assert waves.soa(nodes) == pytest.approx((1.98 - 1.9, "MS", "Vgs"))
    nodes["vgate"][:] = nodes["cb_top"][:] = 3.6
    assert waves.soa(nodes) == pytest.approx((1.98 - 2.1, "MS", "Vgs"))
    nodes["vgate"][:] = nodes["cb_top"][:] = 3.4
    nodes["n5"][:] = -2.2            # M5A: Vds 5.6 V, over its 5.5 V rating
    assert waves.soa(nodes) == pytest.approx((5.5 - 5.6, "M5A", "Vds"))


def test_soa_on_the_cell_gate_bulk_of_ms_is_to_vbot():
    # the start of hold: VGATE falls through VMON + 0.55 V, MS off; its body is VBOT (1.5 V), so
    # Vgb is 0.55 V, where a body on VSS would have read 2.05 V
    nodes = track_phase()
    nodes["vgate"][:] = 2.05
    nodes["cb_top"][:] = 2.05
    margin, device, what = waves.soa(nodes)
    assert margin > 0
    on_vss = [("MS", "n", "vmon", "vgate", "vbot", "vss", 1.98)]
    assert waves.soa(nodes, devices=on_vss) == pytest.approx((1.98 - 2.05, "MS", "Vgb (off)"))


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


# ---- ramp_cycle: known answers from the generator's own decisions --------------------------------

@pytest.mark.parametrize("trip, window", [(1.2, 0.03), (1.0857, 0.0286), (1.3107, 0.0321)])
def test_ramp_exact_sample_levels(trip, window):
    # trip and release are VMON at the sample (CLK's rising edge) whose decision moved FLAG:
    # the decision instant 0.5 us later reads 0.5 mV off on this 1 mV-a-cycle ramp, and a swapped
    # edge reads the other point, a window away
    answer = []
    time, flag, vmon, start, turn = ramp_signal(trip=trip, window=window, answer=answer)
    assert len(answer) == 2 and answer[0] < trip <= answer[0] + 0.0011
    ok, found_trip, found_release = waves.ramp_cycle(time, flag, vmon, VDD, start, turn)
    assert ok == 1
    assert found_trip == pytest.approx(answer[0], abs=1e-6)
    assert found_release == pytest.approx(answer[1], abs=1e-6)
    assert found_release - found_trip == pytest.approx(window, abs=0.0021)


def test_ramp_inverted_flag_fails():
    # FLAG with the wrong sign: it falls on the fall and rises on the rise
    time, flag, vmon, start, turn = ramp_signal()
    ok, trip, release = waves.ramp_cycle(time, VDD - flag, vmon, VDD, start, turn)
    assert ok == 0


def test_ramp_flag_never_released_fails():
    answer = []
    time, flag, vmon, start, turn = ramp_signal(answer=answer)
    flag = np.where(time > turn, VDD, flag)          # FLAG stays high through the rise
    ok, trip, release = waves.ramp_cycle(time, flag, vmon, VDD, start, turn)
    assert ok == 0 and np.isnan(release)
    assert trip == pytest.approx(answer[0], abs=1e-6)


def test_ramp_full_swing_glitch_fails():
    # a 3 ns pulse to VDD, 20 cycles before the trip: two more edges
    time, flag, vmon, start, turn = ramp_signal()
    at = TCLK0 + (waves.RAMP_START + round(waves.RAMP_ABOVE / waves.RAMP_SLOPE) - 20 + 0.6) * TCLK
    glitch = (time > at) & (time < at + 3e-9)
    flag = np.where(glitch, VDD, flag)
    assert waves.ramp_cycle(time, flag, vmon, VDD, start, turn)[0] == 0


def test_ramp_flag_high_before_start_is_ignored_but_not_after():
    time, flag, vmon, start, turn = ramp_signal()
    early = np.where(time < start - 10e-9, VDD, flag)   # before `start`: not judged
    assert waves.ramp_cycle(time, early, vmon, VDD, start, turn)[0] == 1
    late = np.where(time < start + 2 * TCLK, VDD, flag)  # high through the first judged cycles
    assert waves.ramp_cycle(time, late, vmon, VDD, start, turn)[0] == 0


# ---- soa: known answers on small device lists ------------------------------------------------

def nodes_of(**volts):
    """Node waveforms of 50 points; a scalar is held, a (value, at) pair peaks there once."""
    out = {}
    for name, value in volts.items():
        wave = np.zeros(50)
        if isinstance(value, tuple):
            wave[value[1]] = value[0]
        else:
            wave[:] = value
        out[name] = wave
    return out


DA = ("DA", "n", "a_d", "a_g", "a_s", "vss", 1.98)
DB = ("DB", "p", "b_d", "b_g", "b_s", "b_s", 1.98)


@pytest.mark.parametrize("order", [[DA, DB], [DB, DA]])
def test_soa_picks_the_worst_in_either_order(order):
    # DA: Vds = 2.2 V at one instant (margin -0.22); DB: PMOS Vgs = -2.1 V throughout (margin -0.12)
    nodes = nodes_of(vss=0.0, a_d=(2.2, 7), a_g=(1.1, 7), a_s=0.0, b_d=1.5, b_g=0.0, b_s=2.1)
    assert waves.soa(nodes, devices=order) == pytest.approx((1.98 - 2.2, "DA", "Vds"))
    nodes["a_d"][7], nodes["a_g"][7] = 2.05, 1.0    # now DA is over by 0.07 and DB by 0.12
    assert waves.soa(nodes, devices=order) == pytest.approx((1.98 - 2.1, "DB", "Vgs"))
    nodes = {name: wave[::-1] for name, wave in nodes.items()}   # the same, reversed in time
    assert waves.soa(nodes, devices=order) == pytest.approx((1.98 - 2.1, "DB", "Vgs"))


def test_soa_gate_bulk_known_answer():
    dev = [("DC", "n", "c_d", "c_g", "c_s", "vss", 1.98)]
    off = nodes_of(vss=0.0, c_d=2.0, c_g=2.3, c_s=2.0)     # Vgs = 0.3 V: off, so Vgb = 2.3 V counts
    assert waves.soa(off, devices=dev) == pytest.approx((1.98 - 2.3, "DC", "Vgb (off)"))
    on = nodes_of(vss=0.0, c_d=1.0, c_g=2.3, c_s=1.0)      # Vgs = 1.3 V: on, Vgb not counted
    assert waves.soa(on, devices=dev) == pytest.approx((1.98 - 1.3, "DC", "Vgs"))
    pdev = [("DP", "p", "p_d", "p_g", "p_s", "p_b", 1.98)]
    p_off = nodes_of(p_d=0.2, p_g=0.0, p_s=0.2, p_b=2.2)   # |Vgs| = 0.2 V: off, Vgb = 2.2 V counts
    assert waves.soa(p_off, devices=pdev) == pytest.approx((1.98 - 2.2, "DP", "Vgb (off)"))
    p_on = nodes_of(p_d=1.8, p_g=0.0, p_s=1.8, p_b=2.5)    # Vsg = 1.8 V: on, Vgb 2.5 V not counted
    assert waves.soa(p_on, devices=pdev) == pytest.approx((1.98 - 1.8, "DP", "Vgs"))


def test_soa_junction_sign():
    # rated 10 V so that only the junctions count: reverse bias is drain above bulk for NMOS and
    # below it for PMOS; forward bias is no stress
    ndev, pdev = [("DN", "n", "d", "g", "s", "b", 10)], [("DP", "p", "d", "g", "s", "b", 10)]
    assert waves.soa(nodes_of(d=5.6, g=0.0, s=0.0, b=0.0), devices=ndev) == \
        pytest.approx((5.5 - 5.6, "DN", "Vdb"))
    assert waves.soa(nodes_of(d=-3.8, g=1.8, s=1.8, b=1.8), devices=pdev) == \
        pytest.approx((5.5 - 5.6, "DP", "Vdb"))
    margin, _, what = waves.soa(nodes_of(d=-3.8, g=0.0, s=0.0, b=0.0), devices=ndev)
    assert margin > 5 and what != "Vdb"                    # NMOS drain forward-biased: no junction stress


def test_soa_missing_node_fails():
    nodes = nodes_of(vss=0.0, a_d=0.0, a_g=0.0)
    with pytest.raises(waves.WaveError):
        waves.soa(nodes, devices=[DA])


def test_soa_thick_passes_where_thin_fails():
    # one waveform, Vgs = 2.5 V: a 5 V device keeps 3.0 V of margin, a 1.8 V device is 0.52 V over
    nodes = nodes_of(vss=0.0, a_d=0.0, a_g=2.5, a_s=0.0)
    thick = [("DT", "n", "a_d", "a_g", "a_s", "vss", 5.5)]
    thin = [("DN", "n", "a_d", "a_g", "a_s", "vss", 1.98)]
    assert waves.soa(nodes, devices=thick) == pytest.approx((5.5 - 2.5, "DT", "Vgs"))
    assert waves.soa(nodes, devices=thin) == pytest.approx((1.98 - 2.5, "DN", "Vgs"))
    for order in (thick + thin, thin + thick):
        assert waves.soa(nodes, devices=order) == pytest.approx((1.98 - 2.5, "DN", "Vgs"))


CASES = pathlib.Path(__file__).resolve().parent / "cases" / "soa"


def test_cell_devices_known_list():
    assert waves.cell_devices(CASES / "cell.spice", "pair") == [
        ("MA", "n", "out", "in", "vss", "vss", 1.98),
        ("MB", "p", "out", "in", "vdd", "vdd", 5.5),
    ]


@pytest.mark.parametrize("path, name", [("cell.spice", "low"), ("cell.spice", "none"), ("cell.spice", "absent"),
                                        ("missing.spice", "pair")])
def test_cell_devices_bad_input_fails(path, name):
    # a model with no rating, a cell with no MOSFET, no such cell, no such file
    with pytest.raises(waves.WaveError):
        waves.cell_devices(CASES / path, name)


def test_the_bootstraps_devices():
    # MS is the one 1.8 V device, its body on VBOT; every net is a column of the soa bench
    devices = {d[0]: d for d in waves.cell_devices()}
    assert devices["MS"] == ("MS", "n", "vmon", "vgate", "vbot", "vbot", 1.98)
    assert {name for name, *_, rating in devices.values() if rating < 5} == {"MS"}
    assert {net for d in devices.values() for net in d[2:6]} <= set(waves.SOA_NODES)


# ---- read, and the post scripts through main -------------------------------------------------

@pytest.mark.filterwarnings("ignore:loadtxt")      # numpy warns of the empty file before read raises
def test_read_known_columns_and_bad_tables(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("\n".join(f"{t} {2 * t} {t} {-t}" for t in range(12)))
    table = waves.read(good, ["a", "b"])
    assert np.array_equal(table["a"][1], 2 * np.arange(12)) and np.array_equal(table["b"][1], -np.arange(12))
    few = tmp_path / "few.txt"
    few.write_text("\n".join(f"{t} {t}" for t in range(9)))       # fewer than 10 rows
    back = tmp_path / "back.txt"
    back.write_text("\n".join(f"{t} {t}" for t in [0, 1, 2, 3, 4, 3, 6, 7, 8, 9, 10]))
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    ragged = tmp_path / "ragged.txt"
    ragged.write_text("\n".join(f"{t} {t}" for t in range(12)) + "\n12\n")
    for path in (few, back, empty, ragged):
        with pytest.raises(waves.WaveError):
            waves.read(path, ["a"])


def write_table(path, columns):
    """A wrdata file: time, value, time, value... (columns is a list of (time, value) pairs)."""
    data = np.column_stack([array for pair in columns for array in pair])
    np.savetxt(path, data)


def test_post_ramp_known_answer_through_the_file(tmp_path, monkeypatch, capsys):
    answer = []
    time, flag, vmon, _, _ = ramp_signal(trip=1.2071, window=0.0286, answer=answer)
    keep = slice(None, None, 10)                  # 10 ns steps, as the deck writes them
    write_table(tmp_path / "ramp.txt", [(time[keep], flag[keep]), (time[keep], vmon[keep])])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TRIM_CODE", "34")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert waves.main(["ramp"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(out) == {"cycle_ok", "trip_mv", "trip_offset_mv", "release_mv"}
    assert out["cycle_ok"] == "1"
    assert float(out["trip_mv"]) == pytest.approx(answer[0] * 1e3, abs=0.002)
    assert float(out["release_mv"]) == pytest.approx(answer[1] * 1e3, abs=0.002)
    nominal = 0.6 * (304 + 34) / 168
    assert float(out["trip_offset_mv"]) == pytest.approx((answer[0] - nominal) * 1e3, abs=0.002)


@pytest.mark.parametrize("fault", ["missing", "garbled", "columns", "no_dir", "no_vdd"])
def test_post_ramp_bad_input_fails(tmp_path, monkeypatch, capsys, fault):
    time, flag, vmon, _, _ = ramp_signal()
    keep = slice(None, None, 10)
    path = tmp_path / "ramp.txt"
    write_table(path, [(time[keep], flag[keep]), (time[keep], vmon[keep])])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TRIM_CODE", "32")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    if fault == "missing":
        path.unlink()
    elif fault == "garbled":
        lines = path.read_text().splitlines()
        lines[500] = lines[500].replace("e", "x", 1)
        path.write_text("\n".join(lines))
    elif fault == "columns":
        write_table(path, [(time[keep], flag[keep])])
    elif fault == "no_dir":
        monkeypatch.delenv("SIGNOFF_DIR")
    else:
        monkeypatch.delenv("SIGNOFF_VDD")
    assert waves.main(["ramp"]) == 1
    assert capsys.readouterr().out == ""          # no figure from input that failed


def test_post_soa_known_answer_and_missing(tmp_path, monkeypatch, capsys):
    names = ["vdd", "vss", "vmon", "vbot", "vgate", "cb_top", "cb_bot", "g4", "n5", "clks", "clksb", "g5", "g5b"]
    volts = {"vdd": 1.8, "vss": 0.0, "vmon": 1.5, "vbot": 1.5, "vgate": 3.6, "cb_top": 3.6, "cb_bot": 1.5,
             "g4": 1.5, "n5": 1.2, "clks": 1.8, "clksb": 0.0, "g5": 0.0, "g5b": 1.8}  # the track phase; MS Vgs = 2.1 V
    time = np.linspace(0, 1e-6, 20)
    write_table(tmp_path / "soa.txt", [(time, np.full(20, volts[name])) for name in names])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert waves.main(["soa"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out == ["worst device: MS, Vgs", "worst_margin_v = -0.12"]
    (tmp_path / "soa.txt").unlink()
    assert waves.main(["soa"]) == 1
    assert waves.main(["nothing"]) == 2


def test_ramp_deck_matches_the_post_scripts_numbers():
    # the deck's PWL and the post script's turn point come from the same numbers: a deck edited
    # alone would judge the wrong cycles
    import re
    deck = (pathlib.Path(__file__).resolve().parent.parent / "benches" / "ramp.sp").read_text()
    above = float(re.search(r"ramp_above=([0-9.]+)", deck).group(1))
    below = float(re.search(r"ramp_below=([0-9.]+)", deck).group(1))
    assert (above, below) == (waves.RAMP_ABOVE, waves.RAMP_BELOW)
    fall = round((above + below) / waves.RAMP_SLOPE)
    times = [int(n) for n in re.findall(r"tclk0 \+ (\d+) \* tclk\}", deck)]
    assert times[:3] == [waves.RAMP_START, waves.RAMP_START + fall, waves.RAMP_START + 2 * fall]


# ---- the bootstrap block bench's own SOA list against the cell ------------------------------------

def test_block_bench_soa_list_matches_the_cell():
    # benches/blocks/bootstrap_tb.sp types its device list by hand (ngspice reads no schematic):
    # each device's nets, type and rating there must be the cell's
    import re
    deck = (pathlib.Path(__file__).resolve().parent.parent / "benches" / "blocks" / "bootstrap_tb.sp").read_text()
    ratings = {name: float(value) for name, value in re.findall(r"^\.param (vmax_\w+)=([0-9.]+)$", deck, re.M)}
    assert ratings == {"vmax_soa": 1.98, "vmax_thick": 5.5}
    limit_of = {"vsoa": ratings["vmax_soa"], "vthick": ratings["vmax_thick"]}
    net_of = {"gnd": "vss", "nvdd": "vdd", "nvmon": "vmon", "nclks": "clks", "nvbot": "vbot", "nvg": "vgate",
              "nct": "cb_top", "ncb": "cb_bot", "ng4": "g4", "nn5": "n5", "nckb": "clksb", "ng5": "g5", "ng5b": "g5b"}
    lines = re.findall(r"^let m_(\w+) = (\w+) - vecmax\(st\((\w+),(\w+),(\w+),(\w+),on([np])\((\w+),(\w+),(\w+)\)\)\*w\)$",
                       deck, re.M)
    listed = {}
    for name, limit, d, g, s, b, kind, *on in lines:
        assert on == [d, g, s], name
        listed[name.upper()] = (name.upper(), kind, *(net_of[n] for n in (d, g, s, b)), limit_of[limit])
    assert listed == {device[0]: device for device in waves.cell_devices()}
