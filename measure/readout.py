"""Offset as a production tester reads it in both test modes, against the sample's own offset."""

import math
import statistics
import sys
from dataclasses import dataclass

from measure import cli
from measure import figures
from measure.offset import operating_point

# input levels of the test-mode bench, by the tag in its raw file names
LEVELS = {"0p2": 0.2, "1p0": 1.0, "1p6": 1.6}
VIN_MATCH = 1e-6
LEVEL_MATCH = 1e-3

# The tester's own error, fixed so that every run reads through the same one.
TESTER_OFFSET = 2.0e-3
TESTER_GAIN_ERROR = 1.0e-3


class ReadoutError(ValueError):
    """Values that cannot give a readback or its error."""


@dataclass(frozen=True)
class Tester:
    offset: float = TESTER_OFFSET
    gain_error: float = TESTER_GAIN_ERROR

    def read(self, voltage):
        return voltage * (1 + self.gain_error) + self.offset


@dataclass(frozen=True)
class Readout:
    vos_mv: float
    readback_mv: float
    readback_error_mv: float


def finite(**values):
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ReadoutError(f"{name} is {value!r}, not a finite number")


def readout(vin, vout_normal, vout_swapped, tester=Tester()):
    """Voltages in volts, results in millivolts."""
    finite(vin=vin, vout_normal=vout_normal, vout_swapped=vout_swapped)
    vos = vout_normal - vin
    readback = (tester.read(vout_normal) - tester.read(vout_swapped)) / 2
    return Readout(vos_mv=vos * 1e3, readback_mv=readback * 1e3, readback_error_mv=(readback - vos) * 1e3)


def three_sigma(values):
    """Mean minus and plus three sample standard deviations."""
    values = list(values)
    if len(values) < 2:
        raise ReadoutError(f"a sigma needs two values or more, got {len(values)}")
    for index, value in enumerate(values):
        finite(**{f"value {index}": value})
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return mean - 3 * sigma, mean + 3 * sigma


def worst(values):
    """Index and value of the entry farthest from zero, the first one on a tie."""
    values = list(values)
    if not values:
        raise ReadoutError("no values to pick the worst from")
    for index, value in enumerate(values):
        finite(**{f"value {index}": value})
    index = max(range(len(values)), key=lambda position: abs(values[position]))
    return index, values[index]


def figure_names():
    return [f"{quantity}_{tag}" for tag in LEVELS for quantity in ("vos_mv", "readback_mv", "readback_error_mv")]


def parse_figures(text, names=None):
    """Every named figure from 'name = number' lines, each printed exactly once."""
    names = figure_names() if names is None else list(names)
    try:
        found = figures.figures(text)
    except figures.FigureError as error:
        raise ReadoutError(str(error)) from error
    missing = [name for name in names if name not in found]
    if missing:
        raise ReadoutError(f"no {', '.join(missing)} printed")
    return {name: found[name] for name in names}


def measure(run_dir, tester=Tester()):
    figures = {}
    for tag, level in LEVELS.items():
        vin_normal, vout_normal = operating_point(run_dir / f"testmode_{tag}_normal.raw")
        vin_swapped, vout_swapped = operating_point(run_dir / f"testmode_{tag}_swapped.raw")
        if abs(vin_normal - level) > LEVEL_MATCH:
            raise ReadoutError(f"v(in) is {vin_normal:.6g} V in testmode_{tag}_normal.raw, not {level} V")
        if abs(vin_normal - vin_swapped) > VIN_MATCH:
            raise ReadoutError(f"v(in) at {level} V differs between the modes: {vin_normal:.9g} V normal, "
                               f"{vin_swapped:.9g} V swapped")
        result = readout(vin_normal, vout_normal, vout_swapped, tester)
        figures[f"vos_mv_{tag}"] = result.vos_mv
        figures[f"readback_mv_{tag}"] = result.readback_mv
        figures[f"readback_error_mv_{tag}"] = result.readback_error_mv
    return figures


if __name__ == "__main__":
    sys.exit(cli.main("measure.readout", measure))
