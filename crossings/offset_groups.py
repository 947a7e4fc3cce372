"""Offset at one corner with mismatch left on in one group of devices at a time."""

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.figures import FigureError, figures  # noqa: E402

MOS = re.compile(r"^(X\S+)\s.*\bsg13_hv_[np]mos\b", re.IGNORECASE)

# flipping groups, by cell and instance name (units of a split device keep a numeric suffix)
GROUPS = {
    "pair": [("gb_core", r"XMp[ab]\d*")],
    "sinks": [("gb_fold", r"XMs[ab]\d*")],
    "mirror": [("gb_core", r"XMm[ab]\d*")],
}
SELECTIONS = ["none", "pair", "sinks", "mirror", "rest", "flipping", "all"]
FLIPPING = [rule for rules in GROUPS.values() for rule in rules]


def in_rules(cell, instance, rules):
    return any(cell == rule_cell and re.fullmatch(pattern, instance, re.IGNORECASE)
               for rule_cell, pattern in rules)


def keep(selection):
    """Predicate (cell, instance) -> True where the device keeps its mismatch."""
    if selection == "all":
        return lambda cell, instance: True
    if selection == "none":
        return lambda cell, instance: False
    if selection == "rest":
        return lambda cell, instance: not in_rules(cell, instance, FLIPPING)
    if selection == "flipping":
        return lambda cell, instance: in_rules(cell, instance, FLIPPING)
    return lambda cell, instance: in_rules(cell, instance, GROUPS[selection])


def switch_off(text, cell, keeps, copies=True):
    """The netlist with mm_ok=0 on every MOS instance that loses its mismatch.

    A device with mm_ok=0 takes no random draws, which would hand its draws to
    the devices after it. A copy of it with every terminal on vss takes them
    instead, so each device that keeps its mismatch gets exactly the draws it
    has in the run with mismatch everywhere.
    """
    lines = []
    for line in text.splitlines():
        match = MOS.match(line)
        if match and not keeps(cell, match.group(1)):
            words = line.split()
            if copies:
                lines.append(line + " mm_ok=0")
                line = " ".join([words[0] + "_draws", "vss", "vss", "vss", "vss", *words[5:]])
            else:
                line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def run_group(selection, corner, samples, work, copies=True):
    copy = work / f"{selection}_{'copies' if copies else 'plain'}"
    for folder in ("signoff", "spice", "bench", "measure"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    (copy / ".venv").symlink_to(ROOT / ".venv")
    keeps = keep(selection)
    for path in (copy / "spice").glob("gb_*.spice"):
        path.write_text(switch_off(path.read_text(), path.stem, keeps, copies))

    # with no mismatch anywhere every sample is the same, so one nominal run stands for them
    nominal = selection == "none"
    command = ["signoff", "sim", "signoff/gigbuf.toml", "offset", "--corner", corner, "--schematic",
               "--samples", "0" if nominal else str(samples)]
    result = subprocess.run(command, cwd=copy, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{selection}: {' '.join(command)} failed\n{result.stdout}{result.stderr}")

    values = np.full((samples, 2), np.nan)
    runs = copy / "build/signoff/gigbuf.sim.offset/spec/offset"
    for sample in range(1, samples + 1):
        folder = corner if nominal else f"{corner}_sample_{sample}"
        log = runs / folder / "post.log"
        try:
            printed = figures(log.read_text())
        except FigureError as error:
            raise RuntimeError(f"{selection}: {log}: {error}") from None
        values[sample - 1] = [printed.get("vos_mv", np.nan), printed.get("nonflip_mv", np.nan)]
    if np.isnan(values).any():
        raise RuntimeError(f"{selection}: a sample printed no vos_mv or nonflip_mv")
    return values


def report(corner, samples, offsets, copies):
    names = ["pair", "sinks", "mirror", "rest"]
    nominal = offsets["none"][:, 0]
    whole = offsets["all"][:, 0] - nominal
    parts = np.column_stack([offsets[name][:, 0] - nominal for name in names])
    summed = parts.sum(axis=1)
    sigma = {name: offsets[name][:, 0].std(ddof=1) for name in offsets}
    root_sum = np.sqrt(sum(sigma[name] ** 2 for name in names))
    covariance = np.cov(parts, rowvar=False)
    cross = covariance.sum() - np.trace(covariance)
    correlation = np.corrcoef(parts, rowvar=False)
    residual = whole - summed

    if copies:
        method = ("Each run keeps the mismatch of one group and sets mm_ok=0 on every other MOS device. Such a "
                  "device takes no random draw, so a copy of it with every terminal on vss stands beside it and "
                  "takes its draws. Every device that keeps its mismatch then gets exactly the draws it has in "
                  "the run with mismatch everywhere.")
    else:
        method = ("Each run keeps the mismatch of one group and sets mm_ok=0 on every other MOS device, with no "
                  "copies. The devices of the group then take the first draws of every sample, whichever group "
                  "it is.")
    lines = [
        f"## {'Draws kept in place' if copies else 'Plain mm_ok=0'}",
        "",
        method,
        "",
        "| Mismatch on | Offset sigma (mV) | Non-flipping sigma (mV) |",
        "|---|---|---|",
    ]
    for name in SELECTIONS:
        lines.append(f"| {name} | {sigma[name]:.3f} | {offsets[name][:, 1].std(ddof=1):.3f} |")
    lines += [
        "",
        f"Offset with no mismatch: {nominal.mean() * 1e3:.1f} uV. Root sum of the four groups' sigmas: "
        f"{root_sum:.3f} mV. Sigma of the sample-by-sample sum of the four groups' shares: {summed.std(ddof=1):.3f} mV, "
        f"of which {cross:+.4f} mV^2 of the variance comes from the covariance of the groups over these samples.",
        f"Whole buffer minus the sum of the four groups' shares, sample by sample: rms "
        f"{np.sqrt(np.mean(residual ** 2)) * 1e3:.1f} uV, worst {np.max(np.abs(residual)) * 1e3:.1f} uV.",
        "",
        "Correlation of the group shares over the samples:",
        "",
        "| | " + " | ".join(names) + " |",
        "|---|" + "---|" * len(names),
    ]
    for row, name in enumerate(names):
        lines.append(f"| {name} | " + " | ".join(f"{correlation[row, column]:+.2f}" for column in range(len(names))) + " |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--out", type=Path, default=ROOT / "doc/offset_groups.md")
    arguments = parser.parse_args()

    command = f"python crossings/offset_groups.py --corner {arguments.corner} --samples {arguments.samples}"
    text = [
        "# Offset by mismatch group",
        "",
        f"Generated by `crossings/offset_groups.py` (`{command}`), on the schematic at {arguments.corner} "
        f"with {arguments.samples} fixed-seed samples a run. Do not edit by hand.",
        "",
    ]
    with tempfile.TemporaryDirectory(prefix="offset_groups_") as folder:
        for copies in (True, False):
            offsets = {}
            for selection in SELECTIONS:
                offsets[selection] = run_group(selection, arguments.corner, arguments.samples, Path(folder), copies)
                print(f"{'copies' if copies else 'plain'} {selection}: "
                      f"sigma {offsets[selection][:, 0].std(ddof=1):.3f} mV", flush=True)
            text.append(report(arguments.corner, arguments.samples, offsets, copies))

    arguments.out.write_text("\n".join(text))
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
