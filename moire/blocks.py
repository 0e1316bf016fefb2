"""Runner for the block benches in benches/blocks/.

    python3 -m moire.blocks [BENCH ...] [--corner tt|ss_cold|ff_hot ...] [--seeds LIST] [-j 1|2]

BENCH is a deck's file name without `.sp` (strongarm_tran, clockgen_tb, ...); none given: every
deck in benches/blocks/. --corner may be repeated; none given: tt, ss_cold and ff_hot.

    corner    .lib section   .param vdd=   .temp
    tt        tt             1.8           27
    ss_cold   ss             1.62          -20
    ff_hot    ff             1.98          85

What the runner does to a deck (a copy; the deck in benches/blocks/ is never changed):
  - `.lib <anything>sky130.lib.spice <section>`: the path becomes $PDK_ROOT's absolute path and
    the section the corner's process; a deck whose section ends in `_mm` (mismatch) keeps the
    suffix (tt_mm at tt, ss_mm at ss_cold, ff_mm at ff_hot).
  - `.param vdd=<value>` and `.temp <value>`: the corner's values. The line must stand alone:
    `.param vdd=1.8` on its own line, not inside a longer .param line.
  - `.include`/`.inc`/`.lib` paths that are relative become absolute, resolved from benches/blocks/.
  - `.option seed=<n>` (a mismatch deck): one run per seed of --seeds, with that seed. --seeds is
    `1-20` or `3,7,9` (default 1-20). --seeds applies only to decks that have a seed line.
  A deck that lacks the .lib, `.param vdd=` or `.temp` line is an error: it can't be put at a
  corner. Each line is rewritten in place; nothing else in the deck changes.

Each run is `ngspice -b deck.sp` in its own folder build/blocks/<bench>/<corner>[_seed<n>]/
(deck.sp, out.log with stdout and stderr, figures.txt), with at most 2 ngspice processes at a
time (-j 1 or 2; the deck sets `set num_threads=1` itself). No run has a time limit.

Figures: every line of the output that is `name = number` (ngspice's `print` of a scalar), and
ngspice's own measure lines `name = number key= number ...` (their first number is the figure).
A line `name = <anything else>` is garbled and fails the run, so does a value of magnitude
>= 1e29 (the decks' -1e30 sentinel of a failed measure). A name printed twice keeps its last
value: print the figures last. A run fails when ngspice exits non-zero, prints an error (the
patterns of moire.ngspice.ERROR; the note of a failed `meas` is not one, each deck tests its
own measures), or prints no figure.

Output on stdout, one line a figure: `<bench> <corner>[_seed<n>] <name> = <value>`; for a seeded
deck also `<bench> <corner> <name>_mean = ...`, `<name>_sigma = ...` (sample sigma, n - 1) and
`<name>_n = ...` over the seeds that ran. Failures go to stderr as `FAIL <bench> <run>: <reason>`.
Exit status: 0 when every run passed, 1 when any failed, 2 on a usage error.

Library use (other benches and tests): rewrite(text, corner, seed=None, base=BENCHES) -> str,
parse_figures(text) -> dict (raises FigureError on a garbled line), run(bench, corner, seed=None)
-> Result(bench, run, figures, ok, reason, folder).
"""

import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from typing import NamedTuple

from .ngspice import ERROR

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "blocks"
BUILD = ROOT / "build" / "blocks"
KIT_LIB = "sky130A/libs.tech/combined/sky130.lib.spice"
MAX_JOBS = 2                      # the machine's cores are shared: never more ngspice runs of ours

# corner: (.lib process, vdd, temperature)
CORNERS = {"tt": ("tt", "1.8", "27"), "ss_cold": ("ss", "1.62", "-20"), "ff_hot": ("ff", "1.98", "85")}

SENTINEL = 1e29                   # |value| at or above it is a failed measure's sentinel (-1e30)

RE_KIT = re.compile(r"^(\s*\.lib\s+)(\S*sky130\.lib\.spice)(\s+)(\S+)(\s*)$", re.I)
RE_VDD = re.compile(r"^(\s*\.param\s+vdd\s*=\s*)(\S+)(\s*)$", re.I)
RE_TEMP = re.compile(r"^(\s*\.temp\s+)(\S+)(\s*)$", re.I)
RE_SEED = re.compile(r"^(\s*\.options?\s+seed\s*=\s*)(\S+)(\s*)$", re.I)
RE_INCLUDE = re.compile(r"^(\s*\.(?:include|inc|lib)\s+)(['\"]?)([^'\"\s]+)(['\"]?)(.*)$", re.I)
RE_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RE_ANNOTATION = re.compile(rf"(?:[A-Za-z_]\w*\s*=\s*{NUMBER}\s*)+")
RE_MEASURE_NOTE = re.compile(r"^\s*Error: measure\b|^\s*meas\b.*\bfailed!\s*$", re.I)


class DeckError(ValueError):
    """A deck that can't be put at a corner."""


class FigureError(ValueError):
    """A figure line whose value is not a finite number."""


class Result(NamedTuple):
    bench: str
    run: str
    figures: dict
    ok: bool
    reason: str
    folder: pathlib.Path


def kit_lib():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise DeckError("PDK_ROOT is not set")
    path = pathlib.Path(pdk) / KIT_LIB
    if not path.is_file():
        raise DeckError(f"the kit's library {path} is missing")
    return str(path)


def rewrite(text, corner, seed=None, base=BENCHES, lib=None):
    """The deck `text` put at `corner` (and `seed`), relative includes made absolute from `base`."""
    if corner not in CORNERS:
        raise DeckError(f"unknown corner {corner!r} (known: {', '.join(CORNERS)})")
    process, vdd, temp = CORNERS[corner]
    lib = lib or kit_lib()
    counts = {"lib": 0, "vdd": 0, "temp": 0, "seed": 0}
    out = []
    for line in text.splitlines():
        if m := RE_KIT.match(line):
            section = process + ("_mm" if m[4].lower().endswith("_mm") else "")
            line = f"{m[1]}{lib}{m[3]}{section}{m[5]}"
            counts["lib"] += 1
        elif m := RE_VDD.match(line):
            line = f"{m[1]}{vdd}{m[3]}"
            counts["vdd"] += 1
        elif m := RE_TEMP.match(line):
            line = f"{m[1]}{temp}{m[3]}"
            counts["temp"] += 1
        elif m := RE_SEED.match(line):
            if seed is None:
                raise DeckError("the deck has a seed line: give it a seed")
            line = f"{m[1]}{int(seed)}{m[3]}"
            counts["seed"] += 1
        elif (m := RE_INCLUDE.match(line)) and not m[3].startswith(("/", "$", "~")):
            line = f"{m[1]}{m[2]}{(pathlib.Path(base) / m[3]).resolve()}{m[4]}{m[5]}"
        out.append(line)
    for key in ("lib", "vdd", "temp"):
        if counts[key] != 1:
            raise DeckError(f"the deck has {counts[key]} {key} lines, one is needed")
    if seed is not None and counts["seed"] != 1:
        raise DeckError(f"a seed was given, but the deck has {counts['seed']} seed lines")
    return "\n".join(out) + "\n"


def has_seed(text):
    return any(RE_SEED.match(line) for line in text.splitlines())


def parse_figures(text):
    """Every line `name = number`, and ngspice's measure lines `name = number key= number ...`;
    a value that is not a finite number, or text after it that is not `key= number` pairs,
    raises FigureError."""
    figures = {}
    for line in text.splitlines():
        m = RE_FIGURE.match(line)
        if not m:
            continue
        value, _, rest = m[2].partition(" ")
        try:
            number = float(value)
        except ValueError:
            raise FigureError(f"garbled figure line: {line.strip()!r}") from None
        if rest.strip() and not RE_ANNOTATION.fullmatch(rest.strip()):
            raise FigureError(f"garbled figure line: {line.strip()!r}")
        if not math.isfinite(number) or abs(number) >= SENTINEL:
            raise FigureError(f"figure {m[1]} is not a finite measured number: {value!r}")
        figures[m[1]] = number
    return figures


def errors(text):
    """ngspice's error lines, less the notes of a measure that failed (each deck tests its own)."""
    return [line.strip() for line in text.splitlines() if ERROR.search(line) and not RE_MEASURE_NOTE.search(line)]


def run(bench, corner, seed=None):
    """One ngspice run of benches/blocks/<bench>.sp at `corner` (and `seed`) in its own folder."""
    name = f"{corner}_seed{seed}" if seed is not None else corner
    folder = BUILD / bench / name
    try:
        deck = rewrite((BENCHES / f"{bench}.sp").read_text(), corner, seed)
    except (OSError, DeckError) as error:
        return Result(bench, name, {}, False, str(error), folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck)
    start = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, errors="replace")
    except OSError as error:
        return Result(bench, name, {}, False, f"ngspice can't be run: {error}", folder)
    seconds = time.monotonic() - start
    (folder / "out.log").write_text(done.stdout)
    reason, figures = "", {}
    try:
        figures = parse_figures(done.stdout)
    except FigureError as error:
        reason = str(error)
    if not reason and done.returncode != 0:
        reason = f"ngspice exited {done.returncode}"
    if not reason and (bad := errors(done.stdout)):
        reason = f"ngspice printed an error: {bad[0]}"
    if not reason and not figures:
        reason = "no figure printed"
    figures_text = "".join(f"{k} = {v:.6g}\n" for k, v in figures.items())
    (folder / "figures.txt").write_text(figures_text + f"# {seconds:.1f} s, ngspice exit {done.returncode}\n")
    return Result(bench, name, figures, not reason, reason + (f" (see {folder / 'out.log'})" if reason else ""), folder)


def seed_list(text):
    seeds = []
    for part in text.split(","):
        if re.fullmatch(r"\d+-\d+", part):
            low, high = map(int, part.split("-"))
            seeds += range(low, high + 1)
        elif re.fullmatch(r"\d+", part):
            seeds.append(int(part))
        else:
            raise argparse.ArgumentTypeError(f"bad seed list {text!r}")
    if not seeds or min(seeds) < 1:
        raise argparse.ArgumentTypeError("seeds are integers >= 1")
    return seeds


def summary(results):
    """Mean, sample sigma and count of each figure over the seeds of one bench and corner."""
    lines = []
    groups = {}
    for r in results:
        if r.ok and "_seed" in r.run:
            groups.setdefault((r.bench, r.run.split("_seed")[0]), []).append(r.figures)
    for (bench, corner), runs in groups.items():
        for name in runs[0]:
            values = [f[name] for f in runs if name in f]
            n = len(values)
            mean = sum(values) / n
            sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1)) if n > 1 else float("nan")
            lines += [f"{bench} {corner} {name}_mean = {mean:.6g}", f"{bench} {corner} {name}_sigma = {sigma:.6g}",
                      f"{bench} {corner} {name}_n = {n}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m moire.blocks", description="Run block benches at corners.")
    parser.add_argument("benches", nargs="*", metavar="BENCH")
    parser.add_argument("--corner", action="append", choices=list(CORNERS))
    parser.add_argument("--seeds", type=seed_list, default=list(range(1, 21)))
    parser.add_argument("-j", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1))
    args = parser.parse_args(argv)
    benches = args.benches or sorted(p.stem for p in BENCHES.glob("*.sp"))
    corners = args.corner or list(CORNERS)
    jobs = []
    for bench in benches:
        path = BENCHES / f"{bench}.sp"
        if not path.is_file():
            parser.error(f"no deck {path}")
        seeds = args.seeds if has_seed(path.read_text()) else [None]
        jobs += [(bench, corner, seed) for corner in corners for seed in seeds]
    with ThreadPoolExecutor(max_workers=args.j) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))
    for r in results:
        for name, value in r.figures.items():
            print(f"{r.bench} {r.run} {name} = {value:.6g}")
        if not r.ok:
            print(f"FAIL {r.bench} {r.run}: {r.reason}", file=sys.stderr)
    for line in summary(results):
        print(line)
    failed = sum(not r.ok for r in results)
    print(f"{len(results) - failed} runs passed, {failed} failed", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
