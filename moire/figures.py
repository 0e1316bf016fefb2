"""Figures from a bench log"""

import math
import pathlib


def read(path):
    """{name: value} of every `name = number` line of a log; raises ValueError on a missing file
    or a value that is not a finite number."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        name, sep, value = line.partition(" = ")
        if not sep:
            continue
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{path}: unparsed figure line {line!r}") from None
        if not math.isfinite(number):
            raise ValueError(f"{path}: figure {name.strip()} is {value.strip()}")
        figures[name.strip()] = number
    return figures
