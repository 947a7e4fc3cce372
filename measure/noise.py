"""Largest input-referred noise contributors of a one-point .noise run."""

import math
import sys
from pathlib import Path

from measure.cli import run_directory
from measure.rawfile import RawFileError, read

PREFIX = "onoise_"


def contributors(path, count=8):
    """(device, nV/rtHz at the input) for the COUNT largest devices, largest first."""
    from spicelib import RawRead

    names = [name for name in RawRead(str(path), verbose=False).get_trace_names()]
    # a device's total has its own name, its separate sources add a suffix (_flicker, _idid)
    noise = [name for name in names if name.lower().startswith(PREFIX) and "." in name]
    devices = [name for name in noise
               if "_" not in name.rsplit(".", 1)[-1] or any(other.startswith(name + "_") for other in noise)]
    traces = read(path, ["inoise_spectrum", "onoise_spectrum"] + devices)
    gain = float(traces["onoise_spectrum"][0]) / float(traces["inoise_spectrum"][0])
    if not gain > 0:
        raise RawFileError(f"{path}: the noise gain is {gain}")
    ranked = sorted(((float(traces[name.lower()][0]) / gain, name[len(PREFIX):]) for name in devices), reverse=True)
    return [(device, value * 1e9) for value, device in ranked[:count]]


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        ranked = contributors(run_directory(arguments) / "noise.raw")
    except (ValueError, OSError) as error:
        print(f"noise: error: {error}", file=sys.stderr)
        return 1
    total = math.sqrt(sum(value ** 2 for _, value in ranked))
    for device, value in ranked:
        print(f"contributor {device}: {value:.3g} nV/rtHz")
    print(f"largest {len(ranked)} together: {total:.3g} nV/rtHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
