"""Test-mode readback through a tester on many mismatch samples at every locked corner, into doc/testmode.md."""

import argparse
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import readout  # noqa: E402

CONFIG = "testmode/testmode.toml"
BENCH = "testmode"
LIMITS = ROOT / "signoff/gigbuf.limits.toml"
ROW = "testmode_readback"
CELLS = ["gb_bias", "gb_tmctl", "gb_core", "gb_fold", "gb_abctl", "gb_out"]


class RunError(RuntimeError):
    pass


def locked_corners():
    with LIMITS.open("rb") as handle:
        limits = tomllib.load(handle)
    corners = [corner["name"] for corner in limits["corner"]]
    row = next(spec for spec in limits["spec"] if spec["name"] == ROW)
    return corners, row["min"], row["max"]


def simulate(corner, samples, cores, out):
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--schematic",
               "--samples", str(samples), "-j", str(cores), "--out", out]
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "signoff.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = " ".join((result.stdout + result.stderr).split())[-600:]
        raise RunError(f"`{' '.join(command)}` exited with {result.returncode}: {tail}")
    return " ".join(command), seconds


def check_schematic(out):
    netlists = ROOT / out / "netlists"
    found = sorted(path.name for path in netlists.glob("*.spice"))
    wanted = sorted(f"{cell}.schematic.spice" for cell in CELLS)
    if found != wanted:
        raise RunError(f"{netlists}: expected only the schematic netlists {wanted}, found {found}")


def collect(corner, samples, out):
    """Every figure of every sample, as an array shaped (samples, figures)."""
    runs = ROOT / out / "spec" / BENCH
    folders = sorted(path.name for path in runs.iterdir()) if runs.is_dir() else []
    wanted = [f"{corner}_sample_{sample}" for sample in range(1, samples + 1)]
    if sorted(wanted) != folders:
        extra = sorted(set(folders) - set(wanted))[:5]
        missing = sorted(set(wanted) - set(folders))[:5]
        raise RunError(f"{runs}: run folders do not match {samples} samples (missing {missing}, extra {extra})")

    names = readout.figure_names()
    values = np.empty((samples, len(names)))
    fallbacks = 0
    for row, folder in enumerate(wanted):
        log = runs / folder / "post.log"
        if not (runs / folder / "run.log").is_file() or not log.is_file():
            raise RunError(f"{runs / folder}: no run.log or post.log")
        fallbacks += (runs / folder / "run.log").read_text().lower().count("transient op started")
        try:
            figures = readout.parse_figures(log.read_text())
        except readout.ReadoutError as error:
            raise RunError(f"{log}: {error}") from None
        values[row] = [figures[name] for name in names]
    return values, fallbacks


def summarize(values, low, high):
    names = readout.figure_names()
    rows = {}
    for tag in readout.LEVELS:
        errors = values[:, names.index(f"readback_error_mv_{tag}")]
        offsets = values[:, names.index(f"vos_mv_{tag}")]
        index, worst = readout.worst(errors)
        rows[tag] = {
            "errors": errors,
            "worst": worst,
            "sample": index + 1,
            "error_3sigma": readout.three_sigma(errors),
            "offset_3sigma": readout.three_sigma(offsets),
            "outside": int(np.count_nonzero((errors < low) | (errors > high))),
        }
    return rows


def histogram(results, corners, samples, low, high, path):
    levels = list(readout.LEVELS)
    everything = np.concatenate([results[corner][tag]["errors"] for corner in corners for tag in levels])
    reach = max(np.max(np.abs(everything)), 1e-3) * 1.1
    bins = np.linspace(-reach, reach, 41)
    figure, axes = plt.subplots(len(corners), 1, figsize=(6, 1.6 * len(corners) + 0.6), sharex=True, dpi=72)
    for axis, corner in zip(np.atleast_1d(axes), corners):
        for tag in levels:
            axis.hist(results[corner][tag]["errors"], bins=bins, histtype="step",
                      label=f"{readout.LEVELS[tag]} V in")
        axis.set_ylabel(corner)
        axis.axvline(0, color="0.7", linewidth=0.6)
    np.atleast_1d(axes)[0].legend(fontsize=7, loc="upper right")
    np.atleast_1d(axes)[-1].set_xlabel(f"readback error (mV), limit {low:g} to {high:g} mV")
    figure.suptitle(f"Test-mode readback error on the schematic, {samples} samples a corner", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=72)
    plt.close(figure)


def span(pair):
    return f"{pair[0]:+.3f} to {pair[1]:+.3f}"


def report(runs, results, fallbacks, corners, samples, low, high, image, invocation):
    tester = readout.Tester()
    every = corners == locked_corners()[0]
    total = len(corners) * len(readout.LEVELS) * samples
    outside = sum(results[corner][tag]["outside"] for corner in corners for tag in readout.LEVELS)
    worst_corner, worst_tag = max(((corner, tag) for corner in corners for tag in readout.LEVELS),
                                  key=lambda key: abs(results[key[0]][key[1]]["worst"]))
    worst = results[worst_corner][worst_tag]

    lines = [
        f"Generated by `{invocation}` (`make testmode`) on schematic transistors. Do not edit by hand.",
        "",
        "# Test-mode readback",
        "",
        "A production tester reads the buffer's offset as half the difference of the output in normal mode "
        "(`swap` low) and in swapped mode (`swap` at vdd), at the same input. The tester's own offset cancels in the "
        "difference and its gain error scales the result. What the test mode does not flip stays in the estimate as "
        "readback error. Here every mismatch sample is read that way at every locked corner and three input levels, "
        "and each estimate is compared with the sample's own offset, v(out) - v(in) in normal mode, taken directly "
        "from the simulation.",
        "",
        "The bench (`bench/testmode.spice`) drives `in` from 0.2, 1.0 and 1.6 V through 1 kOhm and `swap` through "
        "1 kOhm, with the tester load of 20 pF parallel with 10 kOhm to 1.65 V on `out`, and solves an operating "
        "point in each mode at each level. Its post (`measure.readout`) reads the outputs through a tester with these "
        "fixed errors:",
        "",
        "| Tester error | Value |",
        "|---|---|",
        f"| Offset | {tester.offset * 1e3:+.1f} mV |",
        f"| Gain error | {tester.gain_error * 1e2:+.1f} % |",
        "",
        "## Runs",
        "",
        f"{'Every locked corner' if every else 'Each corner below'} was run with {samples} fixed-seed mismatch "
        "samples, all six blocks as schematics. "
        "Samples 1 to 30 have the seeds of the 30 samples that sign-off runs for the offset rows.",
        "",
        "| Corner | Command | Wall time | Transient fallbacks |",
        "|---|---|---|---|",
    ]
    for corner in corners:
        command, seconds = runs[corner]
        lines.append(f"| {corner} | `{command}` | {seconds:.0f} s | {fallbacks[corner]} |")
    lines += [
        "",
        "Each operating point that ngspice could reach by neither gmin nor source stepping, and so took from a "
        "transient, is counted in the last column. Such a point is kept, because it was found right in the follower "
        "benches (Design notes, Operating point not found at the cold corners), but a count above zero is worth a look.",
        "",
        "## Results",
        "",
        f"Readback error is the tester's estimate minus the sample's own offset, in mV. The worst is the sample "
        f"farthest from zero, and the 3-sigma columns give the mean minus and plus three standard deviations over "
        f"the {samples} samples. The last column counts samples outside {low:g} to {high:g} mV.",
        "",
        "| Corner | Input | Worst readback error | Sample | Readback error, 3-sigma | Offset, 3-sigma | Outside |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        for tag, level in readout.LEVELS.items():
            row = results[corner][tag]
            lines.append(f"| {corner} | {level} V | {row['worst']:+.4f} mV | {row['sample']} | "
                         f"{span(row['error_3sigma'])} mV | {span(row['offset_3sigma'])} mV | {row['outside']} |")
    lines.append("")
    if outside:
        lines.append(f"The specification's limit of {low:g} to {high:g} mV on the test-mode readback is missed: "
                     f"{outside} of {total} readings are outside it.")
    else:
        lines.append(f"Every sample met the specification's limit of {low:g} to {high:g} mV on the test-mode "
                     f"readback at {'every locked corner' if every else 'every corner run'} and input level ({total} readings).")
    lines.append(f"The worst readback error is {worst['worst']:+.4f} mV, at {worst_corner}, "
                 f"{readout.LEVELS[worst_tag]} V in, sample {worst['sample']}.")
    lines += [
        "",
        f"![Readback error histograms]({image.name})",
        "",
        "## Not covered",
        "",
        "The extracted core was not simulated here, only the schematic, because the specification states its "
        "offset rows on schematic transistors. Inputs between the three levels, supplies and temperatures between "
        "the corners and other tester errors were not run. The readback error does not depend on the tester's "
        "offset, and a gain error g adds g times the readback to it (2 uV for 0.1 % on a 2 mV offset), so a worse "
        "tester changes only that small part.",
        "",
    ]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--cores", type=int, default=6)
    parser.add_argument("--corner", action="append", help="one corner, repeatable (default: every locked one)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/testmode.md")
    parser.add_argument("--image", type=Path, default=ROOT / "doc/testmode_hist.png")
    arguments = parser.parse_args()
    if arguments.samples < 2:
        parser.error("a 3-sigma needs two samples or more")

    locked, low, high = locked_corners()
    corners = arguments.corner or locked
    unknown = [corner for corner in corners if corner not in locked]
    if unknown:
        parser.error(f"not a locked corner: {', '.join(unknown)}")
    invocation = ".venv/bin/python testmode/readout.py" + (f" --samples {arguments.samples}" if arguments.samples != 200 else "")
    invocation += "".join(f" --corner {corner}" for corner in arguments.corner or [])

    runs = {}
    results = {}
    fallbacks = {}
    try:
        for corner in corners:
            out = f"build/testmode/{corner}"
            runs[corner] = simulate(corner, arguments.samples, arguments.cores, out)
            check_schematic(out)
            values, fallbacks[corner] = collect(corner, arguments.samples, out)
            results[corner] = summarize(values, low, high)
            print(f"{corner}: {runs[corner][1]:.0f} s, worst readback error "
                  + ", ".join(f"{level} V {results[corner][tag]['worst']:+.4f} mV"
                              for tag, level in readout.LEVELS.items()), flush=True)
    except (RunError, readout.ReadoutError) as error:
        print(f"testmode: error: {error}", file=sys.stderr)
        return 1

    histogram(results, corners, arguments.samples, low, high, arguments.image)
    arguments.out.write_text(report(runs, results, fallbacks, corners, arguments.samples, low, high, arguments.image, invocation))
    outside = sum(results[corner][tag]["outside"] for corner in corners for tag in readout.LEVELS)
    print(f"wrote {arguments.out} and {arguments.image}: {outside} readings outside {low:g} to {high:g} mV")
    return 1 if outside else 0


if __name__ == "__main__":
    sys.exit(main())
