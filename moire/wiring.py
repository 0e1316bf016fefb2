"""Wiring capacitance of a net"""

import pathlib
import re
import sys

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
# Accept only a scale and an F after the number, so that "12x" is refused rather than read as 12.
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?", re.IGNORECASE)
USAGE = "usage: python3 -m moire.wiring EXTRACTED.spice NET [NET ...]"


class WiringError(RuntimeError):
    pass


def statements(text):
    """[line number, statement] with comments dropped and continuations joined"""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line[0] == "*":
            continue
        line = re.split(r"\s;|^;|\s\$", line, maxsplit=1)[0].strip()
        if line.startswith("+"):
            if not lines:
                raise WiringError(f"line {number}: a continuation with no line before it")
            lines[-1][1] += " " + line[1:].strip()
        elif line:
            lines.append([number, line])
    return lines


def farads(number, word):
    match = VALUE.fullmatch(word)
    if not match:
        raise WiringError(f"line {number}: cannot read the value {word!r}")
    return float(match[1]) * (SCALE[match[2].lower()] if match[2] else 1.0)


def capacitors(path):
    """[(net, net, farads)] of every C element of a flat netlist"""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such file")
    found, subckts = [], 0
    for number, line in statements(path.read_text()):
        words = line.split()
        if words[0].lower() == ".subckt":
            subckts += 1
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise WiringError(f"line {number}: a capacitor without two nets and a value: {line!r}")
        value = farads(number, words[3].partition("=")[2] if "=" in words[3] else words[3])
        if value < 0:
            raise WiringError(f"line {number}: a negative capacitance: {line!r}")
        found.append((words[1], words[2], value))
    if subckts > 1:
        raise WiringError(f"{path}: {subckts} subcircuits, where a flat extraction has one")
    if not found:
        raise WiringError(f"{path}: no capacitor at all")
    return found


def shares(elements, net):
    """{other net: farads} of the capacitors that touch net; names without case, as SPICE reads them"""
    key = net.lower()
    out = {}
    for a, b, value in elements:
        if key not in (a.lower(), b.lower()) or a.lower() == b.lower():
            continue
        other = b if a.lower() == key else a
        out[other] = out.get(other, 0.0) + value
    if not out:
        raise WiringError(f"no capacitor touches the net {net}")
    return out


def report(elements, net):
    parts = shares(elements, net)
    print(f"{net}_wiring_ff = {sum(parts.values()) * 1e15:.2f}")
    for other, value in sorted(parts.items(), key=lambda item: (-item[1], item[0])):
        print(f"  {net}_to_{other}_ff = {value * 1e15:.2f}")


def main(argv):
    if len(argv) < 2:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        elements = capacitors(argv[0])
        for net in argv[1:]:
            report(elements, net)
    except (WiringError, OSError, UnicodeDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
