"""Array arithmetic from its netlist"""

import pathlib
import re
import sys

VREF = 0.6                      # V, the reference
UNIT_MODEL = "sky130_fd_pr__cap_mim_m3_1"
UNIT_SIZE = {"w": 1.0, "l": 1.0}  # um, with the kit's scale=1u
TOPS = ("X", "Y")

# Groups as printed name, top plate and bottom-plate net
GROUPS = [("cs", "X", "VBOT"), ("cr", "X", "BR")] + \
         [(f"trim{k}", "X", f"BT{k}") for k in range(6)] + \
         [("ch", "X", "BH"), ("cyr", "Y", "BYR"), ("cyn", "Y", "BYN")]
BINARY = [1, 2, 4, 8, 16, 32]

DEFAULT = pathlib.Path(__file__).resolve().parent.parent / "cells" / "array.spice"
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class ArrayError(RuntimeError):
    """The netlist is missing, does not parse, or holds something that is not a whole unit."""


def logical_lines(text):
    """(line number, text) of each statement, without comments and with continuations joined."""
    statements = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line[0] in "*#$":                           # whole-line comments
            continue
        line = re.split(r";|\s\$|//", line, maxsplit=1)[0].strip()   # inline comments
        if line.startswith("+"):
            if not statements:
                raise ArrayError(f"line {number}: a continuation with no line before it")
            statements[-1][1] += " " + line[1:].strip()
            continue
        if line:
            statements.append([number, line])
    return [(number, line) for number, line in statements]


def array_body(statements):
    """The statements between `.subckt array ...` and its `.ends`."""
    body, inside, found = [], False, 0
    for number, line in statements:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise ArrayError(f"line {number}: a .subckt inside the array: its units would not be counted")
            if len(words) > 1 and words[1].lower() == "array":
                inside, found = True, found + 1
            continue
        if keyword == ".ends" and inside:
            if len(words) > 1 and words[1].lower() != "array":
                raise ArrayError(f"line {number}: `.ends {words[1]}` closes the array")
            inside = False
            continue
        if inside:
            if keyword in (".include", ".inc", ".lib"):
                raise ArrayError(f"line {number}: {words[0]} inside the array: what it brings is not counted")
            body.append((number, line))
    if found == 0:
        raise ArrayError("no `.subckt array` in the netlist")
    if found > 1:
        raise ArrayError(f"{found} definitions of `.subckt array`")
    if inside:
        raise ArrayError("`.subckt array` has no `.ends`")
    return body


def parse_instance(number, line):
    """(name, nodes, model, {param: value}) of an X line; params as written (strings)."""
    line = re.sub(r"\s*=\s*", "=", line)
    words = line.split()
    nodes = [w for w in words[1:] if "=" not in w]
    params = [w for w in words[1:] if "=" in w]
    if not nodes or any("=" in w for w in words[1:len(nodes) + 1]):
        raise ArrayError(f"line {number}: cannot read the instance `{line}`")
    values = {}
    for word in params:
        key, _, value = word.partition("=")
        if not key or not value:
            raise ArrayError(f"line {number}: cannot read the parameter `{word}`")
        key = key.lower()
        if key in values:
            raise ArrayError(f"line {number}: parameter {key} given twice")
        values[key] = value
    return words[0], nodes[:-1], nodes[-1], values


def read_units(path):
    """{(top, bottom): count} of the array's units; raises ArrayError on anything else."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ArrayError("no such file")
    counts, names = {}, set()
    for number, line in array_body(logical_lines(path.read_text())):
        # pick out the instances
        first = line.split()[0]
        if "cap_mim" in line.lower():
            if first[0].lower() != "x":
                raise ArrayError(f"line {number}: a cap_mim that is not an X instance: `{line}`")
        elif first[0].lower() != "x":
            continue                                   # not an instance, so not a unit
        name, nodes, model, params = parse_instance(number, line)
        if "cap_mim" in line.lower() and "cap_mim" not in model.lower():
            raise ArrayError(f"line {number}: cannot read the MIM instance `{line}`")
        if name.lower() in names:
            raise ArrayError(f"line {number}: instance {name} defined twice")
        names.add(name.lower())
        if "cap_mim" not in model.lower():
            if not model.lower().startswith("sky130_fd_pr__"):
                raise ArrayError(f"line {number}: {name} is an instance of `{model}`, which may hold units")
            continue                                   # a switch or another kit device

        # check the unit's model and size
        if model.lower() != UNIT_MODEL:
            raise ArrayError(f"line {number}: {name} is a {model}, not a {UNIT_MODEL} unit")
        if len(nodes) != 2:
            raise ArrayError(f"line {number}: {name} has {len(nodes)} pins where a MIM unit has 2 (capm, met3)")
        for copies in ("m", "mult", "mf"):
            if copies in params:
                raise ArrayError(f"line {number}: {name} has {copies}={params[copies]}: copies share one "
                                 "mismatch draw; draw each unit as its own instance")
        if set(params) != set(UNIT_SIZE):
            raise ArrayError(f"line {number}: {name} has parameters {sorted(params)}; a unit has exactly w and l")
        for key, want in UNIT_SIZE.items():
            if not NUMBER.fullmatch(params[key]) or float(params[key]) != want:
                raise ArrayError(f"line {number}: {name} has {key}={params[key]}; a unit is w=1 l=1")

        # check its plates
        top, bottom = (node.upper() for node in nodes)
        if top not in TOPS:
            if bottom in TOPS:
                raise ArrayError(f"line {number}: {name} has its plates the wrong way round: met3 (second pin) "
                                 f"on {nodes[1]}, capm (first pin) on {nodes[0]}")
            raise ArrayError(f"line {number}: {name} has its top plate on {nodes[0]}, neither X nor Y")
        if bottom in TOPS:
            raise ArrayError(f"line {number}: {name} has its bottom plate on the top-plate net {nodes[1]}")
        counts[(top, bottom)] = counts.get((top, bottom), 0) + 1
    return counts


def arithmetic(counts):
    """The array's figures from the unit counts, as (name, value) pairs in print order."""
    known = {(top, bottom) for _, top, bottom in GROUPS}
    stray = sorted(set(counts) - known)
    if stray:
        top, bottom = stray[0]
        raise ArrayError(f"{counts[stray[0]]} unit(s) on top plate {top} with bottom {bottom}: no group of the plan")

    # count each group
    units = {}
    for group, top, bottom in GROUPS:
        if not counts.get((top, bottom)):
            raise ArrayError(f"no unit of {group} (top {top}, bottom {bottom})")
        units[group] = counts[(top, bottom)]

    # compute the figures
    trim = [units[f"trim{k}"] for k in range(6)]
    c_s, c_r = units["cs"], units["cr"]
    figures = [(f"units_{group}", units[group]) for group, _, _ in GROUPS]
    figures += [("units_x", sum(count for (top, _), count in counts.items() if top == "X")),
                ("units_y", sum(count for (top, _), count in counts.items() if top == "Y")),
                ("trip_code0_v", VREF * c_r / c_s),
                ("trip_code63_v", VREF * (c_r + sum(trim)) / c_s),
                ("lsb_mv", VREF / c_s * 1e3),
                ("window_mv", VREF * units["ch"] / c_s * 1e3),
                ("binary_trim", int(trim == BINARY))]
    return figures


def main(argv):
    if len(argv) > 1:
        print("usage: python3 -m moire.arraycheck [array netlist]", file=sys.stderr)
        return 2
    path = pathlib.Path(argv[0]) if argv else DEFAULT
    try:
        figures = arithmetic(read_units(path))
    except (ArrayError, OSError, UnicodeDecodeError) as error:
        print(f"error: {path}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
