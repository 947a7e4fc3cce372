"""Settling time and slew rate of the buffer on a step and its return."""

import sys
from dataclasses import dataclass

import numpy as np

from measure import cli, rawfile

TOLERANCE = 1e-3
EDGE_BAND = 0.01
FINAL_SPAN = 0.02
MIN_PROGRESS = 0.9
SLEW_FROM = 0.2
SLEW_TO = 0.8


class SettlingError(ValueError):
    """A record from which no settling time can be taken."""


@dataclass(frozen=True)
class Edge:
    start: float
    settle: float
    slew: float
    arrival: float


@dataclass(frozen=True)
class Settling:
    rise: Edge
    fall: Edge

    @property
    def worst(self):
        return max(self.rise.settle, self.fall.settle)

    def figures(self):
        return {
            "settle_us": self.worst * 1e6,
            "settle_rise_us": self.rise.settle * 1e6,
            "settle_fall_us": self.fall.settle * 1e6,
            "slew_rise_v_per_us": self.rise.slew * 1e-6,
            "slew_fall_v_per_us": self.fall.slew * 1e-6,
        }


def measure(time, source, output, tolerance=TOLERANCE):
    """Settle and slew of both edges, in seconds and V/s.

    The source is the generator ahead of the bench's source resistor. Its two
    edges are found on the source alone, and each window runs from one edge
    start to the next, or to the end of the record.
    """
    time, source, output = checked(time, source, output, tolerance=tolerance)

    edges = find_edges(source)
    results = {}
    for number, (start, arrival, old, new) in enumerate(edges):
        end = edges[number + 1][0] if number + 1 < len(edges) else time.size - 1
        name = "rise" if new > old else "fall"
        results[name] = settle_edge(name, time, source, output, start, arrival, end, new - old, tolerance)
    return Settling(rise=results["rise"], fall=results["fall"])


def checked(time, *waves, tolerance=TOLERANCE):
    """Time and the waves as float arrays, or SettlingError if they cannot form a record."""
    time = np.asarray(time, dtype=float)
    waves = tuple(np.asarray(wave, dtype=float) for wave in waves)
    if time.ndim != 1 or any(wave.shape != time.shape for wave in waves):
        raise SettlingError("every wave must be 1-D and as long as time")
    if time.size < 3:
        raise SettlingError(f"record too short, {time.size} samples")
    if not all(np.all(np.isfinite(wave)) for wave in (time, *waves)):
        raise SettlingError("the record holds a NaN or inf")
    if np.any(np.diff(time) <= 0):
        raise SettlingError("time does not increase from sample to sample")
    if not tolerance > 0:
        raise SettlingError(f"tolerance must be positive, got {tolerance}")
    return (time, *waves)


def find_edges(source):
    """Return (start, arrival, old level, new level) of the step and of the return."""
    low, high = source.min(), source.max()
    if high <= low:
        raise SettlingError("the source makes no step")
    band = EDGE_BAND * (high - low)
    label = np.zeros(source.size, dtype=int)
    label[source <= low + band] = -1
    label[source >= high - band] = 1

    bounds = np.concatenate(([0], np.flatnonzero(np.diff(label)) + 1, [source.size]))
    runs = [(label[first], first, last - 1) for first, last in zip(bounds[:-1], bounds[1:])]
    if runs[0][0] == 0:
        raise SettlingError("the record begins during an edge of the source")
    if runs[-1][0] == 0:
        raise SettlingError("record too short, it ends during the return edge of the source")
    levels = [run for run in runs if run[0] != 0]
    if len(levels) != 3 or levels[0][0] != levels[2][0]:
        changes = len(levels) - 1
        raise SettlingError(f"the source must make exactly one step and one return, "
                            f"it changes level {changes} time{'' if changes == 1 else 's'}")

    edges = []
    for before, after in zip(levels[:-1], levels[1:]):
        start, arrival = before[2], after[1]
        direction = after[0] - before[0]
        if np.any(np.diff(source[start:arrival + 1]) * direction <= 0):
            raise SettlingError("the source must make exactly one step and one return, "
                                "an edge of it is not monotonic")
        old = source[before[1]:before[2] + 1].mean()
        new = source[after[1]:after[2] + 1].mean()
        edges.append((start, arrival, old, new))
    return edges


def settle_edge(name, time, source, output, start, arrival, end, step, tolerance):
    window = slice(start, end + 1)
    t_start, t_end = time[start], time[end]
    span_start = t_end - FINAL_SPAN * (t_end - t_start)
    if time[arrival] >= span_start:
        raise SettlingError(f"record too short, the {name} window ends before the source reaches its level")
    span = np.flatnonzero(time[window] >= span_start) + start
    if span.size < 2:
        raise SettlingError(f"record too short or too coarse, fewer than 2 samples in the last "
                            f"{FINAL_SPAN:.0%} of the {name} window")

    final = final_value(time, output, span_start, span)

    # Direction and reach
    initial = output[start]
    moved = final - initial
    progress = moved / step
    if progress < 0:
        raise SettlingError(f"the output moves against the source on the {name} edge "
                            f"({moved:+.4g} V for a source step of {step:+.4g} V)")
    if progress < MIN_PROGRESS:
        raise SettlingError(f"the output gets only {progress:.0%} of the way on the {name} edge "
                            f"by the end of its window")

    settled_at = last_exit(f"the {name} edge", time, output, final, start, end, span_start, tolerance)

    # Slew from 20% to 80% of the output step
    travel = (output[window] - initial) / moved
    low = crossing(time[window], travel, SLEW_FROM)
    high = crossing(time[window], travel, SLEW_TO)
    if high <= low:
        raise SettlingError(f"the {name} edge is too fast for its samples to give a slew rate")
    slew = (SLEW_TO - SLEW_FROM) * abs(moved) / (high - low)
    return Edge(start=t_start, settle=settled_at - t_start, slew=slew, arrival=high - t_start)


def last_exit(what, time, output, final, start, end, span_start, tolerance):
    """Instant of the output's last exit from final +- tolerance between samples start and end,
    interpolated, which must come before span_start."""
    deviation = output[start:end + 1] - final
    outside = np.flatnonzero(np.abs(deviation) > tolerance)
    if outside.size == 0:
        raise SettlingError(f"the output never leaves the {tolerance * 1e3:g} mV band on {what}")
    last = start + outside[-1]
    if last == end:
        raise SettlingError(f"the output has not settled on {what} by the end of its window")
    bound = final + np.copysign(tolerance, output[last] - final)
    fraction = (output[last] - bound) / (output[last] - output[last + 1])
    settled_at = time[last] + fraction * (time[last + 1] - time[last])
    if settled_at >= span_start:
        raise SettlingError(f"the output has not settled on {what}, it is outside {tolerance * 1e3:g} mV "
                            f"after {span_start * 1e6:.4g} us, where its final value is taken")
    return settled_at


def final_value(time, output, span_start, span):
    """Mean of the output from span_start to the end of the window, weighted by time
    because the simulator's steps are uneven."""
    span_time = np.concatenate(([span_start], time[span]))
    span_value = np.concatenate(([np.interp(span_start, time, output)], output[span]))
    return np.trapezoid(span_value, span_time) / (span_time[-1] - span_time[0])


def crossing(time, travel, level):
    """First instant at which travel reaches level, interpolated."""
    index = int(np.argmax(travel >= level))
    if index == 0 or travel[index] < level:
        raise SettlingError(f"the output does not cross {level:.0%} of its step")
    before = index - 1
    fraction = (level - travel[before]) / (travel[index] - travel[before])
    return time[before] + fraction * (time[index] - time[before])


def measure_run(run_dir):
    path = run_dir / "settle.raw"
    waves = rawfile.read(path, ["v(src)", "v(out)"])
    if "time" not in waves:
        raise SettlingError(f"{path}: not a transient, it has no time axis")
    return measure(waves["time"], waves["v(src)"], waves["v(out)"]).figures()


if __name__ == "__main__":
    sys.exit(cli.main("measure.settling", measure_run))
