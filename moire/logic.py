"""Logic bench in Icarus"""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["model/monitor.sv", "rtl/trim_search.sv", "tb/trim_search_tb.sv", "tb/trim_search_reset_tb.sv"]
TOP = "trim_search_tb"
FIGURES = ("parts", "checks", "failures")   # in the order printed

FIGURE = re.compile(r"^(\w+) = (.*)$")


class LogicError(RuntimeError):
    """The bench could not be built or run, or its output can't be read."""


def parse(text):
    """{name: int} of the bench's figures. Each must stand once, and the `FAIL` lines must number
    the failures."""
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
    """iverilog's -P overrides of the bench top's model parameters."""
    return [f"-P{TOP}.{name}={float(value):.17g}" for name, value in (params or {}).items()]


def run_bench(folder, params=None):
    """Compile and run the bench in `folder`; returns parse()'s figures."""
    folder = pathlib.Path(folder).resolve()   # vvp runs in it
    folder.mkdir(parents=True, exist_ok=True)

    # compile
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

    # Run with no wall-clock limit, because the bench stops itself with $fatal past 5 ms of
    # simulated time.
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
