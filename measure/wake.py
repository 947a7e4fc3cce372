"""Wake of the buffer from power-down: settling time, output excursion, ready point and supply peak."""

import sys
from dataclasses import dataclass

import numpy as np

from measure import cli, rawfile
from measure.settling import SettlingError, checked, final_value, last_exit

TOLERANCE = 1e-3
EDGE_BAND = 0.05
FINAL_SPAN = 0.05
FAST_EDGE = 100e-9
SUPPLY_SPAN = 100e-9
TRACES = ["v(ensrc)", "v(out)", "v(load)", "v(xdut.xamp.rdy)", "i(vprobe)", "i(vdd)"]


@dataclass(frozen=True)
class Edge:
    start: int
    arrival: int
    rising: bool


def find_edges(enable):
    """Every edge of en, which must start low and end high."""
    low, high = enable.min(), enable.max()
    if high <= low:
        raise SettlingError("en makes no edge")
    band = EDGE_BAND * (high - low)
    label = np.zeros(enable.size, dtype=int)
    label[enable <= low + band] = -1
    label[enable >= high - band] = 1

    bounds = np.concatenate(([0], np.flatnonzero(np.diff(label)) + 1, [enable.size]))
    runs = [(label[first], first, last - 1) for first, last in zip(bounds[:-1], bounds[1:])]
    levels = [run for run in runs if run[0] != 0]
    if runs[0][0] != -1:
        raise SettlingError("en does not start low")
    if runs[-1][0] != 1:
        raise SettlingError("en does not end high")

    edges = []
    for before, after in zip(levels[:-1], levels[1:]):
        if before[0] == after[0]:
            continue
        start, arrival = before[2], after[1]
        rising = after[0] > before[0]
        if np.any(np.diff(enable[start:arrival + 1]) * (1 if rising else -1) <= 0):
            raise SettlingError("an en edge is not monotonic")
        edges.append(Edge(start, arrival, rising))
    return edges


def beyond(output, low, high):
    return max(0.0, float(np.max(output - high)), float(np.max(low - output)))


def crossing(time, wave, level, first, last):
    """First instant between samples first and last at which wave rises through level, interpolated."""
    above = np.flatnonzero(wave[first:last + 1] >= level)
    if above.size == 0 or above[0] == 0:
        return None
    index = first + above[0]
    fraction = (level - wave[index - 1]) / (wave[index] - wave[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def largest_mean(time, wave, span):
    """Largest mean of wave over any span of time, for a record longer than span."""
    if time[-1] - time[0] < span:
        raise SettlingError(f"window shorter than {span * 1e9:g} ns")
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (wave[1:] + wave[:-1]) / 2)))
    ends = time[time >= time[0] + span]
    means = (np.interp(ends, time, area) - np.interp(ends - span, time, area)) / span
    return float(means.max())


def measure(time, enable, output, level, ready, probe, supply, tolerance=TOLERANCE):
    """Figures of a record in which en rises at least once fast and once slowly.

    The record is cut into windows at the start of every en edge. In each window the output
    must stay between the load's own level (level, where the output rests while off) and its
    on-state level: the final value after a rising edge, or where it was when a falling edge
    started. The final value is the time-weighted mean over the last FINAL_SPAN of a window.
    A fast rising edge gives a wake time, from the start of the edge to the output's last exit
    from +-tolerance of its final value. At each rising edge rdy must be low and rise once, and
    the probe current where it does is compared with its final value. For a slow edge, the
    largest mean supply current over SUPPLY_SPAN is compared with the final supply current.
    """
    time, enable, output, level, ready, probe, supply = checked(
        time, enable, output, level, ready, probe, supply, tolerance=tolerance)
    edges = find_edges(enable)
    half = 0.5 * enable.max()

    starts = [0] + [edge.start for edge in edges] + [time.size - 1]
    excursion = beyond(output[:starts[1] + 1], *sorted((level[0], output[0])))
    wakes, ratios, peaks = [], [], []
    for number, edge in enumerate(edges):
        first, last = starts[number + 1], starts[number + 2]
        window = slice(first, last + 1)
        if not edge.rising:
            excursion = max(excursion, beyond(output[window], *sorted((level[first], output[first]))))
            continue

        span_start = time[last] - FINAL_SPAN * (time[last] - time[first])
        span = np.flatnonzero(time[window] >= span_start) + first
        if time[edge.arrival] >= span_start or span.size < 2:
            raise SettlingError(f"record too short after the en edge at {time[first] * 1e6:.4g} us")
        final = final_value(time, output, span_start, span)
        excursion = max(excursion, beyond(output[window], *sorted((level[first], final))))

        if ready[first] >= half:
            raise SettlingError(f"rdy is high when en starts to rise at {time[first] * 1e6:.4g} us")
        ready_at = crossing(time, ready, half, first, last)
        if ready_at is None or np.any(ready[int(np.searchsorted(time, ready_at)):last + 1] < half):
            raise SettlingError(f"rdy does not rise once and stay high after the en edge at "
                                f"{time[first] * 1e6:.4g} us")
        working = final_value(time, probe, span_start, span)
        if working == 0:
            raise SettlingError("the sink probe carries no current at the end of a wake")
        ratios.append(np.interp(ready_at, time, probe) / working)

        if time[edge.arrival] - time[edge.start] <= FAST_EDGE:
            if abs(final - level[first]) <= tolerance:
                raise SettlingError(f"the output ends where the load holds it, it never wakes "
                                    f"after the en edge at {time[first] * 1e6:.4g} us")
            what = f"the en edge at {time[first] * 1e6:.4g} us"
            wakes.append(last_exit(what, time, output, final, first, last, span_start, tolerance) - time[first])
        else:
            on = final_value(time, np.abs(supply), span_start, span)
            peaks.append(largest_mean(time[window], np.abs(supply[window]), SUPPLY_SPAN) / on)

    if not wakes:
        raise SettlingError("no fast rising en edge, so no wake time")
    if not peaks:
        raise SettlingError("no slow rising en edge, so no supply peak")
    return {"wake_us": max(wakes) * 1e6, "wake_excursion_mv": excursion * 1e3,
            "sink_ratio_at_rdy": min(ratios), "supply_peak_ratio": max(peaks)}


def measure_run(run_dir):
    path = run_dir / "wake.raw"
    waves = rawfile.read(path, TRACES)
    if "time" not in waves:
        raise SettlingError(f"{path}: not a transient, it has no time axis")
    return measure(waves["time"], *(waves[name] for name in TRACES))


if __name__ == "__main__":
    sys.exit(cli.main("measure.wake", measure_run))
