"""Tests of moire/transfer.py's reading of the model bench's transfer.csv (inputs in
tests/cases/transfer/, written for these tests)."""

import pathlib

import pytest

from moire import figures, transfer

CASES = pathlib.Path(__file__).parent / "cases" / "transfer"


def test_reads_every_code_in_order():
    trips = transfer.read_transfer(CASES / "good.csv")
    assert len(trips) == 64
    assert trips[0] == pytest.approx(0.6 * 304 / 168, abs=1e-7)
    assert trips[63] == pytest.approx(0.6 * 367 / 168, abs=1e-7)


@pytest.mark.parametrize("name", ["short.csv", "no_header.csv", "garbled.csv"])
def test_a_short_headless_or_garbled_file_fails(name):
    with pytest.raises(ValueError):
        transfer.read_transfer(CASES / name)


def test_figures_are_read_from_name_equals_value_lines(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("trim_dnl_lsb = 0.0164\nnoise line\nlsb_mv = 3.58\n")
    assert figures.read(log) == {"trim_dnl_lsb": 0.0164, "lsb_mv": 3.58}


@pytest.mark.parametrize("text", ["bad = x\n", "trip_mv = nan\n"])
def test_a_garbled_figure_or_a_missing_log_fails(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text("lsb_mv = 3.58\n" + text)
    with pytest.raises(ValueError):
        figures.read(log)
    with pytest.raises(ValueError):
        figures.read(tmp_path / "absent.log")
