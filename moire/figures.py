"""A bench's printed figures, `name = number` lines (the form signoff reads), from its log."""

import math
import pathlib


def read(path):
    """{name: value} of every `name = number` line of a log. Other lines are not figures and are
    passed over; a `name = ...` line whose value is not a finite number raises ValueError, as does
    a missing file."""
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
