"""Write doc/datasheet.md and its curves from the last sign-off runs, the generated records and runs of its own."""

import argparse
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from datetime import datetime
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from datasheet import model_settle, plots, records  # noqa: E402
from datasheet.records import InputError  # noqa: E402
from measure.figures import FigureError, figures  # noqa: E402

BUFFER_CONFIG = "signoff/gigbuf.toml"
# each drawn leaf's own configuration, then the macro's
BLOCK_CONFIGS = [f"signoff/{leaf}.toml" for leaf in records.LEAVES]
MACRO_CONFIG = "signoff/gigbuf_macro.toml"
OWN_CONFIG = "datasheet/datasheet.toml"
OSDI = "build/model/gigbuf.osdi"
LAYOUT_PICTURE = "doc/gigbuf_layout.png"
TESTMODE = "doc/testmode.md"
CROSSINGS = "doc/crossings.md"
CORES = 3

# benches whose rows the specification states on schematic transistors
SCHEMATIC_BENCHES = ("offset", "noise")
NOISE_ROW = "noise_10k"
NOISE_POINT_HZ = 10e3
CONTRIBUTOR = re.compile(r"^contributor n\.xdut\.xamp\.(\S+?)(?:\.n\w+)?: (\S+) nV/rtHz$")
ROW_LINE = re.compile(r"^row (?P<name>\w+), (?:met|missed)[^:]*: (?P<text>.+)$")

# supply rejection: printed figure suffix, frequency and column heading
PSRR_POINTS = (("1k", 1e3, "1 kHz"), ("10k", 1e4, "10 kHz"), ("100k", 1e5, "100 kHz"), ("1meg", 1e6, "1 MHz"),
               ("10meg", 1e7, "10 MHz"), ("100meg", 1e8, "100 MHz"))
MODES = {0: "normal", 1: "swapped"}
# printed points against the raw file's curve
PSRR_AGREEMENT_DB = 0.05

POWER_DOWN_ROWS = ("off_supply", "off_leakage", "wake", "wake_excursion")

# figures that sign-off benches print beside their rows: bench, log, figure, name, condition, unit
FURTHER = [
    ("settle", "post.log", "slew_rise_v_per_us", "Slew rate, rising", "0.3 to 1.5 V step, tester load", "V/us"),
    ("settle", "post.log", "slew_fall_v_per_us", "Slew rate, falling", "1.5 to 0.3 V step, tester load", "V/us"),
    ("model", "command.log", "unity_mhz", "Loop unity-gain frequency", "follower at 1.0 V, tester load", "MHz"),
    ("model", "command.log", "phase_margin_deg", "Phase margin", "follower at 1.0 V, tester load", "deg"),
]

PINS = [
    ("vdd", "supply", "3.0 to 3.6 V"),
    ("vss", "supply", "ground"),
    ("in", "input", "signal, 0.2 to 1.6 V"),
    ("out", "output", "follows `in` and drives 20 pF parallel with 10 kOhm to 1.65 V"),
    ("ibias", "input", "10 uA bias current, sunk by an NMOS diode to vss"),
    ("swap", "input", "test mode, static 0 or vdd, ignored while `en` is low. Left open it is pulled low "
                      "(normal mode)"),
    ("en", "input", "enable, through a Schmitt trigger. Low powers the buffer down and leaves `out` at high "
                    "impedance. Left open it is pulled low (off)"),
]


@dataclass
class Run:
    label: str
    command: str
    netlist: str
    note: str


@dataclass
class Source:
    """One set of rows: the values of a run with their summaries and statuses."""
    run: Run
    folder: Path
    summaries: list
    statuses: dict
    verdict: str = ""
    stale: tuple = ()


# number formatting

def number(value, digits=4):
    return f"{value:.{digits}g}"


def limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:g} to {row.maximum:g}"
    if row.minimum is not None:
        return f"at least {row.minimum:g}"
    return f"at most {row.maximum:g}"


def written(path):
    return datetime.fromtimestamp(Path(path).stat().st_mtime).strftime("%Y-%m-%d %H:%M")


# sign-off runs

def signoff_source(config, label):
    """The rows of the last `signoff run` of a configuration, checked across report, table and values."""
    corners, rows = records.read_configuration(ROOT, config)
    names = [corner["name"] for corner in corners]
    folder = ROOT / "build/signoff" / Path(config).stem
    values = records.read_values(folder / "spec/values.csv")
    summaries = [records.summarise(row, values, names) for row in rows]
    report, statuses = records.read_report(folder / "report.json", summaries)
    records.check_table(folder / "spec/table.md", summaries)
    netlist = records.netlist_label(ROOT, config, folder)
    stale = records.stale_inputs(report, ROOT)
    note = f"verdict {report['verdict']}, report written {written(folder / 'report.json')}"
    if stale:
        note += f", inputs changed since: {', '.join(stale)}"
    run = Run(label=label, command=f"signoff run {config}", netlist=netlist, note=note)
    source = Source(run=run, folder=folder, summaries=summaries, statuses=statuses, verdict=report["verdict"],
                    stale=tuple(stale))
    return source, report, corners


def simulate(bench, corners, schematic, label):
    """Run one bench of the datasheet's own configuration at the given corners, three cores at most."""
    command = ["signoff", "sim", OWN_CONFIG, bench, "--corner", ",".join(corners), "-j", str(CORES)]
    if schematic:
        command.append("--schematic")
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    folder = ROOT / f"build/signoff/datasheet.sim.{bench}"
    output = result.stdout + result.stderr
    if result.returncode != 0 or not folder.is_dir():
        raise InputError(f"`{' '.join(command)}` exited with {result.returncode}: {' '.join(output.split())[-500:]}")
    (folder / "signoff.log").write_text(output)
    netlist = records.netlist_label(ROOT, OWN_CONFIG, folder, schematic=schematic)
    run = Run(label=label, command=" ".join(command), netlist=netlist, note=f"run by `make datasheet`, {seconds:.0f} s")
    return run, folder, result.stdout


def simulated_source(bench, corners, rows, label):
    """A bench run on the schematic, its rows checked against what signoff printed."""
    names = [corner["name"] for corner in corners]
    run, folder, printed = simulate(bench, names, True, label)
    values = records.read_values(folder / "spec/values.csv")
    mine = [row for row in rows if row.bench == bench]
    summaries = [records.summarise(row, values, names) for row in mine]
    statuses = records.check_table(folder / "spec/table.md", summaries)
    lines = {match["name"]: match["text"] for match in map(ROW_LINE.match, printed.splitlines()) if match}
    for summary in summaries:
        if summary.row.name not in lines:
            raise InputError(f"`{run.command}` printed no result for row {summary.row.name}")
        records.check_worst_text(lines[summary.row.name], summary, f"`{run.command}`")
    statuses = {name: "missed" if "missed" in status else "met" for name, status in statuses.items()}
    return Source(run=run, folder=folder, summaries=summaries, statuses=statuses)


def check_sweep(folder, buffer, corner_names):
    """The sweep's 10 kHz point against the sign-off noise row, corner by corner, within 1 %."""
    summary = next(summary for summary in buffer.summaries if summary.row.name == NOISE_ROW)
    for corner in corner_names:
        log = folder / "spec/noise_sweep" / corner / "run.log"
        try:
            swept = figures(records.read_text(log, "noise sweep log"))["en_10k_nv"]
        except (FigureError, KeyError) as error:
            raise InputError(f"{log}: no en_10k_nv ({error})") from None
        signed = [value.value for value in summary.values if records.corner_of(value.where, corner_names) == corner]
        if len(signed) != 1 or abs(swept - signed[0]) > 0.01 * signed[0]:
            raise InputError(f"{log}: {swept:.4g} nV/rtHz at 10 kHz, the sign-off noise row {signed} at {corner}")


# model settling between levels

def model_levels(corners, out):
    names = [corner["name"] for corner in corners]
    fitted = [model_settle.fitted_corner(ROOT / "build/signoff/gigbuf/spec/model" / name, name,
                                         ROOT / "model/gb_amp.spice") for name in names]
    start = time.monotonic()
    times = model_settle.settle_all(fitted, ROOT, ROOT / OSDI, out, CORES)
    seconds = time.monotonic() - start
    run = Run(label="model levels", command="make datasheet", netlist="model",
              note=f"`datasheet/model_settle.py`, {len(times)} edges in {seconds:.0f} s, parameters fitted by the "
                   "sign-off run's model bench")
    return run, times


# rows

def stability_cases(folder):
    cases = sorted(path.stem for path in folder.glob("spec/stability/*/stability_m*_v*.raw"))
    modes = sorted({re.match(r"stability_m(\d+)", case)[1] for case in cases})
    levels = sorted({re.search(r"_v([0-9.]+)$", case)[1] for case in cases}, key=float)
    if not modes or not levels:
        raise InputError(f"{folder / 'spec/stability'} holds no stability_m*_v*.raw")
    names = {"0": "normal", "1": "swapped"}
    return " and ".join(names.get(mode, mode) for mode in modes) + " mode, in at " + ", ".join(levels) + " V"


def condition(summary, source, corner_names):
    row = summary.row
    parts = ["every corner" if list(row.corners) == corner_names else ", ".join(row.corners) + " only"]
    for name, values in row.at.items():
        parts.append(f"{name} " + ", ".join(str(value) for value in values))
    if row.bench == "stability":
        parts.append(stability_cases(source.folder))
    if row.samples:
        parts.append(f"{row.samples} samples, " + ("mean and 3-sigma" if row.statistic == "3sigma" else "each one"))
    parts.append(f"{summary.count} value{'s' if summary.count > 1 else ''}")
    return ", ".join(parts)


def table_line(summary, source, corner_names):
    row = summary.row
    status = source.statuses[row.name] + (" (stretch)" if row.stretch else "")
    netlist = f"{source.run.netlist} and model" if row.bench == "model" else source.run.netlist
    cells = [f"{row.about} (`{row.name}`)", condition(summary, source, corner_names), number(summary.least.value),
             number(summary.typical.value), number(summary.greatest.value), row.unit or "ratio",
             limit_text(row) + (" (own)" if row.own else ""), status, netlist, source.run.label]
    return "| " + " | ".join(cells) + " |"


def characteristics(buffer, schematic, drawn, corner_names):
    lines = ["| Parameter | Condition | Min | Typ (tt) | Max | Unit | Limit | Status | Netlist | Run |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    simulated = {summary.row.name: (summary, source) for source in schematic for summary in source.summaries}
    for summary in buffer.summaries:
        if summary.row.name in simulated:
            lines.append(table_line(*simulated[summary.row.name], corner_names))
        lines.append(table_line(summary, buffer, corner_names))
    for source in drawn:
        lines += [table_line(summary, source, corner_names) for summary in source.summaries]
    return lines


def missed_rows(sources):
    """One sentence for each row missed in any run, naming every netlist it was missed on."""
    missed = {}
    for source in sources:
        for summary in source.summaries:
            if source.statuses[summary.row.name] == "missed":
                missed.setdefault(summary.row.name, []).append((summary, source.run.netlist))
    sentences = []
    for name, cases in missed.items():
        row = cases[0][0].row
        figures_text = " and ".join(f"{number(summary.worst.value)} {row.unit} at {summary.worst.where} "
                                    f"({netlist})" for summary, netlist in cases)
        kind = "The stretch row" if row.stretch else "The row"
        owner = "the project's own" if row.own else "the specification's"
        sentences.append(f"{kind} `{name}` is missed with {figures_text}, against {owner} "
                         f"{limit_text(row)} {row.unit}." + (" A stretch row gates nothing." if row.stretch else ""))
    return sentences or ["Every row is met."]


def further_figures(buffer, corner_names):
    lines = ["| Figure | Condition | Min | Typ (tt) | Max | Unit | Netlist | Run |", "|---|---|---|---|---|---|---|---|"]
    for bench, log_name, figure, name, text, unit in FURTHER:
        values = {}
        for corner in corner_names:
            log = buffer.folder / "spec" / bench / corner / log_name
            try:
                values[corner] = figures(records.read_text(log, f"{bench} bench log"))[figure]
            except (FigureError, KeyError) as error:
                raise InputError(f"{log}: no {figure} ({error})") from None
        cells = [name, text + ", every corner", number(min(values.values())), number(values[records.TYPICAL]),
                 number(max(values.values())), unit, buffer.run.netlist, buffer.run.label]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def noise_contributors(folder, corner, count=4):
    log = folder / "spec/noise" / corner / "post.log"
    found = []
    for line in records.read_text(log, "noise contributors").splitlines():
        match = CONTRIBUTOR.match(line)
        if match:
            found.append((match[1], float(match[2])))
    if not found:
        raise InputError(f"{log} lists no contributor")
    return found[:count]


def supply_rejection(folder, corner_names):
    """PSRR in dB at the table's points by (corner, mode), checked against the raw curves, and the curves."""
    points, traces = {}, {}
    for corner in corner_names:
        run = folder / "spec/psrr" / corner
        log = run / "run.log"
        try:
            printed = figures(records.read_text(log, "supply rejection log"))
        except FigureError as error:
            raise InputError(f"{log}: {error}") from None
        for mode in MODES:
            raw = run / f"psrr_m{mode}.raw"
            waves = plots.read(raw, ["psrr"])
            if "frequency" not in waves:
                raise InputError(f"{raw}: not an AC sweep")
            frequency, rejection = waves["frequency"].real, waves["psrr"].real
            if np.any(np.diff(frequency) <= 0):
                raise InputError(f"{raw}: the frequency does not rise from point to point")
            values = {}
            for suffix, hertz, _ in PSRR_POINTS:
                name = f"psrr_{suffix}_m{mode}"
                if name not in printed:
                    raise InputError(f"{log} prints no {name}")
                if not frequency[0] * (1 - 1e-9) <= hertz <= frequency[-1] * (1 + 1e-9):
                    raise InputError(f"{raw} runs from {frequency[0]:g} to {frequency[-1]:g} Hz, not through "
                                     f"{hertz:g} Hz")
                curve = np.interp(np.log10(hertz), np.log10(frequency), rejection)
                if abs(curve - printed[name]) > PSRR_AGREEMENT_DB:
                    raise InputError(f"{raw} gives {curve:.3f} dB at {hertz:g} Hz, {log} prints "
                                     f"{name} = {printed[name]:.3f}")
                values[hertz] = printed[name]
            points[corner, mode] = values
            traces[corner, mode] = (frequency, rejection)
    return points, traces


def rejection_table(points, corner_names):
    lines = ["| Corner | Mode | " + " | ".join(label for _, _, label in PSRR_POINTS) + " |",
             "|---|---|" + "---|" * len(PSRR_POINTS)]
    for corner in corner_names:
        for mode, name in MODES.items():
            values = points[corner, mode]
            lines.append(f"| {corner} | {name} | " + " | ".join(f"{values[hertz]:.1f}" for _, hertz, _ in PSRR_POINTS)
                         + " |")
    return lines


def least_rejection(points, hertz):
    (corner, mode), values = min(points.items(), key=lambda item: item[1][hertz])
    return f"{values[hertz]:.1f} dB ({corner}, {MODES[mode]} mode)"


def summary_of(source, name):
    for summary in source.summaries:
        if summary.row.name == name:
            return summary
    raise InputError(f"{source.run.command} has no row {name}")


# curves

def curves(buffer, sweep, offset, rejection, corner_names, out):
    spec = buffer.folder / "spec"
    command = f"`{buffer.run.command}`"
    netlist = buffer.run.netlist
    slowest = records.corner_of(summary_of(buffer, "settling").worst.where, corner_names)
    margin = summary_of(buffer, "phase_margin")
    made = {}

    made["step"] = (plots.step_response(
        {corner: spec / "settle" / corner / "settle.raw" for corner in dict.fromkeys(["tt", slowest])},
        out / "datasheet_step.png", f"Settle bench, {netlist}, {buffer.run.command}"),
        "Step response", f"The settle bench's 0.3 to 1.5 V step and return at tt and at {slowest}, the slowest "
        f"corner, with the {netlist}, from {command}. A dotted line marks where `out` stays within 1 mV.")

    cases = {}
    for load in ("5p", "30p"):
        for mode, name in (("0", "normal"), ("1", "swapped")):
            cases[f"{name}, {load}F"] = spec / "stability" / f"tt_cload_{load}" / f"stability_m{mode}_v1.0.raw"
    made["loopgain"] = (plots.loop_gain(cases, out / "datasheet_loopgain.png",
                                        f"Follower loop gain at tt, 1.0 V in, {netlist}, {buffer.run.command}"),
                        "Loop gain", f"Loop gain of the follower at tt and 1.0 V in, in both modes with 5 pF and "
                        f"30 pF, with the {netlist}, from the stability bench of {command}. The least phase margin "
                        f"over every corner, mode and input level is {number(margin.worst.value)} deg "
                        f"({margin.worst.where}).")

    spectra = {corner: sweep.folder / "spec/noise_sweep" / corner / "noise_sweep.raw" for corner in corner_names}
    limit = (NOISE_POINT_HZ, summary_of(buffer, NOISE_ROW).row.maximum)
    made["noise"] = (plots.noise_spectrum(spectra, limit, out / "datasheet_noise.png",
                                          f"Input-referred noise, {sweep.run.netlist}, {sweep.run.label}"),
                     "Noise spectrum", f"Input-referred noise from 10 Hz to 10 MHz at every corner, with the "
                     f"{sweep.run.netlist}, from `{sweep.run.command}`. Its 10 kHz points agree with the "
                     f"sign-off noise row within 1 %.")

    sets = {
        offset.run.netlist: {corner: plots.offset_samples(offset.folder / "spec/offset", corner)
                             for corner in corner_names},
        netlist: {corner: plots.offset_samples(spec / "offset", corner) for corner in corner_names},
    }
    made["offset"] = (plots.offset_histogram(sets, out / "datasheet_offset.png",
                                             "Input offset of the fixed-seed mismatch samples"),
                      "Offset histogram", f"Input offset of every mismatch sample at 1.0 V in, on the schematic "
                      f"from `{offset.run.command}` and with the {netlist} from {command}. Both take the same seeds.")

    run = rejection["run"]
    made["psrr"] = (plots.supply_rejection(rejection["traces"], out / "datasheet_psrr.png",
                                           f"PSRR from vdd, 1.0 V in, {run.netlist}, signoff sim {OWN_CONFIG} psrr"),
                    "Supply rejection", f"PSRR from vdd to `out` at every corner, normal mode solid and swapped mode "
                    f"dashed, with the {run.netlist}, from `{run.command}`.")

    wake = summary_of(buffer, "wake")
    made["wake"] = (plots.wake_curve(spec / "wake" / "tt" / "wake.raw", out / "datasheet_wake.png",
                                     f"Wake bench at tt, {netlist}, {buffer.run.command}"),
                    "Wake", f"`out` and the `en` source through each wake of the wake bench at tt, with the "
                    f"{netlist}, from {command}: fast edges at 0.2 V and 1.6 V in and the 20 us ramp at 1.0 V "
                    f"in, each from 0.5 us before `out` leaves the load's level. The longest wake over every "
                    f"corner is {number(wake.worst.value, 3)} us ({wake.worst.where}).")

    model = spec / "model" / slowest
    made["model"] = (plots.model_against_transistors(model / "transistors/settle.raw", model / "model/settle.raw",
                                                     out / "datasheet_model.png",
                                                     f"Settle bench at {slowest}, model against {netlist}"),
                     "Model against transistors", f"The settle bench at {slowest} on the {netlist} and on the "
                     f"Verilog-A model with the parameters fitted there, both from the model bench of {command}. "
                     "The grey band is 1 mV.")
    return made


def image(made, key):
    path, title, caption = made[key]
    return [f"![{title}]({path.name})", "", caption, ""]


# document

def introduction(buffer, drawn, corners):
    supplies = [corner["vdd"] for corner in corners]
    temperatures = [corner["temp"] for corner in corners]
    supply = f"{min(supplies):.1f} to {max(supplies):.1f} V"
    temperature = f"{min(temperatures):g} to {max(temperatures):g} C"
    lines = [
        "Generated by `make datasheet` (`datasheet/datasheet.py`) from the runs listed under Runs. "
        "Do not edit by hand.",
        "",
        "# gigbuf",
        "",
        "gigbuf is a unity-gain class-AB buffer that brings an analog node of a processor die out to the analog "
        "test bus, where a production tester reads it through a pad. It follows inputs from 0.2 to 1.6 V into "
        f"20 pF parallel with 10 kOhm to 1.65 V, from one supply of {supply} and at {temperature}. It is built "
        "from IHP SG13G2 sg13_hv MOS devices alone and has no trim. A static test mode lets the tester read the "
        "buffer's offset free of the tester's own offset. The enable pin `en` powers the buffer down and leaves "
        "`out` at high impedance, so that other drivers can share the test bus.",
        "",
        "A PMOS-input folded cascode, with cascoded NMOS folding sinks and a cascoded PMOS load mirror, drives a "
        "common-source class-AB output stage. A Monticelli floating class-AB control sets the output stage's "
        "quiescent current, and Miller capacitors from the output to the cascode sources compensate the loop. "
        "The buffer is made of six blocks (gb_bias, gb_tmctl, gb_core, gb_fold, gb_abctl and gb_out), each "
        "drawn with the kit's PCells, and the macro `gigbuf` places the six and wires them in one channel.",
        "",
        f"The last sign-off run of the buffer gave the verdict {buffer.verdict}. The runs of the drawn blocks "
        "and of the macro gave " + ", ".join(f"{source.verdict} ({source.run.label})" for source in drawn) + ".",
        "",
        "## Operating conditions",
        "",
        "| Condition | Value |",
        "|---|---|",
        f"| Supply (vdd to vss) | {supply} |",
        f"| Temperature | {temperature} |",
        "| Input | 0.2 to 1.6 V |",
        "| Load on out | 20 pF parallel with 10 kOhm to 1.65 V |",
        "| Bias current into ibias | 10 uA |",
        "| Enable (en) | vdd to operate, 0 or open to power down |",
        "| Source resistance in the benches | 1 kOhm, also on `swap` and `en` |",
        "",
        "Every row is judged at these corners:",
        "",
        "| Corner | Devices | Supply | Temperature | Resistors, capacitors, HBT |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:.1f} V | {corner['temp']:g} C | "
                     f"{corner.get('res', 'typical')} |")
    lines += ["", "## Pins", "", "| Pin | Direction | Description |", "|---|---|---|"]
    lines += [f"| {pin} | {direction} | {text} |" for pin, direction, text in PINS]
    return lines + [""]


def characteristics_section(context):
    buffer, drawn, schematic = context["buffer"], context["drawn"], context["schematic"]
    corner_names = context["corner_names"]
    noise = schematic[SCHEMATIC_BENCHES.index("noise")]
    noisiest = records.corner_of(summary_of(noise, NOISE_ROW).worst.where, corner_names)
    lines = [
        "## Electrical characteristics",
        "",
        "Min and Max are the least and the greatest value over every corner, sweep point and sample of the row. "
        "Typ is the value at tt, and where tt gives several, the one nearest the limit. Each offset row takes the "
        "mean minus and the mean plus three sigma of the mismatch samples at each corner as its two values there. "
        "The specification states the offset, the test-mode readback and the noise on schematic transistors, so "
        "these rows are given on the schematic and with the six leaves extracted. Every other row is given as "
        "sign-off ran it, with the six leaves extracted. The rows of the drawn blocks follow, each with its own "
        "block extracted and the other five as schematics, and the macro's row with the whole macro extracted. "
        "A limit marked (own) is the project's own, set in the buffer's sign-off configuration for a figure that "
        "the specification does not state.",
        "",
    ]
    lines += characteristics(buffer, schematic, drawn, corner_names)
    lines += [""] + [" ".join(missed_rows([buffer, *schematic, *drawn]))]
    lines += ["", "The sign-off benches print these figures beside their rows. The specification sets no limit on "
              "them.", ""]
    lines += further_figures(buffer, corner_names)
    lines += [
        "",
        f"The largest noise contributors at {noisiest} and 10 kHz on the schematic, referred to the input, "
        f"from `{noise.run.command}`:",
        "",
        "| Device | nV/rtHz |",
        "|---|---|",
    ]
    lines += [f"| {device} | {value:g} |" for device, value in noise_contributors(noise.folder, noisiest)]

    model_run = context["model"][0]
    testmode, crossings = context["testmode"], context["crossings"]
    lines += ["", "### Runs", "", "| Run | Command | Netlist | Notes |", "|---|---|---|---|"]
    for run in (buffer.run, *(source.run for source in drawn), *(source.run for source in schematic),
                context["sweep"].run,
                context["rejection"]["run"], model_run):
        lines.append(f"| {run.label} | `{run.command}` | {run.netlist} | {run.note} |")
    lines.append(f"| tester readout | `{testmode['commands'][-1]}` | schematic | Test-mode readback record |")
    lines.append(f"| range crossings | `{crossings['commands'][1]}` | six leaves extracted, headroom on the schematic "
                 "| Range crossings record |")
    lines += [
        "",
        "`make check` runs every sign-off configuration. The buffer's gives each of the six leaves a layout, so "
        "each of its benches simulates the six extracted leaves joined by the schematic `gb_amp`, with its "
        "estimated wire loads between blocks. A drawn block's own configuration simulates that block extracted "
        "and the other five as schematics. The macro's simulates the macro extracted whole. signoff's own status "
        "text reads 'on the schematic' for the runs where any block is a schematic, and its values list the "
        "netlist as 'schematic' there.",
        "",
    ]
    return lines


def rejection_section(context):
    rejection, corner_names = context["rejection"], context["corner_names"]
    run, points = rejection["run"], rejection["points"]
    lowest, highest = PSRR_POINTS[0][1], PSRR_POINTS[-1][1]
    lines = [
        "## Supply rejection",
        "",
        "The supply rejection (PSRR) is the ratio of a small signal on vdd to what it leaves on `out`, with `in` "
        "held at 1.0 V through 1 kOhm and the tester load on `out`. It comes from an AC sweep from 1 kHz to "
        f"200 MHz in both modes at every corner, with the {run.netlist} "
        f"(`{run.command}`). The specification sets no limit on it. In dB:",
        "",
    ]
    lines += rejection_table(points, corner_names)
    apart = max(abs(points[corner, 1][hertz] - points[corner, 0][hertz])
                for corner in corner_names for _, hertz, _ in PSRR_POINTS)
    lines += [
        "",
        f"The least PSRR is {least_rejection(points, lowest)} at {PSRR_POINTS[0][2]} and "
        f"{least_rejection(points, highest)} at {PSRR_POINTS[-1][2]}. The two modes differ by at most "
        f"{apart:.2f} dB at the points of the table.",
        "",
    ]
    return lines + image(context["made"], "psrr")


def power_down_section(context):
    buffer, corner_names = context["buffer"], context["corner_names"]
    summaries = [summary_of(buffer, name) for name in POWER_DOWN_ROWS]
    wake, excursion = summary_of(buffer, "wake"), summary_of(buffer, "wake_excursion")
    lines = [
        "## Power-down",
        "",
        "With `en` low the buffer is powered down. Every bias line is pulled to the rail that turns its devices "
        "off, the bench current into `ibias` is shunted to vss inside the buffer, and both output devices are "
        "held off, so `out` is at high impedance and another driver can use the test bus. The bench current "
        "may stay on while the buffer is off. It then flows to vss, and it is not counted in the supply current "
        "below. An open `en` pin is pulled low, so a buffer that nobody enables stays off. While `en` is low the "
        "test-mode switches rest in the normal mode whatever `swap` does. The `swap` pull-down is turned off "
        "then, so `swap` held high draws nothing (it is counted below), and an open `swap` pin may float.",
        "",
        "`en` enters through a Schmitt trigger, so an edge of any speed switches the buffer once. When it rises, "
        "the bias lines come up first while `out` stays at high impedance and both pair gates take `in`. Once "
        "the folding sinks carry 6/7 of their working current, a ready signal releases the output and closes the "
        "loop, and `out` moves from where the load holds it to the input. If `en` rises before the bench "
        "current, `out` stays at high impedance until the current arrives. A bench current that stops while the "
        "buffer is on is not detected and `out` is then pulled toward vss, so keep the bench current on until "
        "`en` is low. The wake time runs from the start of a fast `en` edge (2 ns, through 1 kOhm) "
        "until `out` stays within 1 mV of its final value, at 0.2 and 1.6 V in, after 10 us off and after a "
        f"50 ns off pulse, with the tester load. It is longest at {wake.worst.where}, "
        f"{number(wake.worst.value, 3)} us. On the way `out` goes at most {number(excursion.worst.value, 3)} mV "
        "beyond the span between the load's 1.65 V and its final level "
        f"({excursion.worst.where}), over those wakes, a 20 us `en` ramp at 1.0 V in and the power-downs "
        "between them.",
        "",
        "Each value below is the worst at its corner, from "
        f"`{buffer.run.command}` with the {buffer.run.netlist}. These limits are the project's own, since the "
        "specification does not state the power-down.",
        "",
        "| Parameter | " + " | ".join(corner_names) + " | Unit | Limit | Status |",
        "|---|" + "---|" * (len(corner_names) + 3),
    ]
    for summary in summaries:
        row = summary.row
        worst = []
        for corner in corner_names:
            here = [value for value in summary.values if records.corner_of(value.where, corner_names) == corner]
            worst.append(number(records.nearest_limit(here, row).value, 3) if here else "-")
        lines.append(f"| {row.about} (`{row.name}`) | " + " | ".join(worst) +
                     f" | {row.unit} | {limit_text(row)} | {buffer.statuses[row.name]} |")
    return lines + [""]


def model_section(context):
    run, times = context["model"]
    corner_names = context["corner_names"]
    fit = summary_of(context["buffer"], "model_settling")
    levels = model_settle.LEVELS
    lines = [
        "## Settling between levels",
        "",
        "These settling times come from the Verilog-A model (`model/gigbuf.va`), not from transistors, because "
        "records of every pair of levels at every corner are too long for CI. At each corner the model takes the "
        "parameters that the model bench of the last sign-off run fitted to the six extracted leaves there. That bench "
        f"finds the model's settling within {number(fit.worst.value)} % of the transistors' ({fit.worst.where}, "
        f"against the specification's {limit_text(fit.row)} %). The input steps from one level to the other and "
        "back through 1 kOhm with 2 ns edges into the tester load, and each time runs from the start of the source "
        f"edge until `out` stays within 1 mV of its final value. The runs are made by `{run.command}`.",
        "",
        "| From | To | " + " | ".join(f"{name} (us)" for name in corner_names) + " | Worst (us) |",
        "|---|---|" + "---|" * (len(corner_names) + 1),
    ]
    for start in levels:
        for end in levels:
            if start != end:
                values = [times[name, start, end] * 1e6 for name in corner_names]
                lines.append(f"| {start:.1f} V | {end:.1f} V | " + " | ".join(number(value, 3) for value in values)
                             + f" | {number(max(values), 3)} |")
    (corner, start, end), slowest = max(times.items(), key=lambda item: item[1])
    lines += ["", f"The slowest edge is {start:.1f} to {end:.1f} V at {corner}, {number(slowest * 1e6, 3)} us.", ""]
    return lines


def testmode_section(testmode):
    results = testmode["results"]
    worst = max(results, key=lambda result: abs(result.worst))
    outside = sum(result.outside for result in results)
    total = len(results) * testmode["samples"]
    lines = [
        "## Test mode",
        "",
        "With `swap` low, the signal input drives the pair device whose drain feeds the output branch. With `swap` "
        "at vdd, transmission gates exchange the two pair gates, NMOS switches move the two folding nodes to the "
        "other cascode, and PMOS switches move the two mirror devices to the other cascode. Each pair device, sink "
        "and mirror device then takes its twin's place and its share of the offset changes sign, while the loop "
        "keeps its polarity and its compensation. While `en` is low the switches stay in the normal mode, "
        "whatever `swap` does.",
        "",
        "The tester reads `out` in both modes at the same input and takes half the difference as the offset, which "
        "cancels the tester's own offset. What the test mode does not exchange (cascodes, conducting switches, "
        "class-AB control, output stage and bias) stays in the reading as readback error.",
        "",
        f"The Test-mode readback record reads {testmode['samples']} mismatch samples a corner that way through a "
        "tester with an offset and a gain error of its own, at three input levels, on schematic transistors "
        f"(`{testmode['commands'][0]}`). Its results, in mV:",
        "",
        "| Corner | Input | Worst readback error | Readback error, 3-sigma | Offset, 3-sigma |",
        "|---|---|---|---|---|",
    ]
    for result in results:
        lines.append(f"| {result.corner} | {result.level} | {result.worst:+.4f} | {result.error_span[0]:+.3f} to "
                     f"{result.error_span[1]:+.3f} | {result.offset_span[0]:+.3f} to {result.offset_span[1]:+.3f} |")
    lines += [
        "",
        f"{outside} of {total} readings fall outside the specification's limit on the readback error. The worst "
        f"is {worst.worst:+.4f} mV, at {worst.corner} and {worst.level} in (sample {worst.sample}).",
        "",
        f"![Readback error]({testmode['histogram'].name})",
        "",
        f"Readback error of every sample on the schematic, from the Test-mode readback record "
        f"(`{testmode['commands'][0]}`).",
        "",
    ]
    return lines


def crossings_section(crossings, locked):
    beyond = [corner for corner in crossings["corners"] if corner not in locked]
    again = [corner for corner in crossings["corners"] if corner in locked]
    where = f"at the corners that the locked ones leave out ({', '.join(beyond)})"
    if again:
        where += f", and some of them again at {', '.join(again)}"
    lines = [
        "## Range crossings",
        "",
        f"The Range crossings record (`{crossings['commands'][1]}`) runs each block's shortest bench "
        f"({', '.join(crossings['benches'])}) with the six leaves extracted {where}. Of its {crossings['rows']} row figures "
        + (f"{len(crossings['missed'])} are missed" if crossings["missed"] else "none is missed")
        + (f", and {crossings['failed']} runs failed." if crossings["failed"] else ", and no run failed."),
    ]
    if crossings["missed"]:
        lines[-1] += " Missed: " + ", ".join(f"{row['Row']} at {row['Corner']} ({row['Worst']} {row['Unit']})"
                                             for row in crossings["missed"]) + "."
    short = {}
    for device, corner, value in crossings["headroom_short"]:
        short.setdefault(device, []).append(int(value))
    headroom = (f"Its headroom deck, on the schematic, gives Vds - Vdsat of every stacked device at "
                f"{len(crossings['headroom_corners'])} corners.")
    if short:
        corners = len(crossings["headroom_corners"])
        headroom += " Under their budget are " + ", ".join(
            f"{device} with {min(values)} to {max(values)} mV at {len(values)} of the {corners} corners"
            for device, values in short.items()) + "."
    else:
        headroom += " Every device is within its budget."
    lines += ["", headroom, "", "Every figure is in the [Range crossings](crossings.md) record.", ""]
    return lines


def drawn_section(drawn, reports):
    lines = [
        "## Layout",
        "",
        "Each block is drawn by its own script with the kit's PCells, and each passes DRC and LVS in its own "
        "sign-off run. The macro `gigbuf` places the six leaves in two rows around one wiring channel, with its "
        "pins on the left edge, and its LVS compares the whole hierarchy.",
        "",
        "| Cell | Area (um2) | Wiring (fF) | DRC | LVS | Row | Worst | Limit | Run |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for source, (cell, report) in zip(drawn, reports):
        checks = report["checks"]
        status = {}
        for check in ("drc", "lvs"):
            if check not in checks:
                raise InputError(f"{source.run.command} has no {check} check in its report")
            status[check] = checks[check]["status"]
        area = report["figures"].get(f"{cell}.area_um2")
        wiring = report["figures"].get(f"{cell}.wiring_fF")
        if area is None or wiring is None:
            raise InputError(f"{source.run.command} reports no {cell}.area_um2 or {cell}.wiring_fF")
        for summary in source.summaries:
            lines.append(f"| {cell} | {area:.0f} | {wiring:.0f} | {status['drc']} | {status['lvs']} | "
                         f"`{summary.row.name}` | {number(summary.worst.value)} {summary.row.unit} at "
                         f"{summary.worst.where} | {limit_text(summary.row)} | `{source.run.command}` |")
    lines += [
        "",
        f"![gigbuf macro layout]({Path(LAYOUT_PICTURE).name})",
        "",
        "The macro as written by `make layout`: gb_core, gb_abctl and gb_out above the channel, gb_fold, gb_bias "
        "and gb_tmctl below it.",
        "",
    ]
    return lines


def not_covered(buffer, crossings):
    text = (
        "The test-mode readout was run on the schematic only, where the specification states it. The settling "
        "between levels comes from the model, at the five levels listed, and is only as close to the transistors "
        "as the model row shows. The sign-off noise bench gives one point at 10 kHz, so the spectrum comes from "
        "the datasheet's own sweep. Corners beyond the four locked ones were run only for the Range crossings "
        "record. The supply rejection has no row and was run at 1.0 V in only, with the six leaves extracted. The "
        "power-down rows hold the project's own limits, as the specification does not state the power-down.")
    benches = list(dict.fromkeys(summary_of(buffer, name).row.bench for name in POWER_DOWN_ROWS))
    absent = [f"`{bench}`" for bench in benches if bench not in crossings["benches"]]
    if absent:
        names = " and ".join([", ".join(absent[:-1]), absent[-1]] if len(absent) > 1 else absent)
        text += (f" The Range crossings record does not run the {names} bench"
                 f"{'es' if len(absent) > 1 else ''}, so {'those rows are' if len(absent) > 1 else 'its row is'} "
                 "given at the locked corners only.")
    lines = ["## Not covered", "", text, ""]
    if buffer.stale:
        lines += [f"These inputs of the buffer's sign-off run have changed since it ran, so its rows may be out of "
                  f"date: {', '.join(buffer.stale)}.", ""]
    return lines


def document(context):
    lines = introduction(context["buffer"], context["drawn"], context["corners"])
    lines += characteristics_section(context)
    lines += rejection_section(context)
    lines += model_section(context)
    lines += ["## Curves", ""]
    for key in ("step", "loopgain", "noise", "offset", "model"):
        lines += image(context["made"], key)
    lines += power_down_section(context)
    lines += image(context["made"], "wake")
    lines += testmode_section(context["testmode"])
    lines += drawn_section(context["drawn"], context["drawn_reports"])
    lines += crossings_section(context["crossings"], context["corner_names"])
    lines += not_covered(context["buffer"], context["crossings"])
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for datasheet.md and its curves")
    arguments = parser.parse_args()
    start = time.monotonic()
    try:
        # every input is read before the first simulation, so that a missing one stops the run at once
        buffer, _, corners = signoff_source(BUFFER_CONFIG, "sign-off")
        drawn, drawn_reports = [], []
        for config in BLOCK_CONFIGS + [MACRO_CONFIG]:
            source, report, _ = signoff_source(config, f"{Path(config).stem} sign-off")
            drawn.append(source)
            cells = records.drawn_cells(ROOT, config)
            if len(cells) != 1:
                raise InputError(f"{config} should draw one cell, and it draws {len(cells)}")
            drawn_reports.append((cells[0], report))
        corner_names = [corner["name"] for corner in corners]
        testmode = records.read_testmode(ROOT / TESTMODE, corner_names)
        crossings = records.read_crossings(ROOT / CROSSINGS)
        if not (ROOT / LAYOUT_PICTURE).is_file():
            raise InputError(f"layout picture {LAYOUT_PICTURE} is missing (make layout)")
        if not (ROOT / OSDI).is_file():
            raise InputError(f"compiled model {OSDI} is missing (make model)")

        rows = [summary.row for summary in buffer.summaries]
        schematic = [simulated_source(bench, corners, rows, f"schematic {bench}") for bench in SCHEMATIC_BENCHES]
        sweep_run, sweep_folder, _ = simulate("noise_sweep", corner_names, False, "noise sweep")
        check_sweep(sweep_folder, buffer, corner_names)
        sweep = Source(run=sweep_run, folder=sweep_folder, summaries=[], statuses={})
        rejection_run, rejection_folder, _ = simulate("psrr", corner_names, False, "supply rejection")
        points, traces = supply_rejection(rejection_folder, corner_names)
        rejection = {"run": rejection_run, "points": points, "traces": traces}
        model = model_levels(corners, ROOT / "build/datasheet/model")

        arguments.out.mkdir(parents=True, exist_ok=True)
        made = curves(buffer, sweep, schematic[0], rejection, corner_names, arguments.out)
        text = document({"buffer": buffer, "drawn": drawn, "schematic": schematic, "sweep": sweep,
                         "rejection": rejection, "corners": corners, "corner_names": corner_names,
                         "testmode": testmode, "crossings": crossings, "model": model, "made": made,
                         "drawn_reports": drawn_reports})
    except InputError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    target = arguments.out / "datasheet.md"
    target.write_text(text + "\n")
    sizes = ", ".join(f"{path.name} {path.stat().st_size // 1024} kB" for path, _, _ in made.values())
    print(f"wrote {target} and {sizes} in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
