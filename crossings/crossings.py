"""Each block's shortest bench at the range crossings, and the schematic headroom, into doc/crossings.md."""

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import rawfile  # noqa: E402
from measure.figures import FigureError, figures  # noqa: E402
from measure.wake import largest_mean  # noqa: E402

CONFIG = "crossings/crossings.toml"
LOCKED = ["tt", "ss_hot", "ss_cold", "ff_cold"]
CROSSINGS = ["ss_cold_typ", "ff_hot", "ss_hot_bcs", "ff_cold_wcs"]
HEADROOM_OUT = ["0.2", "0.3", "1.0", "1.6"]
HEADROOM_MIN = 0.100
OUT_NMOS_MIN_LOW = 0.050
HYSTERESIS_MIN = 0.3
SUPPLY_PEAK_MAX = 2.0
HELD_MAX_MV = 1.0
EXCURSION_MAX_MV = 30.0
SUPPLY_SPAN = 100e-9

# block, its shortest bench
BENCHES = [
    ("gb_bias", "startup"),
    ("gb_bias, gb_abctl", "supply"),
    ("gb_abctl, gb_out", "iq"),
    ("gb_core, gb_fold", "gain"),
    ("gb_out, gb_core, gb_fold", "stability"),
    ("gb_out", "settle"),
    ("gb_tmctl, gb_core, gb_fold", "offset"),
    ("gb_tmctl, gb_bias, gb_out", "off"),
    ("gb_tmctl, gb_out", "leakage"),
    ("gb_tmctl, gb_bias", "wake"),
]

# locked corners that a bench also runs at here, outside CI: corner, block, bench
ALSO = [("ss_cold", "gb_tmctl, gb_bias", "wake")]


def simulate(bench, corner, extra=()):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, *extra]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    table = ROOT / f"build/signoff/crossings.sim.{bench}/spec/table.md"
    rows = []
    if result.returncode == 0 and table.exists():
        rows = [line for line in table.read_text().splitlines()[2:] if line.startswith("|")]
    return " ".join(command), result, rows


def run_figures(bench, corner):
    log = ROOT / f"build/signoff/crossings.sim.{bench}/spec/{bench}/{corner}/run.log"
    try:
        return figures(log.read_text())
    except (OSError, FigureError) as error:
        raise RuntimeError(f"{log}: {error}") from None


def margins(corner, vout):
    found = run_figures("headroom", f"{corner}_vout_{vout}")
    if not any(name.startswith("margin_") for name in found):
        raise RuntimeError(f"headroom at {corner}, {vout} V out: no margin_ figure printed")
    return found


def headroom_section(lines):
    corners = LOCKED + CROSSINGS
    lines += ["## Headroom", "",
              f"Vds - Vdsat of every stacked device in mV, from `signoff sim {CONFIG} headroom --corner C "
              f"--schematic --at vout={','.join(HEADROOM_OUT)}` (schematic, device probes). Each figure is the "
              f"least over 0.3, 1.0 and 1.6 V out, against a budget of {HEADROOM_MIN * 1e3:.0f} mV, and the last "
              f"row is the output NMOS at 0.2 V out, against {OUT_NMOS_MIN_LOW * 1e3:.0f} mV. A figure under its "
              "budget is marked with an asterisk.", ""]
    table = {}
    failures = []
    for corner in corners:
        command, result, _ = simulate("headroom", corner, ["--schematic", "--at", "vout=" + ",".join(HEADROOM_OUT)])
        if result.returncode != 0:
            failures.append(f"- `{command}` failed: {' '.join(result.stderr.split())[-300:]}")
            continue
        for vout in HEADROOM_OUT:
            table[(corner, vout)] = margins(corner, vout)
    names = sorted({name for figures in table.values() for name in figures if name.startswith("margin_")})
    done = [corner for corner in corners if all((corner, vout) in table for vout in HEADROOM_OUT)]
    met = not failures and bool(done)

    def cell(values, bound):
        nonlocal met
        if any(value is None for value in values):
            met = False
            return "none"
        least = min(values)
        met = met and least >= bound
        return f"{least * 1e3:.0f}{'*' if least < bound else ''}"

    lines.append("| Device | " + " | ".join(done) + " |")
    lines.append("|---|" + "---|" * len(done))
    for name in names:
        cells = [cell([table[(corner, vout)].get(name) for vout in HEADROOM_OUT if vout != "0.2"], HEADROOM_MIN)
                 for corner in done]
        lines.append(f"| {name.removeprefix('margin_')} | " + " | ".join(cells) + " |")
    cells = [cell([table[(corner, "0.2")].get("margin_out_nmos")], OUT_NMOS_MIN_LOW) for corner in done]
    lines.append("| out_nmos at 0.2 V out | " + " | ".join(cells) + " |")
    lines += [""] + failures + ([""] if failures else [])
    lines.append("Every figure is within its budget." if met else "The budget is missed where a figure is marked.")
    lines.append("")
    return met


def supply_mean_peak(corner):
    """Largest 100 ns mean of the supply current over the hysteresis run, in uA."""
    path = ROOT / f"build/signoff/crossings.sim.hysteresis/spec/hysteresis/{corner}/hysteresis.raw"
    try:
        waves = rawfile.read(path, ["i(vdd)"])
    except rawfile.RawFileError as error:
        raise RuntimeError(str(error)) from None
    return largest_mean(waves["time"], abs(waves["i(vdd)"]), SUPPLY_SPAN) * 1e6


def wake_section(lines):
    """The en thresholds and a bench current that arrives late, at every corner and crossing."""
    corners = LOCKED + CROSSINGS
    lines += ["## Enable input and a late bench current", "",
              f"`signoff sim {CONFIG} hysteresis --corner C` ramps `en` up over 20 us and down over 19 us with 1.0 V in. "
              "The thresholds are the `en` levels where `off` crosses half the supply. The supply peak is "
              "the largest 100 ns mean of the supply current over both ramps against the on-state current, and "
              "the instantaneous peak, which comes from spikes of a few ns as the buffer switches, is given "
              "beside it. "
              f"`signoff sim {CONFIG} latebias --corner C` raises `en` with no bench current, which arrives "
              "5 us later. Until then `out` must stay where the load holds it. The wake then counts from the "
              "arrival of the bench current. Both run with the six leaves extracted. A figure outside its budget is "
              f"marked with an asterisk (hysteresis at least {HYSTERESIS_MIN} V, supply peak at most "
              f"{SUPPLY_PEAK_MAX} times the on-state current, `out` held within {HELD_MAX_MV} mV, excursion "
              f"at most {EXCURSION_MAX_MV} mV).", "",
              "| Corner | en rising (V) | en falling (V) | Hysteresis (V) | Supply peak / on | Instantaneous "
              "peak (mA) | Held (mV) | Ready after (us) | Wake (us) | Excursion (mV) | Error at 10 us (mV) |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    failures = []
    met = True
    for bench in ("hysteresis", "latebias"):
        command, result, _ = simulate(bench, ",".join(corners))
        if result.returncode != 0:
            failures.append(f"- `{command}` failed: {' '.join(result.stderr.split())[-300:]}")
    for corner in corners:
        try:
            edge = run_figures("hysteresis", corner)
            late = run_figures("latebias", corner)
            checks = [
                (edge["hysteresis_v"], edge["hysteresis_v"] >= HYSTERESIS_MIN, 2),
                (supply_mean_peak(corner) / edge["supply_on_ua"],
                 supply_mean_peak(corner) <= SUPPLY_PEAK_MAX * edge["supply_on_ua"], 2),
                (late["held_error_mv"], late["held_error_mv"] <= HELD_MAX_MV, 3),
                (late["late_excursion_mv"], late["late_excursion_mv"] <= EXCURSION_MAX_MV, 1),
            ]
        except (RuntimeError, KeyError) as error:
            failures.append(f"- {corner}: {error}")
            met = False
            continue
        cells = []
        for value, good, digits in checks:
            met = met and good
            cells.append(f"{value:.{digits}f}{'' if good else '*'}")
        lines.append(f"| {corner} | {edge['rising_v']:.2f} | {edge['falling_v']:.2f} | {cells[0]} | {cells[1]} "
                     f"| {edge['supply_peak_ua'] * 1e-3:.2f} | {cells[2]} | {late['ready_after_us']:.2f} | {late['late_wake_us']:.2f} | {cells[3]} "
                     f"| {late['late_error_mv']:.3f} |")
    lines += [""] + failures + ([""] if failures else [])
    met = met and not failures
    lines.append("Every figure is within its budget." if met else "A budget is missed where a figure is marked.")
    lines.append("")
    return met


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "doc/crossings.md")
    arguments = parser.parse_args()

    lines = ["# Range crossings", "",
             "Generated by `crossings/crossings.py` (`make crossings`). Do not edit by hand. "
             "Each block's shortest bench runs once at each crossing of the ranges that the locked corners "
             "leave out, through `signoff sim` on the configuration `crossings/crossings.toml`, which includes "
             "the buffer's own and adds these corners. The rows are simulated as the buffer's configuration "
             "has them, with the six leaves extracted, and the headroom on the schematic. The status column is "
             "signoff's own text.", "",
             "| Corner | Process | Supply | Temperature | Passives |", "|---|---|---|---|---|",
             "| ss_cold_typ | ss | 3.0 V | 0 C | typical |",
             "| ff_hot | ff | 3.0 V | 105 C | typical |",
             "| ss_hot_bcs | ss | 3.0 V | 105 C | best case |",
             "| ff_cold_wcs | ff | 3.6 V | 0 C | worst case |", "",
             "The wake bench also runs once more at the locked corner ss_cold.", "",
             "## Rows", "",
             "| Corner | Bench | Blocks | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    errors = []
    missed = 0
    cases = [(corner, blocks, bench) for corner in CROSSINGS for blocks, bench in BENCHES] + ALSO
    for corner, blocks, bench in cases:
        command, result, rows = simulate(bench, corner)
        print(f"{corner} {bench}: exit {result.returncode}", flush=True)
        if result.returncode != 0 or not rows:
            errors.append(f"- `{command}` gave no table (exit {result.returncode}): "
                          f"{' '.join(result.stderr.split())[-400:]}")
            continue
        for row in rows:
            missed += "missed" in row
            lines.append(f"| {corner} | {bench} | {blocks} | " + row.strip("|").strip() + " |")
    lines.append("")
    if errors:
        lines += ["Runs that failed, each a miss:", ""] + errors + [""]
    lines.append(f"{missed} row figures missed and {len(errors)} runs failed at the crossings.")
    lines.append("")

    wake_met = wake_section(lines)
    headroom_met = headroom_section(lines)
    arguments.out.write_text("\n".join(lines) + "\n")
    print(f"wrote {arguments.out}: {missed} missed, {len(errors)} failed, "
          f"enable and late bench current {'met' if wake_met else 'missed'}, "
          f"headroom {'met' if headroom_met else 'missed'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
