"""Phase and gain margins of the follower loop from its Middlebrook loop-gain sweeps."""

import re
import sys
from dataclasses import dataclass

import numpy as np

from measure import cli, rawfile

START_PHASE_DEG = 45.0
LEVELS = ("0.2", "1.0", "1.6")
CASE_NAME = re.compile(r"stability_m(\d+)_v(.+)$")


def cases(levels):
    return tuple(f"stability_m{mode}_v{level}.raw" for mode in (0, 1) for level in levels)


CASES = cases(LEVELS)


class LoopGainError(ValueError):
    """A loop-gain sweep from which no margins can be taken."""


@dataclass(frozen=True)
class Crossing:
    """Where the loop gain crosses unity or -180 - k*360 degrees.

    The margin is in degrees at a unity crossing and in dB at a phase crossing.
    """

    frequency: float
    margin: float
    phase_deg: float


@dataclass(frozen=True)
class Margins:
    gain_crossovers: tuple
    phase_crossovers: tuple


def margins(frequency, loop):
    """Every unity and every -180 - k*360 degree crossing of a loop gain T(f).

    The phase is unwrapped from the lowest frequency, where T must be above 1
    and within 45 degrees of 0. Crossings are interpolated linearly against
    log10(f), on dB for the magnitude and on degrees for the phase.
    """
    frequency = sweep_axis(frequency)
    loop = np.asarray(loop)
    if loop.shape != frequency.shape:
        raise LoopGainError(f"loop has shape {loop.shape}, the frequency {frequency.shape}")
    if not np.all(np.isfinite(loop)):
        raise LoopGainError("the loop gain holds a NaN or inf")
    loop = loop.astype(complex)
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        where = frequency[np.argmax(magnitude == 0)]
        raise LoopGainError(f"the loop gain is 0 at {hertz(where)}")

    gain_db = 20 * np.log10(magnitude)
    phase_deg = np.degrees(np.unwrap(np.angle(loop)))
    log_frequency = np.log10(frequency)
    lowest, highest = frequency[0], frequency[-1]

    # Low-frequency end
    start_phase = phase_deg[0]
    if abs(start_phase) > START_PHASE_DEG:
        reason = ("the feedback has the wrong sign" if abs(start_phase) > 180 - START_PHASE_DEG
                  else "the sweep must start lower, where the phase is near 0")
        raise LoopGainError(f"the loop gain has a phase of {start_phase:.1f} degrees at {hertz(lowest)}, "
                            f"more than {START_PHASE_DEG:g} degrees from 0, so {reason}")
    if gain_db[0] <= 0:
        raise LoopGainError(f"|T| is {magnitude[0]:.4g} at {hertz(lowest)}, the loop gain must start above 1")

    # Unity crossings
    gain_crossovers = []
    for i, t in zip(*crossings(gain_db, 0.0)):
        phase = between(phase_deg, i, t)
        gain_crossovers.append(Crossing(frequency=10 ** between(log_frequency, i, t), margin=180 + phase,
                                        phase_deg=phase))
    if not gain_crossovers:
        raise LoopGainError(f"|T| never falls to 1 below {hertz(highest)}")

    # Crossings of -180, -540, ... degrees
    phase_crossovers = []
    lowest_phase = phase_deg.min()
    turns = int(np.floor((-180 - lowest_phase) / 360)) + 1 if lowest_phase <= -180 else 0
    for level in -180.0 - 360.0 * np.arange(turns):
        for i, t in zip(*crossings(phase_deg, level)):
            phase_crossovers.append(Crossing(frequency=10 ** between(log_frequency, i, t),
                                             margin=-between(gain_db, i, t), phase_deg=float(level)))
    if not phase_crossovers:
        raise LoopGainError(f"the phase never reaches -180 degrees below {hertz(highest)}, "
                            f"so there is no gain margin")
    phase_crossovers.sort(key=lambda crossing: crossing.frequency)

    return Margins(gain_crossovers=tuple(gain_crossovers), phase_crossovers=tuple(phase_crossovers))


def sweep_axis(frequency):
    frequency = np.asarray(frequency)
    if np.iscomplexobj(frequency):
        if np.any(frequency.imag != 0):
            raise LoopGainError("the frequency axis has an imaginary part")
        frequency = frequency.real
    frequency = frequency.astype(float)
    if frequency.ndim != 1 or frequency.size < 2:
        raise LoopGainError(f"the sweep must be 1-D with at least 2 points, it has shape {frequency.shape}")
    if not np.all(np.isfinite(frequency)) or frequency[0] <= 0:
        raise LoopGainError("the frequency axis must be finite and positive")
    if np.any(np.diff(frequency) <= 0):
        raise LoopGainError("the frequency does not increase from point to point")
    return frequency


def crossings(values, level):
    """Sample index and fraction of the way to the next sample of every pass through level."""
    above = values > level
    index = np.flatnonzero(above[:-1] != above[1:])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return index, fraction


def between(values, index, fraction):
    return float(values[index] + fraction * (values[index + 1] - values[index]))


def hertz(value):
    for scale, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k")):
        if value >= scale:
            return f"{value / scale:.4g} {prefix}Hz"
    return f"{value:.4g} Hz"


def read_margins(path):
    waves = rawfile.read(path, "loop")
    if "frequency" not in waves:
        raise LoopGainError(f"{path}: not an AC sweep, it has no frequency axis")
    if not np.iscomplexobj(waves["loop"]):
        raise LoopGainError(f"{path}: loop is real, an AC sweep holds it as complex")
    try:
        return margins(waves["frequency"], waves["loop"])
    except LoopGainError as error:
        raise LoopGainError(f"{path}: {error}") from None


def measure(run_dir, levels=LEVELS):
    """Margins of every stability_*.raw in the run folder, by case name."""
    paths = sorted(run_dir.glob("stability_*.raw"))
    if not paths:
        raise LoopGainError(f"{run_dir}: no stability_*.raw file")
    present = {path.name for path in paths}
    missing = [name for name in cases(levels) if name not in present]
    if missing:
        raise LoopGainError(f"{run_dir}: no {', '.join(missing)}")
    return {path.stem: read_margins(path) for path in paths}


def case_name(stem):
    match = CASE_NAME.match(stem)
    if not match:
        return stem
    try:
        float(match[2])
    except ValueError:
        return f"mode {match[1]}, input {match[2]}"
    return f"mode {match[1]}, input {match[2]} V"


class Figures:
    """Named values in order for cli.main, where one name can come many times."""

    def __init__(self, pairs):
        self.pairs = list(pairs)

    def items(self):
        return iter(self.pairs)


def figures(results):
    pairs = [("pm_deg", crossing.margin) for result in results.values() for crossing in result.gain_crossovers]
    pairs += [("gain_margin_db", crossing.margin) for result in results.values() for crossing in result.phase_crossovers]
    return Figures(pairs)


def summary(results):
    lines = []
    for stem, result in results.items():
        unity = ", ".join(f"{crossing.frequency / 1e6:.3g} MHz (PM {crossing.margin:.1f} deg)"
                          for crossing in result.gain_crossovers)
        inverted = ", ".join(f"{crossing.phase_deg:.0f} deg at {crossing.frequency / 1e6:.3g} MHz "
                             f"(GM {crossing.margin:.1f} dB)" for crossing in result.phase_crossovers)
        lines.append(f"{case_name(stem)}: unity gain at {unity}; phase {inverted}")

    phase_margin, phase_case = min((crossing.margin, stem) for stem, result in results.items()
                                   for crossing in result.gain_crossovers)
    gain_margin, gain_case = min((crossing.margin, stem) for stem, result in results.items()
                                 for crossing in result.phase_crossovers)
    lines.append(f"worst phase margin {phase_margin:.1f} deg in {case_name(phase_case)}, "
                 f"worst gain margin {gain_margin:.1f} dB in {case_name(gain_case)}")
    return lines


def main(arguments=None):
    # cli.main prints only the figures, so the plain lines are kept here and
    # printed after them, and only when it succeeded.
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    levels = LEVELS
    if "--levels" in arguments:
        at = arguments.index("--levels")
        if at + 1 >= len(arguments):
            print("measure.loopgain: error: --levels needs a comma-separated list", file=sys.stderr)
            return 1
        levels = tuple(arguments[at + 1].split(","))
        del arguments[at:at + 2]
    lines = []

    def run(run_dir):
        results = measure(run_dir, levels)
        lines.extend(summary(results))
        return figures(results)

    status = cli.main("measure.loopgain", run, arguments)
    if status == 0:
        print("\n".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main())
