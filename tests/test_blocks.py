"""The block-bench runner: corner rewriting and figure parsing against known answers; decks that
can't be put at a corner, garbled figures and runs that print nothing must fail."""

import os
import pathlib
import stat

import pytest

from moire import blocks

CASES = pathlib.Path(__file__).parent / "cases" / "blocks"
LIB = "/kit/sky130A/libs.tech/combined/sky130.lib.spice"


def base_dir(tmp_path):
    base = tmp_path / "benches" / "blocks"
    base.mkdir(parents=True)
    return base


def test_rewrite_known_answer(tmp_path):
    base = base_dir(tmp_path)
    got = blocks.rewrite((CASES / "deck.sp").read_text(), "ss_cold", seed=7, base=base, lib=LIB)
    want = (CASES / "deck_at_ss_cold_seed7.sp").read_text()
    want = want.replace("KITLIB", LIB).replace("BASE", str(tmp_path.resolve()))
    assert got == want


@pytest.mark.parametrize("corner, section, vdd, temp", [("tt", "tt", "1.8", "27"), ("ss_cold", "ss", "1.62", "-20"),
                                                         ("ff_hot", "ff", "1.98", "85")])
def test_rewrite_corners(corner, section, vdd, temp):
    deck = f".lib $PDK_ROOT/{blocks.KIT_LIB} tt\n.param vdd=1.8\n.temp 27\n"
    assert blocks.rewrite(deck, corner, lib=LIB).splitlines() == [f".lib {LIB} {section}", f".param vdd={vdd}",
                                                                   f".temp {temp}"]


def test_mismatch_suffix_kept():
    deck = f".lib {LIB} tt_mm\n.param vdd=1.8\n.temp 27\n.option seed=3\n"
    assert blocks.rewrite(deck, "ff_hot", seed=11, lib=LIB).splitlines() == [
        f".lib {LIB} ff_mm", ".param vdd=1.98", ".temp 85", ".option seed=11"]


@pytest.mark.parametrize("deck, corner, seed", [
    (".param vdd=1.8\n.temp 27\n", "tt", None),                                          # no .lib
    (f".lib {LIB} tt\n.temp 27\n", "tt", None),                                          # no vdd line
    (f".lib {LIB} tt\n.param vdd=1.8 vcm=0.6\n.temp 27\n", "tt", None),                  # vdd not alone
    (f".lib {LIB} tt\n.param vdd=1.8\n", "tt", None),                                     # no .temp
    (f".lib {LIB} tt\n.param vdd=1.8\n.param vdd=1.8\n.temp 27\n", "tt", None),          # two vdd lines
    (f".lib {LIB} tt\n.param vdd=1.8\n.temp 27\n", "nokit", None),                       # no such corner
    (f".lib {LIB} tt\n.param vdd=1.8\n.temp 27\n", "tt", 4),                             # seed, no seed line
    (f".lib {LIB} tt_mm\n.param vdd=1.8\n.temp 27\n.option seed=1\n", "tt", None),       # seed line, no seed
])
def test_rewrite_refuses(deck, corner, seed):
    with pytest.raises(blocks.DeckError):
        blocks.rewrite(deck, corner, seed=seed, lib=LIB)


def test_parse_known_answer():
    figures = blocks.parse_figures((CASES / "output.txt").read_text())
    assert figures == {"tdp": 7.19649e-09, "lp": 1.799995, "vc0": 0.6005, "td_1mv_ns": 7.19649,
                       "q_decision_fc": 240.8509, "i_after_decision_na": 0.7028668, "kick_cm_float_mv": 27.1353}


@pytest.mark.parametrize("line", ["offset_mv = 1.2.3", "offset_mv = nan", "offset_mv = inf", "offset_mv =",
                                  "offset_mv = -1.000000e+30", "offset_mv = 1.5e+00junk",
                                  "tdp = 7.1e-09 targ= abc", "tdp = 7.1e-09 and more words",
                                  "x = 1.000000e+00, 2.000000e+00"])
def test_parse_garbled_fails(line):
    with pytest.raises(blocks.FigureError):
        blocks.parse_figures("Circuit: * deck\nok_one = 1.0\n" + line + "\n")


def test_errors_skip_measure_notes():
    text = ("Error: measure  tdn  (WHEN) : out of interval\n"
            " meas tran tdn when v(outn)=0.9 failed!\n"
            "Error: unknown subckt: x1 a b strongarm\n")
    assert blocks.errors(text) == ["Error: unknown subckt: x1 a b strongarm"]


def test_seed_list():
    assert blocks.seed_list("1-3,7") == [1, 2, 3, 7]
    for bad in ("", "0", "a-b", "1-", "3;4"):
        with pytest.raises(Exception):
            blocks.seed_list(bad)


def test_summary_sigma():
    results = [blocks.Result("b", f"tt_seed{n}", {"offset_mv": v}, True, "", None) for n, v in ((1, 1.0), (2, 3.0))]
    assert blocks.summary(results) == ["b tt offset_mv_mean = 2", "b tt offset_mv_sigma = 1.41421",
                                       "b tt offset_mv_n = 2"]


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    """A benches/blocks folder, a kit library file and an `ngspice` that prints what FAKE_OUT holds."""
    base = base_dir(tmp_path)
    (base / "one.sp").write_text(f".lib $PDK_ROOT/{blocks.KIT_LIB} tt\n.param vdd=1.8\n.temp 27\n")
    lib = tmp_path / "pdk" / blocks.KIT_LIB
    lib.parent.mkdir(parents=True)
    lib.write_text("* kit\n")
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text('#!/bin/sh\nprintf "%b" "$FAKE_OUT"\nexit "${FAKE_RC:-0}"\n')
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setattr(blocks, "BENCHES", base)
    monkeypatch.setattr(blocks, "BUILD", tmp_path / "build")
    return tmp_path


@pytest.mark.parametrize("out, rc, ok", [("x = 1.0\\n", 0, True), ("", 0, False), ("x = 1.0\\n", 1, False),
                                         ("x = 1.0\\ny = oops\\n", 0, False),
                                         ("x = 1.0\\nError: unknown subckt\\n", 0, False)])
def test_run_fails_unless_figures(fake_kit, monkeypatch, out, rc, ok):
    monkeypatch.setenv("FAKE_OUT", out)
    monkeypatch.setenv("FAKE_RC", str(rc))
    result = blocks.run("one", "tt")
    assert result.ok is ok
    deck = (fake_kit / "build" / "one" / "tt" / "deck.sp").read_text()
    assert f".lib {fake_kit / 'pdk' / blocks.KIT_LIB} tt" in deck
    assert blocks.main(["one", "--corner", "tt"]) == (0 if ok else 1)


def test_missing_kit_fails(fake_kit, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit / "nokit"))
    monkeypatch.setenv("FAKE_OUT", "x = 1.0\\n")
    assert not blocks.run("one", "tt").ok


def test_missing_bench_is_a_usage_error(fake_kit):
    with pytest.raises(SystemExit) as stop:
        blocks.main(["nosuchbench"])
    assert stop.value.code == 2
