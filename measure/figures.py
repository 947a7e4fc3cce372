"""The 'name = number' figures printed by ngspice and by the measurement entries."""

import math
import re

# ngspice puts more words after a .meas result (from= to=), so only the first word is the value
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)")
NUMBER = re.compile(r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?")


class FigureError(ValueError):
    pass


def figure_lines(text):
    """Every figure in print order as (name, value), names lower-cased, repeats kept."""
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE.match(line)
        if not match:
            continue
        value = float(match.group(2)) if NUMBER.fullmatch(match.group(2)) else math.nan
        if not math.isfinite(value):
            raise FigureError(f"line {number}: no finite number in '{line.strip()}'")
        found.append((match.group(1).lower(), value))
    return found


def figures(text):
    """Figures by name, each printed exactly once."""
    found = {}
    for name, value in figure_lines(text):
        if name in found:
            raise FigureError(f"{name} is printed twice")
        found[name] = value
    return found
