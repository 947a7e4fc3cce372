#!/usr/bin/env python3
"""Operating-point sweeps and pair mismatch of the sg13_hv MOS devices in ngspice."""

import argparse
import csv
import json
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

HERE = Path(__file__).resolve().parent

WIDTH_UM = 10.0
LENGTHS_UM = (0.5, 1.0, 2.0)
CORNERS = (("tt", 27), ("ss", 105))
DEVICES = ("nmos", "pmos")
VTOP = 3.3
VDS = 0.8
VDS_STEP = 0.01
VGS_START, VGS_STOP, VGS_STEP = 0.2, 2.0, 0.01
GMID_TARGETS = (6, 8, 10, 12, 15, 18)
VTH_CURRENT_UA_UM = 0.1
PLOT_FLOOR_UA_UM = 1e-3

PAIRS = (
    ("nmos", 20.0, 2.0, 2),
    ("nmos", 5.0, 1.0, 1),
    ("pmos", 20.0, 2.0, 2),
    ("pmos", 5.0, 1.0, 1),
)
MISMATCH_SAMPLES = 30
PAIR_OVERDRIVE = 0.2

AC_LENGTH_UM = 1.0
AC_VGS = 1.0
AC_FREQUENCY = 1e6

SWEEP_PARAMS = ("ids", "ide", "gm", "gds", "cgg", "cgsol", "cgdol", "vdss", "vth", "fug", "sid", "sfl")
PAIR_PARAMS = ("ids", "gm", "delvto")

# Limits for the self-checks
FD_GM_TOLERANCE = 0.01
FD_GDS_TOLERANCE = 0.02
FUG_TOLERANCE = 1e-3
AC_CGG_TOLERANCE = 0.02
FD_FLOOR_UA_UM = 1e-3
RUN_TIMEOUT_S = 120

ERROR_PATTERN = re.compile(
    r"error|abort|too small|singular|unknown model|no such|not found|can't find|cannot|failed",
    re.IGNORECASE,
)


class CharacterizationError(Exception):
    pass


# Kit lookup

def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacterizationError("PDK_ROOT is not set")
    tech = Path(root) / "ihp-sg13g2" / "libs.tech"
    paths = {
        "models": tech / "ngspice" / "models",
        "osdi": [tech / "ngspice" / "osdi" / name for name in ("psp103.osdi", "psp103_nqs.osdi")],
        "mismatch": tech / "ngspice" / "models" / "sg13g2_moshv_mismatch.lib",
        "pcells": tech / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json",
    }
    needed = [paths["models"] / "cornerMOShv.lib", paths["mismatch"], paths["pcells"], *paths["osdi"]]
    for path in needed:
        if not path.is_file():
            raise CharacterizationError(f"missing kit file {path}")
    return paths


def minimum_lengths(paths):
    params = json.loads(paths["pcells"].read_text())["techParams"]
    lengths = {}
    for device, key in (("nmos", "nmosHV_minL"), ("pmos", "pmosHV_minL")):
        text = params.get(key)
        match = re.fullmatch(r"([0-9.]+)u", text or "")
        if not match:
            raise CharacterizationError(f"cannot read {key} from {paths['pcells']}")
        lengths[device] = float(match.group(1))
    return lengths


def kit_mismatch(paths):
    text = paths["mismatch"].read_text()
    values = {}
    for device, name, value in re.findall(
        r"^\s*\.param\s+sg13g2_hv_(nmos|pmos)_(\w+?)_mm\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE
    ):
        values.setdefault(device, {})[name] = float(value)
    for device in DEVICES:
        missing = {"delvto", "factuo", "dw", "dl"} - set(values.get(device, {}))
        if missing:
            raise CharacterizationError(f"{paths['mismatch']} lacks {device} {sorted(missing)}")
    return values


# ngspice runs

def run_deck(paths, folder, template, fields, outputs):
    folder.mkdir(parents=True, exist_ok=True)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    deck = Template((HERE / template).read_text()).substitute(models=paths["models"], **fields)
    (folder / "deck.cir").write_text(deck)

    # ngspice reads .spiceinit from the working directory, so each run folder gets its own
    spiceinit = "".join(f"osdi '{path}'\n" for path in paths["osdi"])
    (folder / ".spiceinit").write_text(spiceinit)

    try:
        result = subprocess.run(
            ["ngspice", "-b", "deck.cir"],
            cwd=folder,
            capture_output=True,
            text=True,
            timeout=RUN_TIMEOUT_S,
        )
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CharacterizationError(f"{folder.name}: ngspice did not finish ({error})")
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)

    problems = [line.strip() for line in log.splitlines() if ERROR_PATTERN.search(line)]
    if result.returncode != 0 or problems:
        detail = "; ".join(problems[:3]) or f"exit code {result.returncode}"
        raise CharacterizationError(f"{folder.name}: ngspice failed: {detail}")
    for name in outputs:
        if not (folder / name).is_file():
            raise CharacterizationError(f"{folder.name}: ngspice wrote no {name}")
    return folder


def run_all(tasks, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_deck, *task) for task in tasks]
        return [future.result() for future in futures]


def read_table(path):
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            values = [float(item) for item in line.split()]
        except ValueError:
            raise CharacterizationError(f"{path}:{number}: cannot parse '{line.strip()}'")
        if len(values) != len(names):
            raise CharacterizationError(f"{path}:{number}: {len(values)} values for {len(names)} names")
        rows.append(values)
    if not rows:
        raise CharacterizationError(f"{path}: no data")
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name, path):
    key = name.lower()
    if key not in table:
        raise CharacterizationError(f"{path}: no column {name}")
    return table[key]


def vector(instance, device, param):
    return f"@n.{instance}.nsg13_hv_{device}[{param}]"


def bias(device, vgs, vds):
    """Gate and drain node voltages for a bias given in magnitudes, with the PMOS source at the top rail."""
    if device == "nmos":
        return vgs, vds
    return VTOP - vgs, VTOP - vds


# Gate sweeps

def sweep_task(paths, runs, device, lengths, corner, temp):
    source = "0" if device == "nmos" else "top"
    instances = "\n".join(
        f"xm{index} d g {source} {source} sg13_hv_{device} w={WIDTH_UM:g}u l={length:g}u ng=1"
        for index, length in enumerate(lengths)
    )
    vectors = " ".join(
        vector(f"xm{index}", device, param) for index in range(len(lengths)) for param in SWEEP_PARAMS
    )
    vg_start, vd_start = bias(device, VGS_START, VDS - VDS_STEP)
    vg_stop, vd_stop = bias(device, VGS_STOP, VDS + VDS_STEP)
    sign = 1 if device == "nmos" else -1
    fields = dict(
        device=device,
        corner=corner,
        temp=temp,
        vtop=VTOP,
        vd=bias(device, 0, VDS)[1],
        vg_start=f"{vg_start:.4f}",
        vg_stop=f"{vg_stop:.4f}",
        vg_step=f"{sign * VGS_STEP:g}",
        vd_start=f"{vd_start:.4f}",
        vd_stop=f"{vd_stop:.4f}",
        vd_step=f"{sign * VDS_STEP:g}",
        instances=instances,
        vectors=vectors,
    )
    return (paths, runs / f"sweep_{device}_{corner}", "sweep.cir", fields, ["sweep.txt"])


def parse_sweep(folder, device, lengths, corner, temp):
    path = folder / "sweep.txt"
    table = read_table(path)
    steps = int(round((VGS_STOP - VGS_START) / VGS_STEP)) + 1
    scale = table["v-sweep"]
    if len(scale) != 3 * steps:
        raise CharacterizationError(f"{path}: {len(scale)} rows, expected {3 * steps}")
    vgs = np.abs(bias(device, 0, 0)[0] - scale[:steps])
    if not np.allclose(vgs, np.linspace(VGS_START, VGS_STOP, steps), atol=1e-6):
        raise CharacterizationError(f"{path}: gate sweep is not the one requested")

    curves = []
    for index, length in enumerate(lengths):
        raw = {
            param: column(table, vector(f"xm{index}", device, param), path).reshape(3, steps)
            for param in SWEEP_PARAMS
        }
        middle = {param: values[1] for param, values in raw.items()}
        ids = middle["ids"]
        if np.any(ids <= 0):
            raise CharacterizationError(f"{path}: non-positive drain current for L={length:g} um")
        cgg = middle["cgg"] + middle["cgsol"] + middle["cgdol"]
        curve = dict(
            device=device,
            length=length,
            corner=corner,
            temp=temp,
            vgs=vgs,
            id=ids,
            id_per_w=ids / WIDTH_UM * 1e6,
            gm=middle["gm"],
            gds=middle["gds"],
            gm_id=middle["gm"] / ids,
            gm_gds=middle["gm"] / middle["gds"],
            cgg_intrinsic=middle["cgg"],
            cgg=cgg,
            ft=middle["gm"] / (2 * math.pi * cgg),
            fug=middle["fug"],
            vdsat=middle["vdss"],
            vth=middle["vth"],
            sid=middle["sid"],
            sfl=middle["sfl"],
            gm_fd=ids * np.gradient(np.log(ids), vgs),
            gds_fd=(raw["ide"][2] - raw["ide"][0]) / (2 * VDS_STEP),
        )
        curves.append(curve)
    return curves


# Self-checks

def relative_error(model, reference):
    return np.abs(model - reference) / np.abs(reference)


def check_curves(curves):
    worst = {"gm": 0.0, "gds": 0.0, "fug": 0.0}
    for curve in curves:
        if min(curve["sid"].min(), curve["sfl"].min()) < 0:
            raise CharacterizationError(
                f"{curve['device']} L={curve['length']:g} {curve['corner']}: negative noise density"
            )
        inner = slice(1, -1)
        valid = curve["id_per_w"][inner] >= FD_FLOOR_UA_UM
        worst["gm"] = max(worst["gm"], relative_error(curve["gm"], curve["gm_fd"])[inner][valid].max())
        worst["gds"] = max(worst["gds"], relative_error(curve["gds"], curve["gds_fd"])[inner][valid].max())
        worst["fug"] = max(worst["fug"], relative_error(curve["ft"], curve["fug"]).max())
    limits = {"gm": FD_GM_TOLERANCE, "gds": FD_GDS_TOLERANCE, "fug": FUG_TOLERANCE}
    for name, error in worst.items():
        if not error <= limits[name]:
            raise CharacterizationError(f"{name} check failed: worst relative error {error:.2e}")
    return worst


def gate_ac_task(paths, runs):
    vgn, vdn = bias("nmos", AC_VGS, VDS)
    vgp, vdp = bias("pmos", AC_VGS, VDS)
    vectors = " ".join(
        vector(instance, device, param)
        for instance, device in (("xn", "nmos"), ("xp", "pmos"))
        for param in ("cgg", "cgsol", "cgdol")
    )
    fields = dict(
        vtop=VTOP,
        vds=vdn,
        vdp=vdp,
        vgn=vgn,
        vgp=vgp,
        width=f"{WIDTH_UM:g}",
        length=f"{AC_LENGTH_UM:g}",
        frequency=f"{AC_FREQUENCY:g}",
        vectors=vectors,
    )
    return (paths, runs / "gate_ac", "gate_ac.cir", fields, ["gate_op.txt", "gate_ac.txt"])


def parse_gate_ac(folder):
    operating = read_table(folder / "gate_op.txt")
    small_signal = read_table(folder / "gate_ac.txt")
    results = {}
    for instance, device in (("xn", "nmos"), ("xp", "pmos")):
        total = sum(
            column(operating, vector(instance, device, param), folder / "gate_op.txt")[0]
            for param in ("cgg", "cgsol", "cgdol")
        )
        measured = column(small_signal, f"cin_{device}", folder / "gate_ac.txt")[0]
        error = abs(total - measured) / measured
        if not error <= AC_CGG_TOLERANCE:
            raise CharacterizationError(
                f"{device} gate capacitance {total:.4e} F disagrees with AC {measured:.4e} F"
            )
        results[device] = (total, measured)
    return results


# Figures of merit at fixed gm/Id

def at_gm_id(curve, target):
    """Interpolate at the strong-inversion crossing of gm/Id, walking down from the top of the sweep."""
    order = np.argsort(-curve["vgs"])
    for upper, lower in zip(order[:-1], order[1:]):
        low, high = curve["gm_id"][upper], curve["gm_id"][lower]
        if low <= target <= high and high > low:
            fraction = (target - low) / (high - low)

            def blend(values, logarithmic=False):
                a, b = values[upper], values[lower]
                if logarithmic:
                    return math.exp(math.log(a) + fraction * (math.log(b) - math.log(a)))
                return a + fraction * (b - a)

            return dict(
                id_per_w=blend(curve["id_per_w"], True),
                vgs=blend(curve["vgs"]),
                vdsat=blend(curve["vdsat"]),
                gm_gds=blend(curve["gm_gds"], True),
                ft=blend(curve["ft"], True),
            )
    return None


def threshold(curve):
    log_current = np.log(curve["id_per_w"])
    if not np.all(np.diff(log_current) > 0):
        raise CharacterizationError(
            f"{curve['device']} L={curve['length']:g} {curve['corner']}: current is not monotonic in Vgs"
        )
    target = math.log(VTH_CURRENT_UA_UM)
    if not log_current[0] <= target <= log_current[-1]:
        raise CharacterizationError(f"{curve['device']} L={curve['length']:g}: sweep misses {VTH_CURRENT_UA_UM} uA/um")
    vgs = float(np.interp(target, log_current, curve["vgs"]))
    return vgs, float(np.interp(vgs, curve["vgs"], curve["vth"]))


# Mismatch

def pair_name(device, width, length):
    return f"{device[0]}{width:g}x{length:g}".replace(".", "p")


def pair_bias(curves, device, length):
    """Gate drive of a pair: the model's own Vth at this length (tt, W=10 um) plus the overdrive."""
    matches = [
        c for c in curves if c["device"] == device and c["corner"] == "tt" and math.isclose(c["length"], length)
    ]
    if not matches:
        raise CharacterizationError(f"no tt sweep of {device} at L={length:g} um to bias the pair")
    curve = matches[0]
    index = int(np.argmin(np.abs(curve["vgs"] - curve["vth"] - PAIR_OVERDRIVE)))
    return float(curve["vth"][index] + PAIR_OVERDRIVE)


def pair_task(paths, runs, seed, drives):
    lines = []
    vectors = []
    for device, width, length, fingers in PAIRS:
        name = pair_name(device, width, length)
        drain, source = ("dn", "0") if device == "nmos" else ("dp", "top")
        lines.append(f"vg{name} g{name} 0 {bias(device, drives[name], 0)[0]:.4f}")
        for side in "ab":
            instance = f"x{name}{side}"
            lines.append(
                f"{instance} {drain} g{name} {source} {source} sg13_hv_{device} "
                f"w={width:g}u l={length:g}u ng={fingers}"
            )
            vectors += [vector(instance, device, param) for param in PAIR_PARAMS]
    fields = dict(
        seed=seed,
        vtop=VTOP,
        vds=VDS,
        vdp=bias("pmos", 0, VDS)[1],
        instances="\n".join(lines),
        vectors=" ".join(vectors),
    )
    return (paths, runs / f"pair_{seed:02d}", "pair.cir", fields, ["pair.txt"])


def parse_pairs(folders, drives, kit):
    samples = {pair_name(*pair[:3]): [] for pair in PAIRS}
    for folder in folders:
        path = folder / "pair.txt"
        table = read_table(path)
        for device, width, length, _ in PAIRS:
            name = pair_name(device, width, length)
            value = {
                (side, param): column(table, vector(f"x{name}{side}", device, param), path)[0]
                for side in "ab"
                for param in PAIR_PARAMS
            }
            gm = 0.5 * (value["a", "gm"] + value["b", "gm"])
            current = 0.5 * (value["a", "ids"] + value["b", "ids"])
            samples[name].append(
                (
                    (value["a", "ids"] - value["b", "ids"]) / gm,
                    value["a", "delvto"] - value["b", "delvto"],
                    current,
                    gm,
                )
            )

    results = []
    for device, width, length, fingers in PAIRS:
        name = pair_name(device, width, length)
        data = np.array(samples[name])
        sigma_vgs = data[:, 0].std(ddof=1)
        sigma_vt = data[:, 1].std(ddof=1)
        if not sigma_vgs > 0:
            raise CharacterizationError(f"pair {name}: no spread, mismatch is not active")
        root_area = math.sqrt(width * length)
        id_over_gm = data[:, 2].mean() / data[:, 3].mean()
        statistics = kit[device]
        expected = math.sqrt(
            2
            * (
                (statistics["delvto"] / root_area) ** 2
                + (id_over_gm * statistics["factuo"] / root_area) ** 2
                + (id_over_gm * statistics["dw"] / (width * 1e-6)) ** 2
                + (id_over_gm * statistics["dl"] / (length * 1e-6)) ** 2
            )
        )
        results.append(
            dict(
                device=device,
                width=width,
                length=length,
                fingers=fingers,
                vgs=drives[name],
                current=data[:, 2].mean(),
                gm_id=1 / id_over_gm,
                sigma_vgs=sigma_vgs,
                sigma_vt=sigma_vt,
                expected=expected,
                avt=sigma_vgs * 1e3 * root_area,
                avt_delvto=sigma_vt * 1e3 * root_area,
                avt_kit=math.sqrt(2) * statistics["delvto"] * 1e3,
                samples=len(data),
            )
        )
    return results


# Outputs

def write_points(curves, path):
    fields = [
        ("device", "device", "{}"),
        ("corner", "corner", "{}"),
        ("temp_c", "temp", "{}"),
        ("w_um", None, "{:g}"),
        ("l_um", "length", "{:g}"),
        ("vds_abs_v", None, "{:g}"),
        ("vgs_abs_v", "vgs", "{:.4f}"),
        ("id_a", "id", "{:.6e}"),
        ("id_per_w_ua_um", "id_per_w", "{:.6e}"),
        ("gm_s", "gm", "{:.6e}"),
        ("gds_s", "gds", "{:.6e}"),
        ("gm_id_per_v", "gm_id", "{:.5g}"),
        ("gm_gds", "gm_gds", "{:.5g}"),
        ("cgg_intrinsic_f", "cgg_intrinsic", "{:.6e}"),
        ("cgg_f", "cgg", "{:.6e}"),
        ("ft_hz", "ft", "{:.6e}"),
        ("vdsat_v", "vdsat", "{:.5g}"),
        ("vth_v", "vth", "{:.5g}"),
        ("gm_fd_s", "gm_fd", "{:.6e}"),
        ("gds_fd_s", "gds_fd", "{:.6e}"),
    ]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow([name for name, _, _ in fields])
        for curve in curves:
            for index in range(len(curve["vgs"])):
                row = []
                for name, key, form in fields:
                    if name == "w_um":
                        value = WIDTH_UM
                    elif name == "vds_abs_v":
                        value = VDS
                    elif isinstance(curve[key], np.ndarray):
                        value = curve[key][index]
                    else:
                        value = curve[key]
                    row.append(form.format(value))
                writer.writerow(row)


def plot(curves, out):
    figures = [
        ("gm_id_vs_id_w.png", "id_per_w", "gm_id", "Id/W (uA/um)", "gm/Id (1/V)", "log", "linear"),
        ("gm_gds_vs_gm_id.png", "gm_id", "gm_gds", "gm/Id (1/V)", "gm/gds", "linear", "log"),
        ("ft_vs_gm_id.png", "gm_id", "ft", "gm/Id (1/V)", "fT (Hz)", "linear", "log"),
        ("vdsat_vs_id_w.png", "id_per_w", "vdsat", "Id/W (uA/um)", "Vdsat (V)", "log", "linear"),
        ("vgs_vs_id_w.png", "id_per_w", "vgs", "Id/W (uA/um)", "|Vgs| (V)", "log", "linear"),
    ]
    colors = {length: f"C{index}" for index, length in enumerate(sorted({c["length"] for c in curves}))}
    styles = {"tt": "-", "ss": "--"}
    for filename, x_key, y_key, x_label, y_label, x_scale, y_scale in figures:
        figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)
        for axis, device in zip(axes, DEVICES):
            for curve in curves:
                if curve["device"] != device:
                    continue
                keep = curve["id_per_w"] >= PLOT_FLOOR_UA_UM
                axis.plot(
                    curve[x_key][keep],
                    curve[y_key][keep],
                    styles[curve["corner"]],
                    color=colors[curve["length"]],
                    linewidth=1.2,
                    label=f"L={curve['length']:g} um, {curve['corner']} {curve['temp']} C",
                )
            axis.set_title(f"sg13_hv_{device}, W={WIDTH_UM:g} um, |Vds|={VDS:g} V", fontsize=9)
            axis.set_xscale(x_scale)
            axis.set_yscale(y_scale)
            axis.set_xlabel(x_label)
            axis.grid(True, which="both", linewidth=0.3)
            axis.tick_params(labelsize=8)
        axes[0].set_ylabel(y_label)
        axes[1].legend(fontsize=7)
        figure.tight_layout()
        figure.savefig(out / filename, dpi=80)
        plt.close(figure)


def engineering(value, digits=3):
    return f"{float(f'{value:.{digits}g}'):g}"


def summary_text(curves, worst, gate, pairs, kit, lengths):
    lines = []
    add = lines.append
    add("# sg13_hv MOS characterization")
    add("")
    add(
        f"The thick-oxide devices `sg13_hv_nmos` and `sg13_hv_pmos` are swept at W = {WIDTH_UM:g} um, ng = 1 and "
        f"|Vds| = {VDS:g} V, with |Vgs| from {VGS_START:g} to {VGS_STOP:g} V in {VGS_STEP * 1e3:g} mV steps. "
        f"Source and bulk are tied (to ground for the NMOS, to a {VTOP:g} V rail for the PMOS). "
        "The corners are tt at 27 C and ss at 105 C from `cornerMOShv.lib` with the PSP 103.6 OSDI models."
    )
    add("")
    for device in DEVICES:
        values = [f"{length:g}" for length in lengths[device]]
        listed = ", ".join(values[:-1]) + " and " + values[-1]
        add(
            f"The {device.upper()} lengths are {listed} um, "
            f"and the kit's minimum for this device is {kit['minimum'][device]:g} um."
        )
    add("")
    add("## Quantities")
    add("")
    add(
        "Every value comes from the model's own operating-point output, read per point during the DC sweep "
        "(for example `@n.xm0.nsg13_hv_nmos[gm]`). Id is the channel current `ids`, so junction leakage is left out. "
        "Vdsat is the model's `vdss` and Vth is its `vth` at the actual bias."
    )
    add("")
    add(
        "Cgg is the total gate capacitance, the intrinsic `cgg` plus the overlap terms `cgsol` and `cgdol`. "
        "The model's own unity-gain frequency `fug` uses the same sum, and fT = gm / (2 pi Cgg) matches it. "
        "The small gate-to-bulk overlap is not in Cgg."
    )
    add("")
    add("## Figures of merit at fixed gm/Id")
    add("")
    add(
        "Each row is interpolated at the crossing of gm/Id on the strong-inversion side. "
        "A dash means the curve never reaches that gm/Id in the sweep."
    )
    for device in DEVICES:
        add("")
        add(f"### sg13_hv_{device}")
        add("")
        add("| L (um) | corner | gm/Id (1/V) | Id/W (uA/um) | \\|Vgs\\| (V) | Vdsat (V) | gm/gds | fT (MHz) |")
        add("| ---: | :--- | ---: | ---: | ---: | ---: | ---: | ---: |")
        for curve in curves:
            if curve["device"] != device:
                continue
            for target in GMID_TARGETS:
                point = at_gm_id(curve, target)
                head = f"| {curve['length']:g} | {curve['corner']} {curve['temp']} C | {target} |"
                if point is None:
                    add(head + " - | - | - | - | - |")
                else:
                    add(
                        head + f" {engineering(point['id_per_w'])} | {point['vgs']:.3f} | {point['vdsat']:.3f} |"
                        f" {engineering(point['gm_gds'])} | {engineering(point['ft'] / 1e6)} |"
                    )
    add("")
    add("## Threshold")
    add("")
    add(
        f"The constant-current threshold is the |Vgs| at Id/W = {VTH_CURRENT_UA_UM:g} uA/um. "
        "The model's `vth` is taken at the same point."
    )
    add("")
    add("| device | L (um) | corner | \\|Vgs\\| at 0.1 uA/um (V) | model vth (V) |")
    add("| :--- | ---: | :--- | ---: | ---: |")
    for curve in curves:
        vgs, vth = threshold(curve)
        add(f"| {curve['device']} | {curve['length']:g} | {curve['corner']} {curve['temp']} C | {vgs:.3f} | {vth:.3f} |")
    tt_vth = [threshold(c)[0] for c in curves if c["corner"] == "tt"]
    ss_vth = [threshold(c)[0] for c in curves if c["corner"] == "ss"]
    if all(slow < typical for slow, typical in zip(ss_vth, tt_vth)):
        add("")
        add(
            "Note that every threshold is lower at ss and 105 C than at tt and 27 C, because the fall with "
            "temperature outweighs the slow-corner shift. A fixed |Vgs| near threshold therefore gives more "
            "current in this corner than at tt."
        )
    add("")
    add("## Checks")
    add("")
    add(
        f"The sweep is repeated at |Vds| = {VDS - VDS_STEP:g} and {VDS + VDS_STEP:g} V. "
        "The model's gm is compared with Id times the central difference of ln(Id) over Vgs, "
        "and its gds with the central difference of the drain terminal current `ide` over Vds. "
        "The model's gds includes the drain junction conductance, which is noticeable only in weak inversion "
        "at 105 C, so the check differentiates `ide` rather than `ids`. "
        f"Points below {FD_FLOOR_UA_UM:g} uA/um are left out of the comparison. "
        "The noise densities `sid` and `sfl` are also checked to be non-negative at every point. "
        "The script fails when a limit is exceeded."
    )
    add("")
    add("| check | worst relative error | limit |")
    add("| :--- | ---: | ---: |")
    add(f"| gm against finite difference | {worst['gm']:.2e} | {FD_GM_TOLERANCE:g} |")
    add(f"| gds against finite difference | {worst['gds']:.2e} | {FD_GDS_TOLERANCE:g} |")
    add(f"| fT against the model's fug | {worst['fug']:.2e} | {FUG_TOLERANCE:g} |")
    for device in DEVICES:
        total, measured = gate[device]
        error = abs(total - measured) / measured
        add(
            f"| {device} Cgg ({total * 1e15:.2f} fF) against AC gate current ({measured * 1e15:.2f} fF) "
            f"| {error:.2e} | {AC_CGG_TOLERANCE:g} |"
        )
    add("")
    add(
        f"The AC check is made at tt, L = {AC_LENGTH_UM:g} um, |Vgs| = {AC_VGS:g} V and {AC_FREQUENCY / 1e6:g} MHz. "
        "The NMOS AC value is slightly larger because it includes the gate-to-bulk overlap (about 0.3 fF), "
        "which the PMOS model does not have."
    )
    add("")
    add("## Mismatch")
    add("")
    add(
        "The kit's mismatch section (`mos_tt_mismatch`) draws, per device, a threshold shift `delvto`, "
        "a mobility factor `factuo` and absolute width and length offsets. "
        "The first two scale with 1/sqrt(W L). Their one-sigma values in `sg13g2_moshv_mismatch.lib` are:"
    )
    add("")
    add("| device | delvto (mV um) | factuo (% um) | dW (nm) | dL (nm) |")
    add("| :--- | ---: | ---: | ---: | ---: |")
    for device in DEVICES:
        statistics = kit["mismatch"][device]
        add(
            f"| {device} | {statistics['delvto'] * 1e3:g} | {statistics['factuo'] * 1e2:g} |"
            f" {statistics['dw'] * 1e9:g} | {statistics['dl'] * 1e9:g} |"
        )
    add("")
    add(
        f"A pair of equal devices shares gate, source and drain (|Vds| = {VDS:g} V) at tt and 27 C, "
        f"with |Vgs| set {PAIR_OVERDRIVE * 1e3:g} mV above the model's vth. "
        f"Every sample is one operating point with a fixed `.option seed` (1 to {pairs[0]['samples']}). "
        "The offset of a sample is the current difference over the mean gm, which equals the Vgs difference "
        "at equal currents to first order. A_VT = sigma(dVgs) sqrt(W L) is given for the pair, as Pelgrom defines it, "
        "so the per-device value is smaller by sqrt(2). "
        "The 20 um devices use ng = 2, because the model is valid for fingers up to 10 um."
    )
    add("")
    add(
        "| device | W/L (um) | \\|Vgs\\| (V) | Id (uA) | gm/Id (1/V) | sigma(dVgs) (mV) | expected (mV) |"
        " A_VT (mV um) | from delvto alone (mV um) | kit delvto, pair (mV um) |"
    )
    add("| :--- | :--- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |")
    for pair in pairs:
        add(
            f"| {pair['device']} | {pair['width']:g}/{pair['length']:g} | {pair['vgs']:.3f} |"
            f" {pair['current'] * 1e6:.3g} | {pair['gm_id']:.3g} | {pair['sigma_vgs'] * 1e3:.3f} |"
            f" {pair['expected'] * 1e3:.3f} | {pair['avt']:.2f} | {pair['avt_delvto']:.2f} | {pair['avt_kit']:.2f} |"
        )
    add("")
    count = pairs[0]["samples"]
    add(
        "The expected column adds the four kit terms in quadrature, with the width and length offsets "
        "acting on beta only. "
        f"With {count} samples a sigma is known to about {100 / math.sqrt(2 * (count - 1)):.0f} % (one sigma), "
        "and the column from the drawn `delvto` values shows how far the seeds themselves stray from the kit's figure."
    )
    add("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/char", help="output folder")
    parser.add_argument("--jobs", type=int, default=1, help="parallel ngspice runs (at most 2)")
    parser.add_argument("--seeds", type=int, default=MISMATCH_SAMPLES, help="mismatch samples per pair")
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
        paths = kit_paths()
        minimum = minimum_lengths(paths)
        kit = {"minimum": minimum, "mismatch": kit_mismatch(paths)}
        lengths = {device: [max(length, minimum[device]) for length in LENGTHS_UM] for device in DEVICES}

        # Gate sweeps and the AC check
        cases = [(device, corner, temp) for device in DEVICES for corner, temp in CORNERS]
        tasks = [sweep_task(paths, runs, device, lengths[device], corner, temp) for device, corner, temp in cases]
        tasks.append(gate_ac_task(paths, runs))
        folders = run_all(tasks, jobs)
        curves = []
        for folder, (device, corner, temp) in zip(folders, cases):
            curves += parse_sweep(folder, device, lengths[device], corner, temp)
        order = {device: index for index, device in enumerate(DEVICES)}
        corner_order = {corner: index for index, (corner, _) in enumerate(CORNERS)}
        curves.sort(key=lambda c: (order[c["device"]], c["length"], corner_order[c["corner"]]))
        worst = check_curves(curves)
        gate = parse_gate_ac(folders[-1])

        # Monte Carlo pairs
        drives = {pair_name(d, w, l): pair_bias(curves, d, l) for d, w, l, _ in PAIRS}
        pair_folders = run_all([pair_task(paths, runs, seed, drives) for seed in range(1, args.seeds + 1)], jobs)
        pairs = parse_pairs(pair_folders, drives, kit["mismatch"])

        write_points(curves, out / "points.csv")
        plot(curves, out)
        text = summary_text(curves, worst, gate, pairs, kit, lengths)
    except CharacterizationError as error:
        print(f"characterize: {error}", file=sys.stderr)
        return 1

    (out / "summary.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
