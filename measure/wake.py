"""Wake time of the buffer from the rising edge of en."""

import sys

import numpy as np

from measure import cli, rawfile
from measure.settling import SettlingError, checked, final_value, last_exit

TOLERANCE = 1e-3
EDGE_BAND = 0.05
FINAL_SPAN = 0.05


def measure(time, enable, output, tolerance=TOLERANCE):
    """Seconds from the start of the en edge to the output's last exit from +-tolerance
    of its final value, which is its time-weighted mean over the last FINAL_SPAN of the record."""
    time, enable, output = checked(time, enable, output, tolerance)

    low, high = enable.min(), enable.max()
    if high <= low:
        raise SettlingError("en makes no edge")
    band = EDGE_BAND * (high - low)
    is_low = enable <= low + band
    is_high = enable >= high - band
    if not is_low[0]:
        raise SettlingError("en does not start low")
    if not is_high[-1]:
        raise SettlingError("en does not end high")
    first_high = int(np.argmax(is_high))
    if not np.all(is_high[first_high:]):
        raise SettlingError("en must rise once and stay high")
    start = int(np.flatnonzero(is_low[:first_high])[-1])
    if np.any(np.diff(enable[start:first_high + 1]) <= 0):
        raise SettlingError("en must rise once and stay high, its edge is not monotonic")

    end = time.size - 1
    span_start = time[end] - FINAL_SPAN * (time[end] - time[start])
    span = np.flatnonzero(time >= span_start)
    if span.size < 2 or time[first_high] >= span_start:
        raise SettlingError("record too short after the en edge")
    final = final_value(time, output, span_start, span)
    return last_exit("wake", time, output, final, start, end, span_start, tolerance) - time[start], final


def measure_run(run_dir):
    path = run_dir / "wake.raw"
    waves = rawfile.read(path, ["v(ensrc)", "v(out)"])
    if "time" not in waves:
        raise SettlingError(f"{path}: not a transient, it has no time axis")
    wake, final = measure(waves["time"], waves["v(ensrc)"], waves["v(out)"])
    return {"wake_us": wake * 1e6, "out_final_v": final}


if __name__ == "__main__":
    sys.exit(cli.main("measure.wake", measure_run))
