"""The logic bench: the tester's trim search (rtl/trim_search.sv) around the real-number model
(model/monitor.sv) in Icarus, with its reset test (tb/trim_search_tb.sv, tb/trim_search_reset_tb.sv).

    python3 -m moire.logic bench

Compiles the bench with `iverilog -g2012` and runs it with `vvp -n`, both found on PATH, in
$SIGNOFF_DIR (build/logic when it is unset): iverilog.log, logic_bench.vvp and the bench's output
logic_bench.log. Prints `parts = N`, `checks = N` and, last, `failures = N` (the row logic_bench's
figure, logic_bench.failures).

The model's parameters are the bench top's defaults, model/monitor.sv's own (the array's ideal
ratios). run_bench(folder, params) also takes a {NAME: value} of them, passed to iverilog as
`-P trim_search_tb.NAME=value` overrides, for a parameter file later; the command passes none.

Exits non-zero, with a message on stderr and no figure, when a tool is missing, iverilog fails,
vvp exits non-zero (the bench's own $fatal when it does not finish), or the
output lacks a well-formed `parts`, `checks` or `failures` line, or its `FAIL` lines do not number
its failures.
"""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["model/monitor.sv", "rtl/trim_search.sv", "tb/trim_search_tb.sv", "tb/trim_search_reset_tb.sv"]
TOP = "trim_search_tb"
FIGURES = ("parts", "checks", "failures")   # the bench's figures, in the order printed

FIGURE = re.compile(r"^(\w+) = (.*)$")


class LogicError(RuntimeError):
    """The bench could not be built or run, or its output can't be read."""


def parse(text):
    """The bench's figures from its output: {name: int} for each of FIGURES. Each must stand once as
    `name = integer` (>= 0), and the number of `FAIL ` lines must equal `failures`."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if not re.fullmatch(r"\d+", value.strip()):
            raise LogicError(f"garbled figure line from the bench: {line.strip()!r}")
        if name in figures:
            raise LogicError(f"the bench printed {name} twice")
        figures[name] = int(value)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise LogicError(f"the bench printed no {' or '.join(missing)} line: it did not run to its end")
    fail_lines = sum(1 for line in text.splitlines() if line.startswith("FAIL "))
    if fail_lines != figures["failures"]:
        raise LogicError(f"the bench counts {figures['failures']} failures but printed {fail_lines} FAIL lines")
    return figures


def parameter_options(params):
    """iverilog's -P overrides of the bench top's model parameters ({NAME: value}; none: [])."""
    return [f"-P{TOP}.{name}={float(value):.17g}" for name, value in (params or {}).items()]


def run_bench(folder, params=None):
    """Compile and run the bench in `folder`; returns parse()'s figures."""
    folder = pathlib.Path(folder).resolve()   # vvp runs in it: the compiled file by its full path
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on PATH")
    compiled = folder / "logic_bench.vvp"
    command = (["iverilog", "-g2012", "-s", TOP, "-o", str(compiled)] + parameter_options(params)
               + [str(ROOT / source) for source in SOURCES])
    build = subprocess.run(command, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(" ".join(command) + "\n" + build.stdout + build.stderr)
    if build.returncode != 0:
        raise LogicError(f"iverilog failed (exit {build.returncode}): {build.stderr.strip() or build.stdout.strip()}")
    # no wall-clock limit: the bench bounds itself by count (cycles to DONE, and $fatal past 5 ms of
    # simulated time)
    run = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, cwd=folder)
    (folder / "logic_bench.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        tail = "\n".join((run.stdout + run.stderr).strip().splitlines()[-5:])
        raise LogicError(f"vvp failed (exit {run.returncode}): {tail}")
    return parse(run.stdout)


def bench():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    figures = run_bench(folder)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


def main(argv):
    if argv != ["bench"]:
        print("usage: python3 -m moire.logic bench", file=sys.stderr)
        return 2
    try:
        bench()
    except LogicError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
