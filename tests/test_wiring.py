"""Wiring measurement"""

import pathlib
import re
import subprocess
import sys

import pytest

from moire import wiring

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "wiring"
LINE = re.compile(r"^\s*(\w+) = (\S+)$")


def run(*args):
    """(exit code, {name: value}, stderr) of `python3 -m moire.wiring args`"""
    done = subprocess.run([sys.executable, "-m", "moire.wiring", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    figures = {}
    for line in done.stdout.splitlines():
        match = LINE.match(line)
        assert match, f"unparsed output line {line!r}"
        figures[match[1]] = float(match[2])
    return done.returncode, figures, done.stderr


def test_known_answer():
    code, figures, err = run(CASES / "small.spice", "vbot")
    assert code == 0, err
    # 100 + 20 + 30 + 6 + 4 + 4 fF; the self-capacitor and the X line (a MIM unit) do not count
    assert figures["vbot_wiring_ff"] == pytest.approx(164.0, abs=0.01)
    assert figures["vbot_to_VREFN_ff"] == pytest.approx(100.0, abs=0.01)
    assert figures["vbot_to_x_ff"] == pytest.approx(20.0, abs=0.01)
    assert figures["vbot_to_vss_ff"] == pytest.approx(30.0, abs=0.01)
    assert figures["vbot_to_xarray_br_ff"] == pytest.approx(10.0, abs=0.01)
    assert figures["vbot_to_VMON_ff"] == pytest.approx(4.0, abs=0.01)
    assert len(figures) == 6


def test_shares_come_largest_first_and_add_up():
    code, figures, err = run(CASES / "small.spice", "VBOT", "x")
    assert code == 0, err
    names = list(figures)
    assert names[0] == "VBOT_wiring_ff" and names[1] == "VBOT_to_VREFN_ff"
    shares = [value for name, value in figures.items() if name.startswith("VBOT_to_")]
    assert shares == sorted(shares, reverse=True)
    assert sum(shares) == pytest.approx(figures["VBOT_wiring_ff"], abs=0.02)
    # x: 200 fF to VREFN, then 20 fF to vbot (named VBOT in the file)
    assert figures["x_wiring_ff"] == pytest.approx(220.0, abs=0.01)
    assert list(figures)[-2:] == ["x_to_VREFN_ff", "x_to_VBOT_ff"]


@pytest.mark.parametrize("case", ["garbled.spice", "short.spice", "negative.spice", "two_cells.spice",
                                  "no_caps.spice", "absent.spice"])
def test_a_garbled_or_missing_extraction_fails(case):
    code, figures, err = run(CASES / case, "vbot")
    assert code == 1 and not figures and err.startswith("error:")


def test_a_net_that_no_capacitor_touches_fails():
    code, figures, err = run(CASES / "small.spice", "vgate")
    assert code == 1 and "vgate" in err


def test_usage():
    code, _, err = run(CASES / "small.spice")
    assert code == 2 and err.startswith("usage:")


@pytest.mark.parametrize("word, value", [("1e-13", 1e-13), ("20f", 2e-14), ("0.03p", 3e-14), ("6.0fF", 6e-15),
                                         ("1meg", 1e6), ("2.5F", 2.5e-15)])
def test_values_with_spice_scales(word, value):
    assert wiring.farads(1, word) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("word", ["12x", "f", "1e-13q", ""])
def test_a_value_that_does_not_parse_fails(word):
    with pytest.raises(wiring.WiringError):
        wiring.farads(1, word)
