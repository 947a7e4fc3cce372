"""Parameters of the buffer's Verilog-A model from transistor runs, and its agreement on settling."""

import math
from dataclasses import dataclass, fields

import numpy as np

from measure import settling

# the dominant pole is solved together with the second one, a few passes settle it
POLE_PASSES = 50
SHARP_RANGE = (1.0, 16.0)
PLATEAU_POINTS = 3
PLATEAU_SPAN = 2e-3
FLAT_DC = 0.005


class FitError(ValueError):
    """Runs from which the model's parameters cannot be fitted."""


@dataclass(frozen=True)
class Load:
    resistance: float
    capacitance: float
    voltage: float


# pad and tester
TESTER = Load(resistance=10e3, capacitance=20e-12, voltage=1.65)


@dataclass(frozen=True)
class Parameters:
    """Model parameters in SI units, named as in the Verilog-A module."""

    a0: float
    fp1: float
    rout: float
    slew_rise: float
    slew_fall: float
    sharp_rise: float
    sharp_fall: float
    vout_high: float
    vout_low: float
    vos: float
    vos_fixed: float
    iq: float
    rbias: float

    def param_line(self):
        return ".param " + " ".join(f"model_{field.name}={getattr(self, field.name):.9g}" for field in fields(self))

    def figures(self):
        return {
            "a0_db": 20 * math.log10(self.a0),
            "fp1_hz": self.fp1,
            "rout_ohm": self.rout,
            "slew_rise_v_per_us": self.slew_rise * 1e-6,
            "slew_fall_v_per_us": self.slew_fall * 1e-6,
            "sharp_rise": self.sharp_rise,
            "sharp_fall": self.sharp_fall,
            "vout_high_v": self.vout_high,
            "vout_low_v": self.vout_low,
            "vos_mv": self.vos * 1e3,
            "vos_fixed_mv": self.vos_fixed * 1e3,
            "iq_ua": self.iq * 1e6,
            "rbias_kohm": self.rbias * 1e-3,
        }


@dataclass(frozen=True)
class OpenLoop:
    """Two-pole fit of the open-loop gain with its load."""

    a0_loaded: float
    unity: float
    phase_margin_deg: float
    fp1: float
    fp2: float
    rout: float
    a0: float


def vectors(*waves):
    arrays = [np.asarray(wave) for wave in waves]
    if any(array.ndim != 1 for array in arrays) or len({array.size for array in arrays}) != 1:
        raise FitError("the traces must be 1-D and of one length")
    if arrays[0].size < 3:
        raise FitError(f"record too short, {arrays[0].size} points")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise FitError("the record holds a NaN or inf")
    return arrays


def open_loop(frequency, gain, load=TESTER):
    """A0, the unity-gain frequency and the phase there, and the two poles that give them.

    The gain is the loaded open-loop gain, -v(out)/v(inm). Its first two points
    must lie on the flat part. The dominant and second pole are solved so that a
    two-pole response has the same DC gain, unity-gain frequency and phase at it.
    The second pole is then read as rout, in parallel with the load resistance,
    against the load capacitance.
    """
    frequency, gain = vectors(frequency, gain)
    frequency = frequency.real.astype(float)
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise FitError("the frequency must be positive and increase from point to point")
    magnitude = np.abs(gain)
    if abs(magnitude[1] / magnitude[0] - 1) > FLAT_DC:
        raise FitError(f"the gain is not flat at {frequency[0]:.3g} Hz, the sweep starts too high")
    a0_loaded = magnitude[0]
    if a0_loaded <= 1:
        raise FitError(f"the DC gain is {a0_loaded:.3g}, below unity")
    if abs(np.angle(gain[0], deg=True)) > 5:
        raise FitError(f"the gain has {np.angle(gain[0], deg=True):.1f} deg at DC, its sign or loop is wrong")

    below = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if below.size == 0:
        raise FitError("the gain never falls through unity in the sweep")
    index = below[0]
    log_f = np.log10(frequency[index:index + 2])
    log_m = np.log10(magnitude[index:index + 2])
    fraction = log_m[0] / (log_m[0] - log_m[1])
    unity = 10 ** (log_f[0] + fraction * (log_f[1] - log_f[0]))
    phase = np.unwrap(np.angle(gain))
    lag = -(phase[index] + fraction * (phase[index + 1] - phase[index]))
    if not math.pi / 2 < lag < math.pi:
        raise FitError(f"the phase lag at unity gain is {math.degrees(lag):.1f} deg, "
                       f"a two-pole fit needs 90 to 180")

    fp2 = math.inf
    for _ in range(POLE_PASSES):
        fp1 = unity / math.sqrt(a0_loaded ** 2 / (1 + (unity / fp2) ** 2) - 1)
        rest = lag - math.atan(unity / fp1)
        if rest <= 0:
            raise FitError("the dominant pole alone gives all the phase lag at unity gain")
        fp2 = unity / math.tan(rest)

    parallel = 1 / (2 * math.pi * fp2 * load.capacitance)
    if parallel >= load.resistance:
        raise FitError(f"a second pole at {fp2:.3g} Hz needs more than the load's own resistance")
    rout = parallel * load.resistance / (load.resistance - parallel)
    return OpenLoop(a0_loaded=a0_loaded, unity=unity, phase_margin_deg=180 - math.degrees(lag),
                    fp1=fp1, fp2=fp2, rout=rout, a0=a0_loaded * (load.resistance + rout) / load.resistance)


def step_edges(time, source, output):
    """Settling time and 20-80 % slew rate (V/s) of each edge of a step and its return."""
    time, source, output = vectors(time, source, output)
    try:
        return settling.measure(time, source, output)
    except settling.SettlingError as error:
        raise FitError(f"no slew or settling from the step: {error}") from error


def swing(overdrive, output, rout, load=TESTER):
    """Output limits toward each rail, without load, from the overdriven open-loop transfer.

    Each end of the sweep must be flat over its last points, so the output has
    reached its limit there. The limits are then moved from the tester load back
    through rout.
    """
    overdrive, output = vectors(overdrive, output)
    if np.any(np.diff(overdrive) <= 0):
        raise FitError("the overdrive must increase from point to point")
    if overdrive.size < 2 * PLATEAU_POINTS + 1:
        raise FitError(f"only {overdrive.size} points, too few to show both limits")
    for name, end in (("low", output[:PLATEAU_POINTS]), ("high", output[-PLATEAU_POINTS:])):
        if np.ptp(end) > PLATEAU_SPAN:
            raise FitError(f"the {name} end of the sweep is not flat, it moves {np.ptp(end) * 1e3:.3g} mV "
                           f"over its last {PLATEAU_POINTS} points")
    high, low = output[-1], output[0]
    if high <= low:
        raise FitError(f"the output ends at {high:.4g} V with the input high and {low:.4g} V with it low")

    def unloaded(value):
        return load.voltage + (value - load.voltage) * (load.resistance + rout) / load.resistance

    return unloaded(high), unloaded(low)


def offsets(vin, vout_normal, vout_swapped, a0, rout, load=TESTER):
    """The flipping and the fixed offset that put the model's outputs where the transistors' are.

    The model's dominant node sits at a0 times its input error, so the fixed
    part absorbs the model's own gain error at this level.
    """
    for name, value in (("vin", vin), ("vout_normal", vout_normal), ("vout_swapped", vout_swapped)):
        if not math.isfinite(value):
            raise FitError(f"{name} is {value}")

    def error(vout):
        dominant = (vout * (load.resistance + rout) - load.voltage * rout) / load.resistance
        return dominant / a0

    normal = vout_normal - vin + error(vout_normal)
    swapped = vout_swapped - vin + error(vout_swapped)
    return (normal - swapped) / 2, (normal + swapped) / 2


def supply(vdd_current, bias_voltage, bias_current):
    """Quiescent current of the vdd pin and the bias pin's resistance."""
    for name, value in (("vdd_current", vdd_current), ("bias_voltage", bias_voltage),
                        ("bias_current", bias_current)):
        if not math.isfinite(value):
            raise FitError(f"{name} is {value}")
    if vdd_current <= 0 or bias_voltage <= 0 or bias_current <= 0:
        raise FitError(f"supply {vdd_current:.3g} A, bias pin {bias_voltage:.3g} V at {bias_current:.3g} A, "
                       f"every one must be positive")
    return vdd_current, bias_voltage / bias_current


def refine_slew(simulate, rise, fall, passes, tolerance=0.005, target=None):
    """Slew parameters for which the model's step gives the transistors' figure of each edge.

    simulate(rise, fall) runs the model on the fitting step and returns a
    (rise, fall) figure that grows in proportion to the slew, such as the 20-80 %
    slope or the inverse of the time to 80 %. target is the transistors' figure,
    by default (rise, fall) themselves. The figure lags the parameter because the
    edge starts and ends in the linear region, so each pass scales the
    parameters by the remaining ratio.
    """
    target = (rise, fall) if target is None else tuple(target)
    parameters = (rise, fall)
    for _ in range(passes):
        measured = simulate(*parameters)
        ratios = [want / got for want, got in zip(target, measured)]
        if all(abs(ratio - 1) <= tolerance for ratio in ratios):
            return parameters
        parameters = tuple(value * ratio for value, ratio in zip(parameters, ratios))
    measured = simulate(*parameters)
    if any(abs(want / got - 1) > tolerance for want, got in zip(target, measured)):
        raise FitError(f"the model's edges still give {measured[0]:.4g} and {measured[1]:.4g} "
                       f"against {target[0]:.4g} and {target[1]:.4g} after {passes} passes")
    return parameters


def fit_sharpness(simulate, rise_time, fall_time, passes, bounds=SHARP_RANGE):
    """Sharpness of each edge for which the model settles the fitting step as the transistors do.

    simulate(sharp_rise, sharp_fall) runs the model on the fitting step, slew
    refined, and returns its (rise, fall) settling times. A sharper limit leaves
    slewing later and harder, and settles sooner, so each edge is bisected on a
    log scale within bounds. An edge whose time lies outside what the bounds
    give ends at the nearer bound.
    """
    brackets = [list(bounds), list(bounds)]
    targets = (rise_time, fall_time)
    for _ in range(passes):
        middle = [math.sqrt(low * high) for low, high in brackets]
        times = simulate(*middle)
        for bracket, value, time, target in zip(brackets, middle, times, targets):
            if time > target:
                bracket[0] = value
            else:
                bracket[1] = value
    return tuple(math.sqrt(low * high) for low, high in brackets)


def settle_error_pct(model_time, transistor_time):
    if not transistor_time > 0 or not model_time > 0:
        raise FitError(f"settling times must be positive, got {model_time:.3g} and {transistor_time:.3g} s")
    return abs(model_time - transistor_time) / transistor_time * 100
