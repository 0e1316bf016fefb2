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


@pytest.mark.parametrize("corner, section, vdd, temp", [
    ("ss_1v62_85c", "ss", "1.62", "85"), ("ff_1v62_85c", "ff", "1.62", "85"), ("ff_1v98_m20c", "ff", "1.98", "-20"),
    ("sf_1v62_m20c", "sf", "1.62", "-20"), ("sf_1v98_85c", "sf", "1.98", "85"), ("fs_1v62_85c", "fs", "1.62", "85"),
    ("fs_1v98_m20c", "fs", "1.98", "-20")])
def test_rewrite_crossings(corner, section, vdd, temp):
    deck = f".lib $PDK_ROOT/{blocks.KIT_LIB} tt\n.param vdd=1.8\n.temp 27\n"
    assert blocks.rewrite(deck, corner, lib=LIB).splitlines() == [f".lib {LIB} {section}", f".param vdd={vdd}",
                                                                   f".temp {temp}"]


def test_crossings_listed():
    # architecture.md's "Corner closing": 3 named + 8 skews + 2 res/cap crossings (ss 1.62 V -20 C is ss_cold)
    assert len(blocks.CROSSINGS) == 13 and not set(blocks.CROSSINGS) & set(blocks.LOCKED)
    assert {c[0] for c in blocks.CROSSINGS.values()} == {"ss", "ff", "sf", "fs"}
    assert blocks.CORNERS["ss_cold_rclow"] == ("ss", "1.62", "-20", "low")
    assert blocks.CORNERS["ff_hot_rchigh"] == ("ff", "1.98", "85", "high")


def test_rewrite_rescap_known_answer(tmp_path):
    base = base_dir(tmp_path)
    got = blocks.rewrite((CASES / "plain.sp").read_text(), "ss_cold_rclow", base=base, lib=LIB,
                         params={"tp1f": "8.1", "tp2r": "19.5"})
    want = (CASES / "plain_at_ss_cold_rclow.sp").read_text()
    want = want.replace("KITDIR", str(pathlib.PurePosixPath(LIB).parent)).replace("BASE", str(tmp_path.resolve()))
    assert got == want


@pytest.mark.parametrize("corner", ["sf_1v98_m20", "ss_1v62_-20c", "fs_1.62_85c", "ss_cold_rcLOW", "tt_rchigh",
                                    "sf_1v80_27c", "ff hot", ""])
def test_garbled_crossing_refused(corner):
    with pytest.raises(blocks.DeckError):
        blocks.rewrite(f".lib {LIB} tt\n.param vdd=1.8\n.temp 27\n", corner, lib=LIB)


def test_mismatch_at_rescap_refused():
    with pytest.raises(blocks.DeckError):
        blocks.rewrite(f".lib {LIB} tt_mm\n.param vdd=1.8\n.temp 27\n.option seed=1\n", "ff_hot_rchigh", seed=1,
                       lib=LIB)


@pytest.mark.parametrize("params", [{"tp9": "1"}, {"vdd": "1.8"}, {"temp": "27"}, {"tp1f": "1", "bad name": "2"}])
def test_param_refused(params):
    with pytest.raises(blocks.DeckError):
        blocks.rewrite((CASES / "plain.sp").read_text(), "tt", lib=LIB, params=params)


def test_param_list():
    assert blocks.param_list(["tp1f=3.30", "tp2r=7.98e0"]) == {"tp1f": "3.30", "tp2r": "7.98e0"}
    for bad in (["tp1f"], ["tp1f="], ["tp1f=abc"], ["1x=3"], ["tp1f=1;tp2r=2"], ["tp1f=1", "tp1f=2"]):
        with pytest.raises(Exception):
            blocks.param_list(bad)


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


def test_main_crossings(fake_kit, monkeypatch):
    monkeypatch.setenv("FAKE_OUT", "x = 1.0\\n")
    assert blocks.main(["one", "--crossings"]) == 0
    assert sorted(p.name for p in (fake_kit / "build" / "one").iterdir()) == sorted(blocks.CROSSINGS)
    deck = (fake_kit / "build" / "one" / "ff_hot_rchigh" / "deck.sp").read_text()
    assert "rescap/res_high__cap_high.spice" in deck and "parameters_fet_ff.spice" in deck


def test_main_garbled_param_is_a_usage_error(fake_kit):
    with pytest.raises(SystemExit) as stop:
        blocks.main(["one", "--param", "tp1f=fast"])
    assert stop.value.code == 2


def test_missing_kit_fails(fake_kit, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit / "nokit"))
    monkeypatch.setenv("FAKE_OUT", "x = 1.0\\n")
    assert not blocks.run("one", "tt").ok


def test_missing_bench_is_a_usage_error(fake_kit):
    with pytest.raises(SystemExit) as stop:
        blocks.main(["nosuchbench"])
    assert stop.value.code == 2
