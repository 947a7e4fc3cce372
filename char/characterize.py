#!/usr/bin/env python3
"""Operating-point sweeps and pair mismatch of the sg13_hv and sg13_lv MOS devices in ngspice."""

import argparse
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from char import gate_ac, kit, mismatch, sweeps  # noqa: E402
from char.flavours import FLAVOURS  # noqa: E402
from char.spice import CharacterizationError, run_all  # noqa: E402

# output folder of each flavour
FOLDERS = {"hv": ".", "lv": "lv"}


def summary_text(flavour, curves, worst, gate, pairs, minimum, sigmas, lengths):
    lines = [f"# sg13_{flavour.name} MOS characterization", ""]
    lines += sweeps.summary(flavour, curves, worst, lengths, minimum)
    lines += gate_ac.summary(flavour, gate)
    lines += [""] + mismatch.summary(flavour, pairs, sigmas)
    return "\n".join(lines)


def characterize(flavour, out, jobs, seeds):
    runs = out / "runs"
    shutil.rmtree(runs, ignore_errors=True)
    out.mkdir(parents=True, exist_ok=True)

    paths = kit.paths(flavour)
    minimum = kit.minimum_lengths(paths, flavour)
    sigmas = kit.mismatch_sigmas(paths, flavour)
    lengths = sweeps.swept_lengths(flavour, minimum)

    # gate sweeps and the AC check
    tasks = sweeps.tasks(flavour, paths, runs, lengths)
    folders = run_all(tasks + [gate_ac.task(flavour, paths, runs)], jobs)
    curves = sweeps.parse(flavour, folders[: len(tasks)], lengths)
    worst = sweeps.check(curves)
    gate = gate_ac.parse(flavour, folders[-1])

    # Monte Carlo pairs
    drives = mismatch.pair_drives(flavour, curves)
    pair_folders = run_all(mismatch.tasks(flavour, paths, runs, seeds, drives), jobs)
    pairs = mismatch.parse(flavour, pair_folders, drives, sigmas)

    sweeps.write_points(flavour, curves, out / "points.csv")
    sweeps.plot(flavour, curves, out)
    text = summary_text(flavour, curves, worst, gate, pairs, minimum, sigmas, lengths)
    (out / "summary.md").write_text(text)
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/char", help="output folder")
    parser.add_argument("--flavour", choices=[*FLAVOURS, "all"], default="all", help="device flavour")
    parser.add_argument("--jobs", type=int, default=1, help="parallel ngspice runs (at most 2)")
    parser.add_argument("--seeds", type=int, default=mismatch.MISMATCH_SAMPLES, help="mismatch samples per pair")
    args = parser.parse_args()

    # Two runs at most share the machine, whatever is asked for
    jobs = max(1, min(args.jobs, 2))
    out = Path(args.out).resolve()
    names = list(FLAVOURS) if args.flavour == "all" else [args.flavour]

    try:
        if args.seeds < 2:
            raise CharacterizationError("--seeds must be at least 2")
        for name in names:
            text = characterize(FLAVOURS[name], out / FOLDERS[name], jobs, args.seeds)
            print(text)
    except CharacterizationError as error:
        print(f"characterize: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
