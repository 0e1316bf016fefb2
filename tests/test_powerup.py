"""The power-up row's post script (moire.powerup) against waveforms with a known answer.

tests/cases/powerup/ holds files in the layout that benches/powerup.sp writes (time and value of
vddr, vdd_lo, clk_lo, flag_lo, vdd_hi, clk_hi, flag_hi), at their breakpoints only: VDD from 0 to
1.62 V in 10 us, CLK (1 MHz, rising at 0.25 us + n us, 1 ns edges) and FLAG at the supply's level,
so r1 = 10.2505 us and r2 = 11.2505 us (the edges' middles):
  good          XLO's FLAG set by the decision at 9.755 us; XHI's a wrong 1 from 3.755 to 5.755 us
  in_time       XLO's FLAG set at 10.755 us, between r1 and r2 (just in time); XHI never wrong
  late          XLO's FLAG set at 11.755 us: one cycle late
  hi_late       XHI's FLAG cleared at 11.755 us: one cycle late
  glitch        XHI's FLAG at half the supply for a moment at 12.3 us
  short         the run ends at 12 us, under three periods after r2
  clock_stops   CLK stops at 10.5 us: one edge after VDD settles
  garbled       a value that is not a number; twelve_columns: a vector missing
"""

import pathlib
import re
import subprocess
import sys

import pytest

from moire import powerup
from moire.waves import WaveError, read

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "powerup"
VDD = 1.62


def judge(name):
    return powerup.judge(read(CASES / name, powerup.NAMES), VDD)


def test_known_answer():
    result = judge("good.txt")
    assert result["flag_right"] == 1
    assert result["settled"] == pytest.approx(10e-6, abs=1e-9)
    assert result["r2"]["vmon1p0"] == pytest.approx(11.2505e-6, abs=1e-10)
    assert result["wrong_until"]["vmon1p0"] == pytest.approx(9.755e-6, abs=1e-12)   # the last sample before its rise
    assert result["wrong_until"]["vmon1p45"] == pytest.approx(5.755e-6, abs=1e-12)  # the wrong 1 during the ramp


def test_set_between_r1_and_r2_passes():
    result = judge("in_time.txt")
    assert result["flag_right"] == 1
    assert result["wrong_until"]["vmon1p0"] == pytest.approx(10.755e-6, abs=1e-12)
    assert result["wrong_until"]["vmon1p45"] is None


@pytest.mark.parametrize("name, case", [("late.txt", "vmon1p0"), ("hi_late.txt", "vmon1p45")])
def test_one_cycle_late_fails(name, case):
    result = judge(name)
    assert result["flag_right"] == 0
    assert result["wrong_until"][case] == pytest.approx(11.755e-6, abs=1e-12)


def test_glitch_after_r2_fails():
    result = judge("glitch.txt")
    assert result["flag_right"] == 0
    assert result["wrong_until"]["vmon1p45"] == pytest.approx(12.3e-6, abs=1e-12)


@pytest.mark.parametrize("name", ["short.txt", "clock_stops.txt", "garbled.txt", "twelve_columns.txt", "absent.txt"])
def test_bad_input_raises(name):
    with pytest.raises(WaveError):
        judge(name)


def test_supply_short_of_the_run_raises():
    waves = read(CASES / "good.txt", powerup.NAMES)
    with pytest.raises(WaveError, match="never reaches"):
        powerup.judge(waves, 1.80)


def run_post(folder, name=None):
    """python3 -m moire.powerup on `folder` (with tests/cases/powerup/NAME as powerup.txt)."""
    if name is not None:
        (folder / "powerup.txt").write_bytes((CASES / name).read_bytes())
    env = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, "-m", "moire.powerup"], cwd=ROOT, env=env, capture_output=True, text=True)


def figures(text):
    return {m[1]: float(m[2]) for m in re.finditer(r"^(\w+) = (\S+)$", text, re.M)}


def test_post_prints_the_figures(tmp_path):
    done = run_post(tmp_path, "good.txt")
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["flag_right"] == 1
    assert got["flag_wrong_until_us_vmon1p0"] == pytest.approx(-0.245, abs=1e-6)
    assert got["flag_wrong_until_us_vmon1p45"] == pytest.approx(-4.245, abs=1e-6)
    assert got["r2_after_settle_us"] == pytest.approx(1.2505, abs=1e-4)


def test_post_never_wrong_is_the_runs_start(tmp_path):
    done = run_post(tmp_path, "in_time.txt")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["flag_wrong_until_us_vmon1p45"] == pytest.approx(-10.0, abs=1e-6)


def test_post_late_prints_zero(tmp_path):
    done = run_post(tmp_path, "late.txt")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["flag_right"] == 0


@pytest.mark.parametrize("name", [None, "garbled.txt", "short.txt"])
def test_post_fails_on_missing_or_garbled(tmp_path, name):
    done = run_post(tmp_path, name)
    assert done.returncode != 0
    assert "flag_right" not in done.stdout


def test_deck_matches_the_script():
    """benches/powerup.sp writes the vectors in NAMES' order, and its VMON levels are LEVELS."""
    deck = (ROOT / "benches" / "powerup.sp").read_text()
    written = re.search(r"^wrdata powerup\.txt (.*)$", deck, re.M)[1].split()
    assert written == [f"v({name})" for name in powerup.NAMES]
    for _, param, _, _ in powerup.CASES:
        assert float(re.search(rf"\b{param}=(\S+)", deck)[1]) == powerup.LEVELS[param]
    assert "uic" in re.search(r"^\.tran .*$", deck, re.M)[0]
