"""Tests of the benches' reading of signoff's header."""

import pathlib

import pytest

from moire import bench, ngspice, search

CASES = pathlib.Path(__file__).parent / "cases" / "bench"


def header(monkeypatch, name):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / name))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "netlist.spice"))


def test_header_values_known_answer():
    vdd, temp, params = ngspice.header_values((CASES / "header_ss_cold_85.spice").read_text())
    assert (vdd, temp) == (1.62, 85.0)
    assert params["mc_mm_switch"] == "1" and "trim_code" not in params


def test_header_values_reads_a_parameter_of_the_run():
    vdd, temp, params = ngspice.header_values((CASES / "header_code0.spice").read_text())
    assert (vdd, temp, params["trim_code"]) == (1.8, 27.0, "0.0")


@pytest.mark.parametrize("name", ["header_no_vdd.spice", "header_garbled.spice", "header_empty_param.spice"])
def test_header_values_fail_on_a_bad_header(name):
    with pytest.raises(ngspice.SimulationError):
        ngspice.header_values((CASES / name).read_text())


def test_header_values_fail_on_an_empty_header():
    with pytest.raises(ngspice.SimulationError):
        ngspice.header_values("")


def test_missing_header_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "no_such_header.spice"))
    with pytest.raises(ngspice.SimulationError):
        ngspice.signoff_header()


def test_codes_follow_signoff(monkeypatch):
    header(monkeypatch, "header_code0.spice")
    assert bench.codes_to_run((0, 32, 63)) == (0,)
    header(monkeypatch, "header_ss_cold_85.spice")
    assert bench.codes_to_run((0, 32, 63)) == (0, 32, 63)


def test_a_code_that_is_no_code_fails(monkeypatch):
    header(monkeypatch, "header_code_half.spice")
    with pytest.raises(ngspice.SimulationError):
        bench.codes_to_run((32,))


def test_deck_restating_a_parameter_of_signoff_fails(monkeypatch):
    header(monkeypatch, "header_code0.spice")
    with pytest.raises(ngspice.SimulationError, match="trim_code"):
        ngspice.deck("t", "", {"trim_code": 32, "tclk": "1e-6"}, 1e-5)
    with pytest.raises(ngspice.SimulationError, match="vdd"):
        ngspice.deck("t", "", {"vdd": 1.8}, 1e-5)


def test_deck_puts_signoff_after_the_fixture(monkeypatch):
    header(monkeypatch, "header_ss_cold_85.spice")
    lines = ngspice.deck("t", "VVMON vmon_s 0 DC 1.2", {"trim_code": 32}, 1e-5).splitlines()
    fixture = next(n for n, line in enumerate(lines) if "fixture.spice" in line)
    signoff = next(n for n, line in enumerate(lines) if "header_ss_cold_85.spice" in line)
    own = lines.index(".param trim_code=32")
    assert fixture < signoff < own


def test_trim_refuses_a_code_from_signoff(monkeypatch):
    header(monkeypatch, "header_code0.spice")
    with pytest.raises(ngspice.SimulationError):
        bench.trim()


def test_noise_antiphase_refuses_an_unknown_pair(monkeypatch):
    header(monkeypatch, "header_pair3.spice")
    with pytest.raises(search.SearchError):
        bench.noise_antiphase()


def test_noise_refuses_runs_out_of_order():
    with pytest.raises(search.SearchError):
        bench.noise(runs="dc")
    with pytest.raises(search.SearchError):
        bench.noise(runs="")
