"""CI cost read off run folders"""

import json
import os
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import cicost  # noqa: E402


def write(path, when):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x")
    os.utime(path, (when, when))


def build(tmp_path, spans, report=True):
    """A signoff folder whose runs span the given seconds: {(bench, run): seconds}."""
    root = tmp_path / "monitor"
    for (bench, run), seconds in spans.items():
        write(root / "spec" / bench / run / "run.sp", 1000.0)
        write(root / "spec" / bench / run / "run.log", 1000.0 + seconds)
    if report:
        checks = {"drc": {"seconds": 7.0}, "spec": {"seconds": 99.0}}
        (root / "report.json").write_text(json.dumps({"checks": checks}))
    return root


def test_run_seconds_known_answer(tmp_path):
    root = build(tmp_path, {("trim", "tt_sample_1"): 30.0, ("trim", "tt_sample_2"): 50.0, ("noise", "tt"): 700.0})
    found = cicost.runs(root)
    assert sorted(found[("rows", "trim")]) == [30.0, 50.0]
    assert found[("rows", "noise")] == [700.0]
    assert cicost.tool_seconds(root) == {"drc": 7.0}


def test_table_sums_and_picks_the_longest_in_either_order(tmp_path):
    for spans in ({("a", "tt"): 10.0, ("b", "tt"): 90.0}, {("a", "tt"): 90.0, ("b", "tt"): 10.0}):
        root = build(tmp_path / str(len(list(tmp_path.iterdir()))), spans)
        text, total = cicost.table({"monitor": root}, "run X")
        assert total == pytest.approx(107.0)
        assert "longest single run 90 s" in text


def test_a_run_with_one_file_fails(tmp_path):
    root = build(tmp_path, {("trim", "tt"): 30.0})
    (root / "spec" / "trim" / "tt" / "run.log").unlink()
    with pytest.raises(cicost.CostError):
        cicost.runs(root)


def test_an_unfinished_run_fails(tmp_path):
    root = build(tmp_path, {("trim", "tt"): 30.0}, report=False)
    with pytest.raises(cicost.CostError):
        cicost.runs(root)
