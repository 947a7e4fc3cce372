#!/usr/bin/env python3
"""Operating-point sweeps and pair mismatch of the sg13_hv MOS devices in ngspice."""

import argparse
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from char import gate_ac, kit, mismatch, sweeps  # noqa: E402
from char.spice import CharacterizationError, run_all  # noqa: E402


def summary_text(curves, worst, gate, pairs, minimum, sigmas, lengths):
    lines = ["# sg13_hv MOS characterization", ""]
    lines += sweeps.summary(curves, worst, lengths, minimum)
    lines += gate_ac.summary(gate)
    lines += [""] + mismatch.summary(pairs, sigmas)
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/char", help="output folder")
    parser.add_argument("--jobs", type=int, default=1, help="parallel ngspice runs (at most 2)")
    parser.add_argument("--seeds", type=int, default=mismatch.MISMATCH_SAMPLES, help="mismatch samples per pair")
    args = parser.parse_args()

    # Two runs at most share the machine, whatever is asked for
    jobs = max(1, min(args.jobs, 2))
    out = Path(args.out).resolve()
    runs = out / "runs"
    shutil.rmtree(runs, ignore_errors=True)
    out.mkdir(parents=True, exist_ok=True)

    try:
        if args.seeds < 2:
            raise CharacterizationError("--seeds must be at least 2")
        paths = kit.paths()
        minimum = kit.minimum_lengths(paths)
        sigmas = kit.mismatch_sigmas(paths)
        lengths = sweeps.swept_lengths(minimum)

        # gate sweeps and the AC check
        tasks = sweeps.tasks(paths, runs, lengths)
        folders = run_all(tasks + [gate_ac.task(paths, runs)], jobs)
        curves = sweeps.parse(folders[: len(tasks)], lengths)
        worst = sweeps.check(curves)
        gate = gate_ac.parse(folders[-1])

        # Monte Carlo pairs
        drives = mismatch.pair_drives(curves)
        pair_folders = run_all(mismatch.tasks(paths, runs, args.seeds, drives), jobs)
        pairs = mismatch.parse(pair_folders, drives, sigmas)

        sweeps.write_points(curves, out / "points.csv")
        sweeps.plot(curves, out)
        text = summary_text(curves, worst, gate, pairs, minimum, sigmas, lengths)
    except CharacterizationError as error:
        print(f"characterize: {error}", file=sys.stderr)
        return 1

    (out / "summary.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
