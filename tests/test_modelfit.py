import importlib.util
import math
import os
from pathlib import Path

import numpy as np
import pytest

from measure import modelfit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def two_pole(a0_loaded, fp1, fp2, frequency):
    return a0_loaded / ((1 + 1j * frequency / fp1) * (1 + 1j * frequency / fp2))


def parallel_pole(rout, load=modelfit.TESTER):
    parallel = rout * load.resistance / (rout + load.resistance)
    return 1 / (2 * math.pi * parallel * load.capacitance)


FREQUENCY = np.logspace(0, 9, 181)


# open-loop gain and poles
def test_two_pole_response_comes_back():
    fp2 = parallel_pole(400)
    fit = modelfit.open_loop(FREQUENCY, two_pole(50e3, 100, fp2, FREQUENCY))

    assert fit.a0_loaded == pytest.approx(50e3, rel=1e-3)
    assert fit.fp1 == pytest.approx(100, rel=0.01)
    assert fit.fp2 == pytest.approx(fp2, rel=0.01)
    assert fit.rout == pytest.approx(400, rel=0.02)
    assert fit.a0 == pytest.approx(50e3 * 10.4e3 / 10e3, rel=1e-3)
    unity = 50e3 * 100
    assert fit.unity == pytest.approx(unity / math.sqrt(1 + (unity / fp2) ** 2), rel=0.02)


def test_lower_second_pole_gives_less_margin_and_more_rout():
    near = modelfit.open_loop(FREQUENCY, two_pole(50e3, 100, parallel_pole(900), FREQUENCY))
    far = modelfit.open_loop(FREQUENCY, two_pole(50e3, 100, parallel_pole(300), FREQUENCY))

    assert near.phase_margin_deg < far.phase_margin_deg
    assert near.rout == pytest.approx(900, rel=0.02)
    assert far.rout == pytest.approx(300, rel=0.02)


@pytest.mark.parametrize("garble", ["inverted", "late_start", "no_unity", "nan", "short"])
def test_open_loop_rejects(garble):
    frequency, gain = FREQUENCY, two_pole(50e3, 100, parallel_pole(400), FREQUENCY)
    if garble == "inverted":
        gain = -gain
    elif garble == "late_start":
        frequency, gain = frequency[60:], gain[60:]
    elif garble == "no_unity":
        frequency, gain = frequency[:80], gain[:80]
    elif garble == "nan":
        gain = gain.copy()
        gain[90] = np.nan
    else:
        frequency, gain = frequency[:2], gain[:2]
    with pytest.raises(modelfit.FitError):
        modelfit.open_loop(frequency, gain)


# slew of each edge
def slewed_step(rise_slew, fall_slew, rise_first, tau=40e-9):
    """A follower step of 1.4 V that slews at a known rate and then settles exponentially."""
    low, high = 0.2, 1.6
    start, end = (low, high) if rise_first else (high, low)
    time = np.arange(0, 5.5e-6, 1e-9)
    source = np.interp(time, [0, 0.5e-6, 0.502e-6, 3e-6, 3.002e-6, 5.5e-6], [start, start, end, end, start, start])
    output = np.full_like(time, start)
    level = start
    for edge_start, target in ((0.5e-6, end), (3e-6, start)):
        rate = rise_slew if target > level else fall_slew
        linear = high - low - 0.1
        ramp_time = linear / rate
        direction = math.copysign(1, target - level)
        after = time >= edge_start
        elapsed = time[after] - edge_start
        ramp = level + direction * rate * np.minimum(elapsed, ramp_time)
        tail = (target - direction * 0.1) + direction * 0.1 * (1 - np.exp(-(elapsed - ramp_time) / tau))
        output[after] = np.where(elapsed < ramp_time, ramp, tail)
        level = target
    return time, source, output


@pytest.mark.parametrize("rise_first", [True, False])
def test_unequal_edges_are_told_apart(rise_first):
    edges = modelfit.step_edges(*slewed_step(4e6, 7e6, rise_first))

    assert edges.rise.slew == pytest.approx(4e6, rel=0.03)
    assert edges.fall.slew == pytest.approx(7e6, rel=0.03)


@pytest.mark.parametrize("rise_first", [True, False])
def test_unequal_edges_swapped_values(rise_first):
    edges = modelfit.step_edges(*slewed_step(7e6, 4e6, rise_first))

    assert edges.rise.slew == pytest.approx(7e6, rel=0.03)
    assert edges.fall.slew == pytest.approx(4e6, rel=0.03)


def test_step_rejects_a_truncated_record():
    time, source, output = slewed_step(4e6, 7e6, True)
    with pytest.raises(modelfit.FitError):
        modelfit.step_edges(time[:3200], source[:3200], output[:3200])


def test_refine_slew_reaches_the_target_in_both_orders():
    def lagging(rise, fall):
        return 0.9 * rise, 0.8 * fall

    assert modelfit.refine_slew(lagging, 5e6, 8e6, 4) == pytest.approx((5e6 / 0.9, 8e6 / 0.8), rel=0.005)
    assert modelfit.refine_slew(lagging, 8e6, 5e6, 4) == pytest.approx((8e6 / 0.9, 5e6 / 0.8), rel=0.005)


def test_refine_slew_fails_when_the_model_never_gets_there():
    with pytest.raises(modelfit.FitError):
        modelfit.refine_slew(lambda rise, fall: (1e6, 1e6), 5e6, 8e6, 4)


def test_sharpness_is_found_for_each_edge():
    def settle(sharp_rise, sharp_fall):
        return 1e-6 / sharp_rise, 2e-6 / sharp_fall

    rise, fall = modelfit.fit_sharpness(settle, 1e-6 / 3, 2e-6 / 1.5, 14)

    assert rise == pytest.approx(3, rel=0.01)
    assert fall == pytest.approx(1.5, rel=0.01)


def test_sharpness_out_of_reach_ends_at_the_bound():
    rise, fall = modelfit.fit_sharpness(lambda r, f: (1 / r, 1 / f), 1e-3, 10, 14)

    assert rise == pytest.approx(modelfit.SHARP_RANGE[1], rel=0.01)
    assert fall == pytest.approx(modelfit.SHARP_RANGE[0], rel=0.01)


# output swing
def clipped(high, low, rout, offset=0.0):
    load = modelfit.TESTER
    overdrive = np.linspace(-0.1, 0.1, 41)
    internal = np.clip(1.0 + 3e4 * (overdrive + offset), low, high)
    output = (internal * load.resistance + load.voltage * rout) / (load.resistance + rout)
    return overdrive, output


def test_swing_limits_come_back_without_load():
    high, low = modelfit.swing(*clipped(3.2, 0.05, 500), rout=500)

    assert high == pytest.approx(3.2, abs=1e-9)
    assert low == pytest.approx(0.05, abs=1e-9)


@pytest.mark.parametrize("garble", ["inverted", "unclipped", "nan"])
def test_swing_rejects(garble):
    overdrive, output = clipped(3.2, 0.05, 500, offset=0.09 if garble == "unclipped" else 0.0)
    if garble == "inverted":
        output = output[::-1]
    elif garble == "nan":
        output[5] = np.nan
    with pytest.raises(modelfit.FitError):
        modelfit.swing(overdrive, output, rout=500)


# offset of each sign
def model_outputs(vin, vos, vos_fixed, a0, rout):
    """The model's DC output in each mode, solved from its own equations."""
    load = modelfit.TESTER
    divide = load.resistance / (load.resistance + rout)
    shift = load.voltage * rout / (load.resistance + rout)
    outputs = []
    for sign in (1, -1):
        # out = divide * a0 * (vin + sign*vos + vos_fixed - out) + shift
        outputs.append((divide * a0 * (vin + sign * vos + vos_fixed) + shift) / (1 + divide * a0))
    return outputs


@pytest.mark.parametrize("vos, vos_fixed", [(1.3e-3, -0.2e-3), (-2.1e-3, 0.05e-3)])
def test_offsets_of_each_sign(vos, vos_fixed):
    normal, swapped = model_outputs(1.0, vos, vos_fixed, 1e4, 400)
    flipping, fixed = modelfit.offsets(1.0, normal, swapped, 1e4, 400)

    assert flipping == pytest.approx(vos, rel=1e-6)
    assert fixed == pytest.approx(vos_fixed, rel=1e-5)


def test_offsets_reject_nan():
    with pytest.raises(modelfit.FitError):
        modelfit.offsets(1.0, float("nan"), 1.0, 1e4, 400)


def test_settle_error():
    assert modelfit.settle_error_pct(0.33e-6, 0.30e-6) == pytest.approx(10.0)
    assert modelfit.settle_error_pct(0.27e-6, 0.30e-6) == pytest.approx(10.0)
    with pytest.raises(modelfit.FitError):
        modelfit.settle_error_pct(0.3e-6, 0.0)


# the whole fit on a behavioural amplifier of known parameters
@pytest.fixture(scope="module")
def truth_fit(tmp_path_factory):
    bench = load_bench()
    folder = tmp_path_factory.mktemp("model_fit")
    header = ".param vdd=3.3"
    truth = bench.Amplifier("truth", f"{header}\n.include {CASES / 'model_truth_amp.cir'}")
    osdi = bench.compile_model(folder)
    loop, measured, edges, parameters = bench.fit(truth, header, folder, osdi)
    return bench, folder, header, truth, osdi, parameters


def test_fit_recovers_the_truth(truth_fit):
    parameters = truth_fit[-1]

    assert parameters.a0 == pytest.approx(3e4, rel=0.03)
    assert parameters.fp1 == pytest.approx(133.3, rel=0.03)
    assert parameters.rout == pytest.approx(300, rel=0.05)
    assert parameters.slew_rise == pytest.approx(5e6, rel=0.1)
    assert parameters.slew_fall == pytest.approx(8e6, rel=0.1)
    assert parameters.vout_high == pytest.approx(3.0, abs=2e-3)
    assert parameters.vout_low == pytest.approx(0.1, abs=2e-3)
    assert parameters.vos == pytest.approx(1.0e-3, rel=0.01)
    assert parameters.vos_fixed == pytest.approx(-0.3e-3, rel=0.02)
    assert parameters.iq == pytest.approx(300e-6, rel=1e-3)
    assert parameters.rbias == pytest.approx(80e3, rel=1e-3)


def test_fit_on_one_step_predicts_another(truth_fit):
    """The fit sees only the 1.6 to 0.2 V step. The settle stimulus (0.3 to 1.5 V and back)
    is run on the truth and on the model afterwards and never enters the fit."""
    bench, folder, header, truth, osdi, parameters = truth_fit
    reference = bench.settle_time(truth, folder)
    model = bench.settle_time(bench.behavioural(header, parameters, osdi), folder)

    assert modelfit.settle_error_pct(model, reference) < 5


def test_a_failed_reference_run_fails_the_fit(tmp_path):
    bench = load_bench()
    broken = bench.Amplifier("broken", ".param vdd=3.3\n.subckt gb_amp vdd vss inp inm out ibias swap en\n"
                                       "rout out vss 1k\nbnot inp inm v = undefined_function(1)\n.ends gb_amp")
    with pytest.raises((bench.SpiceError, modelfit.FitError, ValueError)):
        bench.characterise(broken, tmp_path)


def test_a_garbled_raw_file_fails(tmp_path):
    bench = load_bench()
    path = tmp_path / "step.raw"
    path.write_text("Title: garbled\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\n")
    with pytest.raises(ValueError):
        bench.step_record(path)


def test_the_bench_fails_without_its_inputs(tmp_path, monkeypatch, capsys):
    bench = load_bench()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))

    assert bench.main() == 1
    assert "model: error" in capsys.readouterr().err


KNOWN = modelfit.Parameters(a0=4e4, fp1=90.0, rout=350.0, slew_rise=6e6, slew_fall=4e6, sharp_rise=2.0,
                            sharp_fall=4.0, vout_high=3.1, vout_low=0.15, vos=0.7e-3, vos_fixed=-0.1e-3,
                            iq=320e-6, rbias=75e3)


def test_the_model_fitted_to_itself_returns_its_parameters(tmp_path):
    bench = load_bench()
    known = KNOWN
    header = ".param vdd=3.3"
    osdi = bench.compile_model(tmp_path)
    _, fitted, _ = bench.characterise(bench.behavioural(header, known, osdi), tmp_path)

    for name in ("a0", "fp1", "rout", "iq", "rbias"):
        assert getattr(fitted, name) == pytest.approx(getattr(known, name), rel=0.02), name
    assert fitted.vout_high == pytest.approx(3.1, abs=2e-3)
    assert fitted.vout_low == pytest.approx(0.15, abs=2e-3)
    assert fitted.vos == pytest.approx(0.7e-3, rel=0.01)
    assert fitted.vos_fixed == pytest.approx(-0.1e-3, rel=0.02)
    assert fitted.slew_rise > fitted.slew_fall


def test_the_model_lets_go_of_out_while_off(tmp_path):
    """The power-down benches run on the model: with en low it draws no supply and out
    sees no current, while with en high the same model draws its iq."""
    bench = load_bench()
    osdi = bench.compile_model(tmp_path)
    model = bench.behavioural(".param vdd=3.3", KNOWN, osdi)

    off, _ = model.simulate(ROOT / "bench" / "off.spice", tmp_path)
    leakage, _ = model.simulate(ROOT / "bench" / "leakage.spice", tmp_path)
    on, _ = model.simulate(ROOT / "bench" / "model" / "op.spice", tmp_path)

    assert 0 <= off["off_supply_ua"] < 0.01
    assert off["bench_current_ua"] == pytest.approx(10, rel=1e-3)
    assert 0 <= leakage["leakage_na"] < 1
    assert on["ivdd_normal"] == pytest.approx(KNOWN.iq + 10e-6, rel=0.01)
