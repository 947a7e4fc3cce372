"""The datasheet's curves, drawn small from the raw files of the runs."""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from datasheet.records import InputError  # noqa: E402
from measure import rawfile, settling, wake  # noqa: E402
from measure.figures import FigureError, figures  # noqa: E402

DPI = 72
# windows after each source edge, in seconds
EDGE_WINDOW = 0.7e-6
SETTLE_BAND = 1e-3
# wake curves, from just before out leaves the load's level
WAKE_LEAD = 0.5e-6
WAKE_WINDOW = 2.5e-6


def read(path, traces):
    try:
        return rawfile.read(path, traces)
    except rawfile.RawFileError as error:
        raise InputError(str(error)) from None


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def step_record(path):
    waves = read(path, ["v(src)", "v(out)"])
    if "time" not in waves:
        raise InputError(f"{path}: not a transient, it has no time axis")
    try:
        edges = settling.measure(waves["time"], waves["v(src)"], waves["v(out)"])
    except settling.SettlingError as error:
        raise InputError(f"{path}: {error}") from None
    return waves, edges


def step_response(records, path, title):
    """records: {label: settle.raw}. Both edges from their source edge, and the error to the final value."""
    figure, axes = plt.subplots(2, 2, figsize=(7.5, 3.8), sharex=True, sharey="row", height_ratios=[2, 1])
    for label, raw in records.items():
        waves, edges = step_record(raw)
        for column, edge in enumerate((edges.rise, edges.fall)):
            time = waves["time"] - edge.start
            shown = (time >= -0.05e-6) & (time <= EDGE_WINDOW)
            final = np.interp(EDGE_WINDOW, time, waves["v(out)"])
            line, = axes[0, column].plot(time[shown] * 1e6, waves["v(out)"][shown], label=f"out, {label}")
            axes[1, column].plot(time[shown] * 1e6, (waves["v(out)"][shown] - final) * 1e3, color=line.get_color())
            for axis in axes[:, column]:
                axis.axvline(edge.settle * 1e6, color=line.get_color(), linestyle=":", linewidth=0.8)
    for column, (edge, name) in enumerate(((edges.rise, "rising"), (edges.fall, "falling"))):
        time = waves["time"] - edge.start
        shown = (time >= -0.05e-6) & (time <= EDGE_WINDOW)
        axes[0, column].plot(time[shown] * 1e6, waves["v(src)"][shown], color="0.6", linestyle="--",
                             linewidth=0.8, label="source")
        axes[1, column].axhspan(-SETTLE_BAND * 1e3, SETTLE_BAND * 1e3, color="0.85")
        axes[1, column].set_xlabel(f"time after the source's {name} edge (us)")
        for axis in axes[:, column]:
            axis.grid(alpha=0.3)
    axes[1, 0].set_ylim(-5, 5)
    axes[0, 0].set_ylabel("V")
    axes[1, 0].set_ylabel("out - final (mV)")
    axes[0, 1].legend(fontsize=7, loc="upper right")
    figure.suptitle(title, fontsize=9)
    return save(figure, path)


def wake_curve(raw, path, title):
    """out and the en source through the first fast wake at each input level and the slow one."""
    waves = read(raw, ["v(ensrc)", "v(out)", "v(load)"])
    if "time" not in waves:
        raise InputError(f"{raw}: not a transient, it has no time axis")
    time, enable, output, load = waves["time"], waves["v(ensrc)"], waves["v(out)"], waves["v(load)"]
    try:
        edges = wake.find_edges(enable)
    except settling.SettlingError as error:
        raise InputError(f"{raw}: {error}") from None
    shown = {}
    for number, edge in enumerate(edges):
        if not edge.rising:
            continue
        end = edges[number + 1].start if number + 1 < len(edges) else time.size - 1
        final = output[end]
        label = f"{final:.1f} V in" + (", slow en" if time[edge.arrival] - time[edge.start] > wake.FAST_EDGE else "")
        if label in shown:
            continue
        moved = np.flatnonzero(np.abs(output[edge.start:end] - load[edge.start]) > 1e-3)
        if moved.size == 0:
            raise InputError(f"{raw}: out never leaves the load's level after the en edge at "
                             f"{time[edge.start] * 1e6:.4g} us")
        shown[label] = time[edge.start + moved[0]] - WAKE_LEAD
    if not shown:
        raise InputError(f"{raw}: en never rises")

    figure, axes = plt.subplots(1, len(shown), figsize=(7.5, 2.8), sharey=True, squeeze=False)
    for axis, (label, start) in zip(axes[0], shown.items()):
        window = (time >= start) & (time <= start + WAKE_WINDOW)
        axis.plot((time[window] - start) * 1e6, output[window], label="out")
        axis.plot((time[window] - start) * 1e6, enable[window] / 2, color="0.6", linestyle="--", linewidth=0.8,
                  label="en source / 2")
        axis.set_title(label, fontsize=8)
        axis.set_xlabel("us")
        axis.grid(alpha=0.3)
    axes[0, 0].set_ylabel("V")
    axes[0, -1].legend(fontsize=7, loc="upper right")
    figure.suptitle(title, fontsize=9)
    return save(figure, path)


def loop_gain(cases, path, title):
    """cases: {label: stability_*.raw}. Magnitude and phase of the loop gain."""
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.5, 4.2), sharex=True)
    for label, raw in cases.items():
        style = "--" if "swapped" in label else "-"
        waves = read(raw, "loop")
        if "frequency" not in waves:
            raise InputError(f"{raw}: not an AC sweep")
        frequency = waves["frequency"].real
        loop = waves["loop"]
        line, = magnitude.semilogx(frequency, 20 * np.log10(np.abs(loop)), linestyle=style, label=label)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(loop))), linestyle=style, color=line.get_color())
    magnitude.axhline(0, color="0.5", linewidth=0.7)
    phase.axhline(-180, color="0.5", linewidth=0.7)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_ylim(-60, 120)
    phase.set_ylim(-300, 20)
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3, which="both")
    magnitude.legend(fontsize=7)
    figure.suptitle(title, fontsize=9)
    return save(figure, path)


def noise_spectrum(spectra, limit, path, title):
    """spectra: {label: noise_sweep.raw}; limit: (frequency, nV/rtHz) marked on the plot."""
    figure, axis = plt.subplots(figsize=(6.5, 3.0))
    for label, raw in spectra.items():
        waves = read(raw, ["inoise_spectrum"])
        if "frequency" not in waves:
            raise InputError(f"{raw}: not a noise sweep")
        axis.loglog(waves["frequency"].real, waves["inoise_spectrum"].real * 1e9, label=label)
    axis.plot(*limit, marker="v", color="k", linestyle="none", label=f"stretch limit, {limit[1]:g} nV/rtHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    figure.suptitle(title, fontsize=9)
    return save(figure, path)


def offset_samples(folder, corner):
    """vos_mv of every sample that the offset bench's post printed at one corner, by sample number."""
    runs = sorted(Path(folder).glob(f"{corner}_sample_*"), key=lambda run: int(run.name.rsplit("_", 1)[1]))
    if not runs:
        raise InputError(f"{folder} holds no offset sample at {corner}")
    samples = []
    for run in runs:
        log = run / "post.log"
        try:
            printed = figures(log.read_text())
        except (OSError, FigureError) as error:
            raise InputError(f"{log}: {error}") from None
        if "vos_mv" not in printed:
            raise InputError(f"{log} prints no vos_mv")
        samples.append(printed["vos_mv"])
    return np.array(samples)


def offset_histogram(sets, path, title):
    """sets: {panel label: {corner: offsets in mV}}, one panel for each netlist."""
    figure, axes = plt.subplots(1, len(sets), figsize=(7.5, 2.8), sharey=True)
    everything = np.concatenate([values for corners in sets.values() for values in corners.values()])
    reach = max(np.max(np.abs(everything)) * 1.1, 1.0)
    bins = np.linspace(-reach, reach, 25)
    for axis, (label, corners) in zip(np.atleast_1d(axes), sets.items()):
        for corner, values in corners.items():
            axis.hist(values, bins=bins, histtype="step", label=f"{corner} ({np.std(values, ddof=1):.2f} mV sigma)")
        axis.set_title(label, fontsize=8)
        axis.set_xlabel("input offset at 1.0 V in (mV)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=6, loc="upper left")
    np.atleast_1d(axes)[0].set_ylabel("samples")
    figure.suptitle(title, fontsize=9)
    return save(figure, path)


def model_against_transistors(transistors, model, path, title):
    """The settle bench on transistors and on the model at one corner, with their difference."""
    figure, axes = plt.subplots(2, 2, figsize=(7.5, 3.8), sharex="col", height_ratios=[2, 1])
    records = {"transistors": step_record(transistors), "model": step_record(model)}
    for column, name in enumerate(("rise", "fall")):
        curves = {}
        for label, (waves, edges) in records.items():
            edge = getattr(edges, name)
            time = waves["time"] - edge.start
            shown = (time >= -0.05e-6) & (time <= EDGE_WINDOW)
            axes[0, column].plot(time[shown] * 1e6, waves["v(out)"][shown], label=f"{label}, "
                                 f"settled in {edge.settle * 1e6:.3f} us")
            curves[label] = (time, waves["v(out)"])
        grid = np.linspace(-0.05e-6, EDGE_WINDOW, 1200)
        difference = (np.interp(grid, *curves["model"]) - np.interp(grid, *curves["transistors"])) * 1e3
        axes[1, column].plot(grid * 1e6, difference, color="k", linewidth=0.8)
        axes[1, column].axhspan(-SETTLE_BAND * 1e3, SETTLE_BAND * 1e3, color="0.85")
        axes[1, column].set_ylim(-20, 20)
        axes[1, column].set_xlabel(f"time after the source's {'rising' if name == 'rise' else 'falling'} edge (us)")
        axes[0, column].legend(fontsize=7)
        for axis in axes[:, column]:
            axis.grid(alpha=0.3)
    axes[0, 0].set_ylabel("out (V)")
    axes[1, 0].set_ylabel("model - transistors (mV)")
    figure.suptitle(title, fontsize=9)
    return save(figure, path)


def supply_rejection(traces, path, title):
    """traces: {(corner, mode): (frequency, PSRR in dB)}, mode 0 normal and 1 swapped."""
    figure, axis = plt.subplots(figsize=(6.5, 3.4))
    colors = {}
    for (corner, mode), (frequency, rejection) in traces.items():
        color = colors.setdefault(corner, f"C{len(colors)}")
        axis.semilogx(frequency, rejection, color=color, linestyle="--" if mode else "-",
                      label=f"{corner}, {'swapped' if mode else 'normal'}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR from vdd (dB)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, ncol=2)
    figure.suptitle(title, fontsize=9)
    return save(figure, path)
