"""Input offset and test-mode readback of one mismatch sample."""

import math
import sys
from dataclasses import dataclass

from measure import cli, rawfile

VIN_MATCH = 1e-6


class OffsetError(ValueError):
    """Operating points that cannot give an offset."""


@dataclass(frozen=True)
class Offset:
    vos_mv: float
    readback_mv: float
    readback_error_mv: float
    nonflip_mv: float

    def figures(self):
        return {
            "vos_mv": self.vos_mv,
            "readback_error_mv": self.readback_error_mv,
            "readback_mv": self.readback_mv,
            "nonflip_mv": self.nonflip_mv,
        }


def extract(vin, vout_normal, vout_swapped):
    """Split the offset into the part the test mode flips and the part it does not.

    Voltages are in volts and the results in millivolts. The tester reads half
    the difference of the two modes, so its error is minus the non-flipping part.
    """
    for name, value in (("vin", vin), ("vout_normal", vout_normal), ("vout_swapped", vout_swapped)):
        if not math.isfinite(value):
            raise OffsetError(f"{name} is {value}")
    vos = vout_normal - vin
    readback = (vout_normal - vout_swapped) / 2
    nonflip = (vout_normal + vout_swapped) / 2 - vin
    return Offset(
        vos_mv=vos * 1e3,
        readback_mv=readback * 1e3,
        readback_error_mv=(readback - vos) * 1e3,
        nonflip_mv=nonflip * 1e3,
    )


def operating_point(path):
    waves = rawfile.read(path, ["v(in)", "v(out)"])
    for name, wave in waves.items():
        if wave.size != 1:
            raise OffsetError(f"{path}: {name} has {wave.size} points, an operating point has one")
        if not isinstance(wave[0].item(), float):
            raise OffsetError(f"{path}: {name} is not a real voltage")
    return waves["v(in)"][0].item(), waves["v(out)"][0].item()


def measure(run_dir, vin_match=VIN_MATCH):
    vin_normal, vout_normal = operating_point(run_dir / "offset_normal.raw")
    vin_swapped, vout_swapped = operating_point(run_dir / "offset_swapped.raw")
    if abs(vin_normal - vin_swapped) > vin_match:
        raise OffsetError(f"v(in) differs between the modes: {vin_normal:.9g} V normal, "
                          f"{vin_swapped:.9g} V swapped")
    return extract(vin_normal, vout_normal, vout_swapped).figures()


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    vin_match = VIN_MATCH
    if "--vin-match-uv" in arguments:
        at = arguments.index("--vin-match-uv")
        try:
            vin_match = float(arguments[at + 1]) * 1e-6
        except (IndexError, ValueError):
            print("measure.offset: error: --vin-match-uv needs a number", file=sys.stderr)
            return 1
        del arguments[at:at + 2]
    return cli.main("measure.offset", lambda run_dir: measure(run_dir, vin_match), arguments)


if __name__ == "__main__":
    sys.exit(main())
