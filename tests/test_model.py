"""Tests of the model bench's own code (moire/model.py) and of the model's port timing
(model/monitor.sv in Icarus)."""

import pathlib
import subprocess

import numpy as np
import pytest

from moire import model, ngspice, search

CASES = pathlib.Path(__file__).parent / "cases" / "model"
ROOT = pathlib.Path(__file__).resolve().parent.parent
IDEAL = {"W_S": 168 / 543, "W_R": 304 / 543, **{f"W_B{k}": 2 ** k / 543 for k in range(6)}, "W_H": 8 / 543}


def ideal_trip(code):
    return 0.6 * (304 + code) / 168


def trip_lines(trips):
    return "".join(f"trip {code} {volts:.9f}\n" for code, volts in enumerate(trips))


def test_parse_trips_reads_every_code():
    trips = [ideal_trip(c) for c in range(64)]
    text = "some banner\n" + trip_lines(trips) + "trip_tb.sv:63: $finish called\n"
    assert model.parse_trips(text) == pytest.approx(trips, abs=1e-9)


@pytest.mark.parametrize("name", ["trips_repeated.txt", "trips_garbled.txt", "trips_missing.txt"])
def test_parse_trips_fails_on_bad_output(name):
    with pytest.raises((ngspice.SimulationError, ValueError)):
        model.parse_trips((CASES / name).read_text())


def test_parse_trips_fails_without_any_line():
    with pytest.raises(ngspice.SimulationError):
        model.parse_trips("")


def test_steps_of_an_ideal_trim_are_one_lsb():
    steps, lsb = model.steps_in_lsb([ideal_trip(c) for c in range(64)])
    assert lsb == pytest.approx(0.6 / 168)
    assert np.max(np.abs(steps - 1)) < 1e-9


def test_a_half_bit_4_moves_the_step_at_16():
    # bit 4 with 8 units: T(c) = 0.6 (304 + units(c)) / 168
    units = lambda c: sum(((c >> k) & 1) * n for k, n in enumerate([1, 2, 4, 8, 8, 32]))
    steps, lsb = model.steps_in_lsb([0.6 * (304 + units(c)) / 168 for c in range(64)])
    lsb_units = lsb * 168 / 0.6
    assert steps[15] == pytest.approx(-7 / lsb_units)      # 15 -> 16: +8 - 15 units
    assert steps[0] == pytest.approx(1 / lsb_units)
    assert np.max(np.abs(steps - 1)) > 0.5


def test_steps_fail_on_a_falling_trim_or_a_short_list():
    with pytest.raises(ValueError):
        model.steps_in_lsb([ideal_trip(63 - c) for c in range(64)])
    with pytest.raises(ValueError):
        model.steps_in_lsb([ideal_trip(c) for c in range(63)])


def records(pairs, code=16):
    return [{"xy": xy, "flag": flag, "code": code, "hys": 0, "vmon": 1.1, "vref": 0.6} for xy, flag in pairs]


@pytest.mark.parametrize("order", [1, -1])
def test_threshold_is_the_middle_of_the_closest_pair(order):
    pairs = [(1.5e-3, True), (0.9e-3, False), (1.2e-3, True), (1.0e-3, False), (0.2e-3, False)][::order]
    value, width = model.threshold(records(pairs), 16)
    assert value == pytest.approx(1.1e-3)
    assert width == pytest.approx(0.2e-3)


def test_threshold_fails_when_the_decisions_cross_or_go_one_way():
    with pytest.raises(search.SearchError):
        model.threshold(records([(1.0e-3, True), (1.2e-3, False)]), 16)
    with pytest.raises(search.SearchError):
        model.threshold(records([(1.0e-3, True), (1.2e-3, True)]), 16)
    with pytest.raises(search.SearchError):
        model.threshold(records([(1.0e-3, True), (0.8e-3, False)]), 32)


def test_pedestal_recovers_a_known_line():
    ped0, pedv = 0.4e-3, -2e-3
    rows = []
    for vmon, code in ((1.15, 0), (1.25, 0), (1.14, 16), (1.25, 47), (1.2, 32)):
        xy = -IDEAL["W_S"] * vmon + model.reference_weight(IDEAL, code, 0) * 0.6 + ped0 + pedv * vmon
        rows.append({"xy": xy, "vmon": vmon, "vref": 0.6, "code": code, "hys": 0, "flag": False})
    rows.append({"xy": 5.0, "vmon": 1.15, "vref": 0.61, "code": 0, "hys": 0, "flag": False})  # not at 0.6 V
    got0, gotv, rms = model.pedestal(rows, IDEAL)
    assert got0 == pytest.approx(ped0, abs=1e-9)
    assert gotv == pytest.approx(pedv, abs=1e-9)
    assert rms < 1e-9


def test_pedestal_needs_a_span_of_vmon():
    rows = [{"xy": 0.0, "vmon": 1.2, "vref": 0.6, "code": 0, "hys": 0, "flag": False}] * 4
    with pytest.raises(search.SearchError):
        model.pedestal(rows, IDEAL)


def test_the_charge_equation_gives_the_ideal_trip_and_its_offsets_sign():
    assert model.model_trip_nominal(IDEAL, 0, 0, 0, 32) == pytest.approx(1.2)
    # a threshold of +1 mV at X needs X - Y 1 mV higher: VMON lower by 1 mV / W_S
    assert model.model_trip_nominal(IDEAL, 0, 0, 1e-3, 32) == pytest.approx(1.2 - 1e-3 / IDEAL["W_S"])


def test_cmp_fall_follows_the_fixtures_supply_keys():
    assert model.cmp_fall(1.62) == pytest.approx(527.837e-9)
    assert model.cmp_fall(1.80) == pytest.approx(511.506e-9)
    assert model.cmp_fall(1.98) == pytest.approx(507.557e-9)


def test_the_model_with_ideal_weights_trips_at_the_ideal_ratio(tmp_path):
    trips = model.run_model(IDEAL, tmp_path)
    assert trips == pytest.approx([ideal_trip(c) for c in range(64)], abs=1e-6)
    assert "`define MODEL_PARAMS" in (tmp_path / "model_params.svh").read_text()


def test_the_model_moves_with_its_offset(tmp_path):
    params = dict(IDEAL, VOS_0=1e-3)
    trips = model.run_model(params, tmp_path)
    assert trips[32] == pytest.approx(1.2 - 1e-3 / IDEAL["W_S"], abs=1e-6)


def test_the_models_port_timing(tmp_path):
    out = tmp_path / "timing.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(out), str(ROOT / "model" / "monitor.sv"),
                    str(CASES / "timing_tb.sv")], check=True)
    text = subprocess.run(["vvp", "-n", str(out)], capture_output=True, text=True, check=True).stdout
    checks = [line.split() for line in text.splitlines() if line.startswith("check ")]
    assert len(checks) == 7
    assert [c[1] for c in checks if c[2] != "PASS"] == []


def test_run_model_fails_without_icarus(tmp_path, monkeypatch):
    monkeypatch.setattr(model.shutil, "which", lambda tool: None)
    with pytest.raises(ngspice.SimulationError):
        model.run_model(IDEAL, tmp_path)
