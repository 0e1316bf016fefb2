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
