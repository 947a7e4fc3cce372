"""Fit the Verilog-A model to the transistors at one corner, then compare settling on the settle stimulus."""

import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import modelfit, rawfile, settling  # noqa: E402
from measure.spicerun import SpiceError, run  # noqa: E402

DECKS = ROOT / "bench" / "model"
SETTLE = ROOT / "bench" / "settle.spice"
SOURCE = ROOT / "model" / "gigbuf.va"
WRAPPER = ROOT / "model" / "gb_amp.spice"
SLEW_PASSES = 4
SHARP_PASSES = 8
BIAS_CURRENT = 10e-6


class Amplifier:
    """What stands for gb_amp in a run: the transistors, or the model with its parameters."""

    def __init__(self, name, text, osdi=None):
        self.name, self.text, self.osdi = name, text, osdi

    def deck(self, template):
        title, body = template.read_text().split("\n", 1)
        body = "\n".join(line for line in body.splitlines() if not line.lower().startswith(".include"))
        if self.osdi:
            body = body.replace(".control\n", f".control\npre_osdi {self.osdi}\n", 1)
        return f"{title}, {self.name}\n{self.text}\n.include {ROOT}/spice/gigbuf.spice\n{body}\n"

    def simulate(self, template, folder, raw=None):
        folder = Path(folder) / self.name
        figures = run(self.deck(template), folder, template.stem)
        return figures, (folder / raw if raw else None)


def transistors(header, netlist):
    return Amplifier("transistors", f"{header}\n{netlist}\n.include {ROOT}/spice/gb_amp.spice")


def behavioural(header, parameters, osdi, name="model"):
    # the model needs only the supply from the corner's header
    supply = [line for line in header.splitlines() if line.lower().startswith(".param vdd")]
    if not supply:
        raise SpiceError("the header sets no .param vdd")
    text = "\n".join([supply[-1], parameters.param_line(), f".include {WRAPPER}"])
    return Amplifier(name, text, osdi)


def compile_model(folder):
    target = Path(folder) / "gigbuf.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise SpiceError(f"openvaf failed on {SOURCE}: {result.stdout}{result.stderr}")
    return target


def step_record(path):
    waves = rawfile.read(path, ["v(src)", "v(out)"])
    if "time" not in waves:
        raise SpiceError(f"{path}: not a transient, it has no time axis")
    return waves["time"], waves["v(src)"], waves["v(out)"]


def characterise(amplifier, folder):
    """The transistor runs that the fit takes: AC, a step of its own, the overdriven DC sweep, the operating point."""
    _, path = amplifier.simulate(DECKS / "ac.spice", folder, "ac.raw")
    waves = rawfile.read(path, ["v(out)", "v(inm)"])
    loop = modelfit.open_loop(waves["frequency"], -waves["v(out)"] / waves["v(inm)"])

    _, path = amplifier.simulate(DECKS / "step.spice", folder, "step.raw")
    edges = modelfit.step_edges(*step_record(path))

    _, path = amplifier.simulate(DECKS / "swing.spice", folder, "swing.raw")
    waves = rawfile.read(path, ["v(src)", "v(cm)", "v(out)"])
    high, low = modelfit.swing(waves["v(src)"] - waves["v(cm)"], waves["v(out)"], loop.rout)

    figures, _ = amplifier.simulate(DECKS / "op.spice", folder)
    needed = ["vin_normal", "vout_normal", "vin_swapped", "vout_swapped", "ivdd_normal", "vbias"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise SpiceError(f"the operating point printed no {', '.join(missing)}")
    vos, vos_fixed = modelfit.offsets(figures["vin_normal"], figures["vout_normal"], figures["vout_swapped"],
                                      loop.a0, loop.rout)
    iq, rbias = modelfit.supply(figures["ivdd_normal"] - BIAS_CURRENT, figures["vbias"], BIAS_CURRENT)

    parameters = modelfit.Parameters(a0=loop.a0, fp1=loop.fp1, rout=loop.rout, slew_rise=edges.rise.slew,
                                     slew_fall=edges.fall.slew, sharp_rise=2.0, sharp_fall=2.0, vout_high=high,
                                     vout_low=low, vos=vos, vos_fixed=vos_fixed, iq=iq, rbias=rbias)
    return loop, parameters, edges


def fit(reference, header, folder, osdi):
    """Model parameters from the reference runs. Slew and sharpness of each edge are then set so
    that the model's own run of the fitting step reaches 80 % of each edge and settles when the
    reference does."""
    loop, measured, edges = characterise(reference, folder)

    def model_step(parameters):
        _, path = behavioural(header, parameters, osdi, "model_fit").simulate(DECKS / "step.spice", folder,
                                                                              "step.raw")
        return modelfit.step_edges(*step_record(path))

    def slewed(sharp_rise, sharp_fall):
        shaped = replace(measured, sharp_rise=sharp_rise, sharp_fall=sharp_fall)

        # The pair's common source couples a falling input into the feedback gate, so the
        # transistors' falling edge starts with a jump of 0.2 to 0.4 V. Matching the time to
        # 80 % rather than the 20-80 % slope carries that head start into the model.
        def pace_of(rise, fall):
            model = model_step(replace(shaped, slew_rise=rise, slew_fall=fall))
            return 1 / model.rise.arrival, 1 / model.fall.arrival

        rise, fall = modelfit.refine_slew(pace_of, measured.slew_rise, measured.slew_fall, SLEW_PASSES,
                                          target=(1 / edges.rise.arrival, 1 / edges.fall.arrival))
        return replace(shaped, slew_rise=rise, slew_fall=fall)

    def settle_of(sharp_rise, sharp_fall):
        model = model_step(slewed(sharp_rise, sharp_fall))
        return model.rise.settle, model.fall.settle

    sharp_rise, sharp_fall = modelfit.fit_sharpness(settle_of, edges.rise.settle, edges.fall.settle, SHARP_PASSES)
    return loop, measured, edges, slewed(sharp_rise, sharp_fall)


def settle_time(amplifier, folder):
    _, path = amplifier.simulate(SETTLE, folder, "settle.raw")
    return settling.measure(*step_record(path)).worst


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        osdi = compile_model(folder)
        loop, measured, edges, parameters = fit(transistors(header, netlist), header, folder, osdi)
        (folder / "parameters.spice").write_text(parameters.param_line() + "\n")
        model_check, _, model_edges = characterise(behavioural(header, parameters, osdi, "model_check"), folder)
        transistor_time = settle_time(transistors(header, netlist), folder)
        model_time = settle_time(behavioural(header, parameters, osdi), folder)
        error = modelfit.settle_error_pct(model_time, transistor_time)
    except (SpiceError, OSError, ValueError, KeyError) as failure:
        print(f"model: error: {failure}", file=sys.stderr)
        return 1

    figures = {
        "settle_error_pct": error,
        "settle_transistors_us": transistor_time * 1e6,
        "settle_model_us": model_time * 1e6,
        "unity_mhz": loop.unity * 1e-6,
        "unity_model_mhz": model_check.unity * 1e-6,
        "phase_margin_deg": loop.phase_margin_deg,
        "phase_margin_model_deg": model_check.phase_margin_deg,
        "fp2_mhz": loop.fp2 * 1e-6,
        "step_slew_rise_v_per_us": measured.slew_rise * 1e-6,
        "step_slew_fall_v_per_us": measured.slew_fall * 1e-6,
        "step_settle_error_pct": modelfit.settle_error_pct(model_edges.worst, edges.worst),
        **parameters.figures(),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
