"""Block bench runner"""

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
# Run at most two ngspice processes at once, because the machine's cores are shared.
MAX_JOBS = 2

# Corners as process, vdd, temperature and res/cap corner (None for nominal)
LOCKED = {"tt": ("tt", "1.8", "27", None), "ss_cold": ("ss", "1.62", "-20", None),
          "ff_hot": ("ff", "1.98", "85", None)}
# Corner-closing crossings
CROSSINGS = {"ss_1v62_85c": ("ss", "1.62", "85", None), "ff_1v62_85c": ("ff", "1.62", "85", None),
             "ff_1v98_m20c": ("ff", "1.98", "-20", None)}
for _process in ("sf", "fs"):
    for _vdd in ("1.62", "1.98"):
        for _temp in ("-20", "85"):
            CROSSINGS[f"{_process}_{_vdd.replace('.', 'v')}_{_temp.replace('-', 'm')}c"] = (_process, _vdd, _temp, None)
CROSSINGS["ss_cold_rclow"] = ("ss", "1.62", "-20", "low")
CROSSINGS["ff_hot_rchigh"] = ("ff", "1.98", "85", "high")
CORNERS = {**LOCKED, **CROSSINGS}

# The kit's library has no section that joins a device corner to a res/cap corner. Include its
# model files one by one instead, in the order of its .lib sections.
RESCAP_HEADER = """.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {d}/continuous/parameters_fet_{process}.spice
.include {d}/continuous/parameters_res_{rc}.spice
.include {d}/continuous/parameters_cap_{rc}.spice
.include {d}/continuous/models_global.spice
.include {d}/continuous/models_fet.spice
.include {d}/continuous/models_bjt.spice
.include {d}/continuous/models_diodes.spice
.include {d}/continuous/models_resistors.spice
.include {d}/continuous/models_capacitors.spice
.include {d}/corners/{process}.spice
.include {d}/corners/{process}/specialized_cells.spice
.include {d}/rescap/res_{rc}__cap_{rc}.spice
.include {d}/rescap/res_{rc}__cap_{rc}__lin.spice"""

SENTINEL = 1e29                   # a failed measure's -1e30 lies beyond it

RE_KIT = re.compile(r"^(\s*\.lib\s+)(\S*sky130\.lib\.spice)(\s+)(\S+)(\s*)$", re.I)
RE_VDD = re.compile(r"^(\s*\.param\s+vdd\s*=\s*)(\S+)(\s*)$", re.I)
RE_TEMP = re.compile(r"^(\s*\.temp\s+)(\S+)(\s*)$", re.I)
RE_SEED = re.compile(r"^(\s*\.options?\s+seed\s*=\s*)(\S+)(\s*)$", re.I)
RE_PARAM = re.compile(r"^(\s*\.param\s+)([A-Za-z_]\w*)(\s*=\s*)(\{[^{}]*\}|\S+)(\s*)$", re.I)
RE_NAME = re.compile(r"[A-Za-z_]\w*")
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


def rewrite(text, corner, seed=None, base=BENCHES, lib=None, params=None):
    """The deck `text` at `corner`, `seed` and `params`, with relative includes made absolute
    from `base`."""
    if corner not in CORNERS:
        raise DeckError(f"unknown corner {corner!r} (known: {', '.join(CORNERS)})")
    process, vdd, temp, rescap = CORNERS[corner]

    # check the parameters
    params = dict(params or {})
    for name in params:
        if not RE_NAME.fullmatch(name) or name.lower() in ("vdd", "temp", "seed"):
            raise DeckError(f"--param can't set {name!r}")
    lib = lib or kit_lib()
    counts = {"lib": 0, "vdd": 0, "temp": 0, "seed": 0}
    counts.update({f"param {name}": 0 for name in params})

    # rewrite each line in place
    out = []
    for line in text.splitlines():
        if m := RE_KIT.match(line):
            mismatch = m[4].lower().endswith("_mm")
            if rescap is None:
                line = f"{m[1]}{lib}{m[3]}{process + ('_mm' if mismatch else '')}{m[5]}"
            elif mismatch:
                raise DeckError(f"a mismatch deck can't be put at the res/cap crossing {corner}")
            else:
                line = f"* {corner}: {process} devices, res/cap {rescap}\n" + RESCAP_HEADER.format(
                    d=pathlib.PurePosixPath(lib).parent, process=process, rc=rescap)
            counts["lib"] += 1
        elif (m := RE_PARAM.match(line)) and m[2] in params:
            line = f"{m[1]}{m[2]}{m[3]}{params[m[2]]}{m[5]}"
            counts[f"param {m[2]}"] += 1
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

    # require one line of each
    for key in ("lib", "vdd", "temp", *(f"param {name}" for name in params)):
        if counts[key] != 1:
            raise DeckError(f"the deck has {counts[key]} {key} lines, one is needed")
    if seed is not None and counts["seed"] != 1:
        raise DeckError(f"a seed was given, but the deck has {counts['seed']} seed lines")
    return "\n".join(out) + "\n"


def has_seed(text):
    return any(RE_SEED.match(line) for line in text.splitlines())


def parse_figures(text):
    """{name: value} of every figure line and ngspice measure line; raises FigureError on a
    value that is not a finite number or on garbled text after it."""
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


def run(bench, corner, seed=None, params=None, build=None):
    """One ngspice run of benches/blocks/<bench>.sp in its own folder under `build`."""
    name = f"{corner}_seed{seed}" if seed is not None else corner
    folder = pathlib.Path(build or BUILD) / bench / name
    try:
        deck = rewrite((BENCHES / f"{bench}.sp").read_text(), corner, seed, params=params)
    except (OSError, DeckError) as error:
        return Result(bench, name, {}, False, str(error), folder)

    # write the deck into an empty folder
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck)

    # run ngspice
    start = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, errors="replace")
    except OSError as error:
        return Result(bench, name, {}, False, f"ngspice can't be run: {error}", folder)
    seconds = time.monotonic() - start
    (folder / "out.log").write_text(done.stdout)

    # judge the run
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

    # write the figures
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


def param_list(items):
    """{name: value} from --param's NAME=VALUE strings."""
    params = {}
    for item in items:
        name, eq, value = item.partition("=")
        if not eq or not RE_NAME.fullmatch(name) or not re.fullmatch(NUMBER, value):
            raise argparse.ArgumentTypeError(f"bad --param {item!r}: NAME=NUMBER")
        if name in params:
            raise argparse.ArgumentTypeError(f"--param {name} given twice")
        params[name] = value
    return params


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
    parser = argparse.ArgumentParser(prog="python3 -m moire.blocks", description="Run block benches at corners.",
                                     epilog="See doc/benches.md for the corners and what the runner changes in a deck.")
    parser.add_argument("benches", nargs="*", metavar="BENCH",
                        help="a deck's name in benches/blocks without .sp (default: every deck)")
    parser.add_argument("--corner", action="append", choices=list(CORNERS),
                        help="a corner to run at, repeatable (default: tt, ss_cold and ff_hot)")
    parser.add_argument("--crossings", action="store_true", help="the crossings of doc/corners.md, after any --corner")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="set a deck's standalone `.param NAME=` line")
    parser.add_argument("--out", type=pathlib.Path, default=None, help="folder of the runs (default build/blocks)")
    parser.add_argument("--seeds", type=seed_list, default=list(range(1, 21)),
                        help="seeds of a mismatch deck, as 1-20 or 3,7,9 (default 1-20)")
    parser.add_argument("-j", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1),
                        help="ngspice runs at once (default 2)")
    args = parser.parse_args(argv)
    try:
        params = param_list(args.param)
    except argparse.ArgumentTypeError as error:
        parser.error(str(error))

    # list the runs
    benches = args.benches or sorted(p.stem for p in BENCHES.glob("*.sp"))
    corners = list(args.corner or ([] if args.crossings else LOCKED))
    corners += [c for c in (CROSSINGS if args.crossings else []) if c not in corners]
    jobs = []
    for bench in benches:
        path = BENCHES / f"{bench}.sp"
        if not path.is_file():
            parser.error(f"no deck {path}")
        seeds = args.seeds if has_seed(path.read_text()) else [None]
        jobs += [(bench, corner, seed) for corner in corners for seed in seeds]

    # run them and report
    with ThreadPoolExecutor(max_workers=args.j) as pool:
        results = list(pool.map(lambda job: run(*job, params=params, build=args.out), jobs))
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
