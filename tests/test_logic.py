"""moire.logic, the logic bench's runner: its parser of the bench's output (tests/cases/logic/,
written here) and its refusals. A missing tool, a failed compile or run, and an output without a
well-formed failures line must fail, never read as zero failures. Icarus itself is not run: the
tools here are stand-in scripts on PATH."""

import os
import pathlib
import stat

import pytest

from moire import logic

CASES = pathlib.Path(__file__).parent / "cases" / "logic"


def read(name):
    return (CASES / name).read_text()


def test_good_log():
    assert logic.parse(read("good.log")) == {"parts": 82, "checks": 95763, "failures": 0}


def test_failing_log_counts_its_fail_lines():
    assert logic.parse(read("failing.log"))["failures"] == 2


@pytest.mark.parametrize("name, words", [("no_failures_line.log", "no failures line"),
                                         ("garbled.log", "garbled"),
                                         ("uncounted.log", "printed 1 FAIL lines")])
def test_bad_logs_fail(name, words):
    with pytest.raises(logic.LogicError, match=words):
        logic.parse(read(name))


def test_figure_printed_twice_fails():
    with pytest.raises(logic.LogicError, match="twice"):
        logic.parse(read("good.log") + "failures = 0\n")


def test_parameter_overrides_name_the_top():
    assert logic.parameter_options(None) == []
    assert logic.parameter_options({"W_S": 0.25}) == ["-Ptrim_search_tb.W_S=0.25"]


def tools(tmp_path, monkeypatch, scripts, system=True):
    """Stand-in tools: {name: shell body} as scripts in a folder put first on PATH, followed by
    /usr/bin:/bin (for cat) unless system is False."""
    folder = tmp_path / "bin"
    folder.mkdir()
    for name, body in scripts.items():
        path = folder / name
        path.write_text("#!/bin/sh\n" + body + "\n")
        path.chmod(path.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", str(folder) + (":/usr/bin:/bin" if system else ""))


def test_missing_iverilog_fails(tmp_path, monkeypatch, capsys):
    tools(tmp_path, monkeypatch, {"vvp": "exit 0"}, system=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main(["bench"]) != 0
    out, err = capsys.readouterr()
    assert "iverilog is not on PATH" in err and "failures" not in out


def test_compile_error_fails(tmp_path, monkeypatch):
    tools(tmp_path, monkeypatch, {"iverilog": "echo 'tb/trim_search_tb.sv:3: syntax error' >&2; exit 2",
                                  "vvp": "exit 0"})
    with pytest.raises(logic.LogicError, match="iverilog failed .*syntax error"):
        logic.run_bench(tmp_path / "run")


def test_vvp_exit_fails_even_with_a_failures_line(tmp_path, monkeypatch):
    tools(tmp_path, monkeypatch, {"iverilog": "exit 0", "vvp": f"cat {CASES / 'good.log'}; exit 1"})
    with pytest.raises(logic.LogicError, match="vvp failed"):
        logic.run_bench(tmp_path / "run")


def test_run_reads_the_output_and_keeps_the_log(tmp_path, monkeypatch):
    tools(tmp_path, monkeypatch, {"iverilog": "exit 0", "vvp": f"cat {CASES / 'failing.log'}"})
    assert logic.run_bench(tmp_path / "run")["failures"] == 2
    assert (tmp_path / "run" / "logic_bench.log").read_text() == read("failing.log")


def test_usage():
    assert logic.main([]) == 2 and logic.main(["bench", "extra"]) == 2
