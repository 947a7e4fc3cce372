"""Overshoot and settling of a small follower step and its return."""

import sys

import numpy as np

from measure import cli, rawfile, settling

BAND = 0.01


def overshoot(time, source, output, edge, end):
    """Peak excursion past the final value, as a fraction of the output step."""
    start = edge[0]
    window = slice(start, end + 1)
    t_start, t_end = time[start], time[end]
    span_start = t_end - settling.FINAL_SPAN * (t_end - t_start)
    span = np.flatnonzero((time >= span_start) & (time <= t_end))
    final = settling.final_value(time, output, span_start, span)
    moved = final - output[start]
    if moved == 0 or np.sign(moved) != np.sign(edge[3] - edge[2]):
        raise settling.SettlingError("the output does not follow the source step")
    excursion = np.max((output[window] - final) * np.sign(moved))
    return max(excursion, 0.0) / abs(moved)


def measure(time, source, output):
    """Overshoot (in % of the step) and settling to 1% of the step, of both edges."""
    time, source, output = (np.asarray(wave, dtype=float) for wave in (time, source, output))
    edges = settling.find_edges(source)
    step = abs(edges[0][3] - edges[0][2])
    result = settling.measure(time, source, output, tolerance=BAND * step)
    figures = {
        "settle_rise_us": result.rise.settle * 1e6,
        "settle_fall_us": result.fall.settle * 1e6,
    }
    for number, edge in enumerate(edges):
        end = edges[number + 1][0] if number + 1 < len(edges) else time.size - 1
        name = "rise" if edge[3] > edge[2] else "fall"
        figures[f"overshoot_{name}_pct"] = 100 * overshoot(time, source, output, edge, end)
    return figures


def measure_run(run_dir):
    path = run_dir / "smallstep.raw"
    waves = rawfile.read(path, ["v(src)", "v(out)"])
    if "time" not in waves:
        raise settling.SettlingError(f"{path}: not a transient, it has no time axis")
    return measure(waves["time"], waves["v(src)"], waves["v(out)"])


if __name__ == "__main__":
    sys.exit(cli.main("measure.smallstep", measure_run))
