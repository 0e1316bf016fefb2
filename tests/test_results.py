"""tools/results.py reads signoff's table.md rows (tests/cases/results/, written here) and names
each by its [[spec]] entry; a short or missing table fails."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import results  # noqa: E402

CASES = ROOT / "tests" / "cases" / "results"


def test_rows_known_answer_with_escaped_pipes():
    rows = results.table_rows(CASES / "table.md")
    assert len(rows) == 2
    assert rows[0][0].startswith("|falling trip point - 1.20 V| of each")   # the escaped pipes are text
    assert rows[0][1:5] == ["at most 8", "2.7", "mV", "ss_cold sample 17"]
    assert rows[1][2] == "28.65" and rows[1][6] == "30.1"


def test_rows_are_named_by_their_spec_entries():
    names = results.specs("signoff/monitor.toml")
    rows = results.table_rows(CASES / "table.md")
    assert [names[row[0]] for row in rows] == ["trip_trimmed", "hysteresis"]


def test_short_row_fails():
    with pytest.raises(results.ResultsError):
        results.table_rows(CASES / "garbled.md")


def test_missing_table_fails():
    with pytest.raises(results.ResultsError):
        results.table_rows(CASES / "absent.md")


def model_logs(root, drop=None):
    for corner in results.CORNERS:
        folder = root / "build" / "signoff" / "monitor" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        lines = [f"{figure} = {n + 0.5}" for n, (figure, _, _) in enumerate(results.MODEL_FIGURES)
                 if not (corner == "ff_hot" and figure == drop)]
        (folder / "command.log").write_text("\n".join(["a banner line"] + lines) + "\n")


def test_model_table_has_a_row_a_figure_and_a_column_a_corner(tmp_path, monkeypatch):
    model_logs(tmp_path)
    monkeypatch.setattr(results, "ROOT", tmp_path)
    text = results.model_table("run X")
    rows = [line for line in text.splitlines() if line.startswith("| ") and not line.startswith("| figure")]
    assert len(rows) == len(results.MODEL_FIGURES)
    assert rows[0] == "| W_S, C_S / C_tot | 0.50000 | 0.50000 | 0.50000 |"


def test_model_table_fails_on_a_missing_figure_or_corner(tmp_path, monkeypatch):
    model_logs(tmp_path, drop="trim_dnl_lsb")
    monkeypatch.setattr(results, "ROOT", tmp_path)
    with pytest.raises(results.ResultsError):
        results.model_table("run X")
    monkeypatch.setattr(results, "ROOT", tmp_path / "nothing")
    with pytest.raises(results.ResultsError):
        results.model_table("run X")


def test_typical_values_take_tt_without_supply_or_temperature(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "boot_drive,tt,1.6,V,schematic\nboot_drive,ss_cold,1.4,V,schematic\n"
                    "soa_cold,tt temp=-20 vdd=1.98,0.5,V,schematic\n"
                    "trip_trimmed,tt sample 1,2.0,mV,schematic\ntrip_trimmed,tt sample 2,4.0,mV,schematic\n")
    typical = results.typical_values(path)
    assert typical["boot_drive"] == pytest.approx(1.6)
    assert typical["trip_trimmed"] == pytest.approx(3.0)
    assert typical["soa_cold"] is None


def test_typical_values_fail_on_garbled_or_missing(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nboot_drive,tt,n/a,V,schematic\n")
    with pytest.raises(results.ResultsError):
        results.typical_values(path)
    path.write_text("something else\n")
    with pytest.raises(results.ResultsError):
        results.typical_values(path)
    with pytest.raises(results.ResultsError):
        results.typical_values(tmp_path / "absent.csv")


def port_logs(root, drop=None):
    wanted = {}
    for folder, bench, suffix, figure, _, _ in results.PORT_FIGURES:
        for corner in results.CORNERS:
            wanted.setdefault((folder, bench, corner + suffix), []).append(figure)
    for folder, run, _ in results.DECOUPLING:
        wanted.setdefault((folder, "ports", run), []).extend(
            ["vmon_dip_mv_1v5", "vmon_error_uv_1v5", "vmon_dip_mv_1v0", "vmon_error_uv_1v0"])
    for (folder, bench, run), names in wanted.items():
        path = root / "build" / "datasheet" / folder / "spec" / bench / run
        path.mkdir(parents=True, exist_ok=True)
        lines = [f"{name} = {n + 1.25}" for n, name in enumerate(sorted(set(names))) if name != drop]
        (path / "post.log").write_text("\n".join(lines) + "\n")


def test_ports_table_known_answer(tmp_path, monkeypatch):
    port_logs(tmp_path)
    monkeypatch.setattr(results, "ROOT", tmp_path)
    text = results.ports_table("abc")
    assert "| FLAG rises after CLK's falling edge (ns) |" in text
    assert text.count("\n| ") == len(results.PORT_FIGURES) + len(results.DECOUPLING) + 2


def test_ports_table_fails_on_a_missing_figure(tmp_path, monkeypatch):
    port_logs(tmp_path, drop="flag_fall_ns")
    monkeypatch.setattr(results, "ROOT", tmp_path)
    with pytest.raises(results.ResultsError):
        results.ports_table("abc")
