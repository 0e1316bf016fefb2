"""The array's arithmetic check (design-review finding DR3) on the real array and on small
netlists with a known answer or a known fault (tests/cases/array/)."""

import pathlib
import re
import subprocess
import sys

import pytest

from moire import arraycheck

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "array"
LINE = re.compile(r"^(\w+) = (\S+)$")


def run(*args):
    """(exit code, {name: value}, stderr) of `python3 -m moire.arraycheck args`."""
    done = subprocess.run([sys.executable, "-m", "moire.arraycheck", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    figures = {}
    for line in done.stdout.splitlines():
        match = LINE.match(line)
        assert match, f"unparsed output line {line!r}"
        assert match[1] not in figures, f"{match[1]} printed twice"
        figures[match[1]] = float(match[2])
    return done.returncode, figures, done.stderr


def plan(c_s, c_r, trim, c_h):
    """The plan's arithmetic, written out here from the counts, apart from the checker."""
    return {"trip_code0_v": 0.6 * c_r / c_s, "trip_code63_v": 0.6 * (c_r + sum(trim)) / c_s,
            "lsb_mv": 600.0 / c_s, "window_mv": 600.0 * c_h / c_s}


def test_real_array_known_answer():
    code, figures, err = run(ROOT / "cells" / "array.spice")
    assert code == 0, err
    counts = {"units_cs": 168, "units_cr": 304, "units_ch": 8, "units_cyr": 336, "units_cyn": 207,
              "units_x": 543, "units_y": 543,
              **{f"units_trim{k}": 2 ** k for k in range(6)}}
    assert {name: figures[name] for name in counts} == counts
    assert figures["binary_trim"] == 1
    # 0.6 x 304 / 168 = 1.08571 V, 0.6 x 367 / 168 = 1.31071 V, 600 / 168 = 3.5714 mV, 8 x that
    expected = plan(168, 304, [1, 2, 4, 8, 16, 32], 8)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-5 if name.endswith("_v") else 1e-3), name
    assert figures["trip_code0_v"] == pytest.approx(1.0857, abs=1e-4) and figures["trip_code0_v"] < 1.10
    assert figures["trip_code63_v"] == pytest.approx(1.3107, abs=1e-4) and figures["trip_code63_v"] > 1.30
    assert figures["lsb_mv"] == pytest.approx(3.571, abs=1e-3)      # 1.786 or 7.14 for a factor of 2
    assert figures["window_mv"] == pytest.approx(28.57, abs=1e-2)
    # a swapped C_S / C_R would read 0.6 x 168 / 304 = 0.33 V at code 0
    assert set(figures) == set(counts) | set(expected) | {"binary_trim"}


def test_default_path_is_the_real_array():
    assert run() == run(ROOT / "cells" / "array.spice")


def test_small_array_with_continuations_and_comments():
    code, figures, err = run(CASES / "small.spice")
    assert code == 0, err
    trim = [1, 2, 4, 8, 16, 32]
    assert [figures[f"units_trim{k}"] for k in range(6)] == trim
    assert (figures["units_cs"], figures["units_cr"], figures["units_ch"], figures["units_cyr"],
            figures["units_cyn"], figures["units_y"]) == (6, 10, 2, 1, 4, 5)
    assert figures["units_x"] == 6 + 10 + 63 + 2
    for name, value in plan(6, 10, trim, 2).items():
        assert figures[name] == pytest.approx(value, rel=1e-5), name
    assert figures["binary_trim"] == 1


def test_trim_bit_of_15_units_is_not_binary_but_computed():
    code, figures, err = run(CASES / "trim15.spice")
    assert code == 0, err
    trim = [1, 2, 4, 15, 16, 32]
    assert [figures[f"units_trim{k}"] for k in range(6)] == trim
    assert figures["binary_trim"] == 0
    assert figures["trip_code63_v"] == pytest.approx(0.6 * 80 / 6, rel=1e-5)
    for name, value in plan(6, 10, trim, 2).items():
        assert figures[name] == pytest.approx(value, rel=1e-5), name


@pytest.mark.parametrize("case, why", [
    ("m2", "m=2"),
    ("mult2", "mult=2"),
    ("m2_continued", "m=2"),
    ("garbled", "cannot read"),
    ("swapped", "wrong way round"),
    ("w2", "w=2"),
    ("neither", "neither X nor Y"),
    ("stray", "no group"),
    ("nogroup", "no unit of ch"),
    ("hidden", "unitcell"),
])
def test_faulty_netlist_fails_for_its_fault(case, why):
    code, figures, err = run(CASES / f"{case}.spice")
    assert code != 0
    assert figures == {}                          # no figure printed from a netlist that failed
    assert why in err, err


def test_missing_file_fails(tmp_path):
    code, figures, err = run(tmp_path / "array.spice")
    assert code != 0 and figures == {}
    assert "no such file" in err


def test_netlist_without_array_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text((CASES / "small.spice").read_text().replace(".SUBCKT array", ".subckt arrayx"))
    code, figures, err = run(path)
    assert code != 0 and figures == {} and "no `.subckt array`" in err


def test_array_without_ends_fails(tmp_path):
    path = tmp_path / "open.spice"
    path.write_text((CASES / "small.spice").read_text().replace(".ends array", ""))
    assert run(path)[0] != 0


def test_continuation_with_nothing_before_fails():
    with pytest.raises(arraycheck.ArrayError):
        arraycheck.logical_lines("* only a comment\n+ w=1 l=1\n")


def test_logical_lines_join_continuations_past_comments():
    text = "XA X VBOT\n* between\n\n+ sky130_fd_pr__cap_mim_m3_1 ; inline\n+ w=1 l=1\n* XB X BR m=2\nXC Y VREFN\n"
    assert [line for _, line in arraycheck.logical_lines(text)] == [
        "XA X VBOT sky130_fd_pr__cap_mim_m3_1 w=1 l=1", "XC Y VREFN"]
