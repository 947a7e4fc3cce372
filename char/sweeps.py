"""gm/Id, gm/gds, fT and Vdsat against current density, from gate sweeps of single devices."""

import csv
import math

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from char.spice import DEVICES, WIDTH_UM, CharacterizationError, bias, column, read_table, vector

VDS_STEP = 0.01
VGS_STEP = 0.01
GMID_TARGETS = (6, 8, 10, 12, 15, 18)
VTH_CURRENT_UA_UM = 0.1
PLOT_FLOOR_UA_UM = 1e-3

SWEEP_PARAMS = ("ids", "ide", "gm", "gds", "cgg", "cgsol", "cgdol", "vdss", "vth", "fug", "sid", "sfl")

# self-check limits
FD_GM_TOLERANCE = 0.01
FD_GDS_TOLERANCE = 0.02
FUG_TOLERANCE = 1e-3
FD_FLOOR_UA_UM = 1e-3


def cases(flavour):
    return tuple((device, corner, temp) for device in DEVICES for corner, temp in flavour.corners)


def swept_lengths(flavour, minimum):
    return {device: [max(length, minimum[device]) for length in flavour.lengths_um] for device in DEVICES}


def sweep_steps(flavour):
    return int(round((flavour.vgs_stop - flavour.vgs_start) / VGS_STEP)) + 1


# Gate sweeps

def task(flavour, paths, runs, device, lengths, corner, temp):
    source = "0" if device == "nmos" else "top"
    instances = "\n".join(
        f"xm{index} d g {source} {source} {flavour.subcircuit(device)} w={WIDTH_UM:g}u l={length:g}u ng=1"
        for index, length in enumerate(lengths)
    )
    vectors = " ".join(
        vector(flavour, f"xm{index}", device, param) for index in range(len(lengths)) for param in SWEEP_PARAMS
    )
    vg_start, vd_start = bias(flavour, device, flavour.vgs_start, flavour.vds - VDS_STEP)
    vg_stop, vd_stop = bias(flavour, device, flavour.vgs_stop, flavour.vds + VDS_STEP)
    sign = 1 if device == "nmos" else -1
    fields = dict(
        flavour=flavour.name,
        section=flavour.corner_section(corner),
        device=device,
        corner=corner,
        temp=temp,
        vtop=flavour.rail,
        vd=f"{bias(flavour, device, 0, flavour.vds)[1]:.4f}",
        abstol=f"{flavour.abstol:g}",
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


def tasks(flavour, paths, runs, lengths):
    return [
        task(flavour, paths, runs, device, lengths[device], corner, temp)
        for device, corner, temp in cases(flavour)
    ]


def parse_sweep(flavour, folder, device, lengths, corner, temp):
    path = folder / "sweep.txt"
    table = read_table(path)
    steps = sweep_steps(flavour)
    scale = table["v-sweep"]
    if len(scale) != 3 * steps:
        raise CharacterizationError(f"{path}: {len(scale)} rows, expected {3 * steps}")
    vgs = np.abs(bias(flavour, device, 0, 0)[0] - scale[:steps])
    if not np.allclose(vgs, np.linspace(flavour.vgs_start, flavour.vgs_stop, steps), atol=1e-6):
        raise CharacterizationError(f"{path}: gate sweep is not the one requested")

    curves = []
    for index, length in enumerate(lengths):
        raw = {
            param: column(table, vector(flavour, f"xm{index}", device, param), path).reshape(3, steps)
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


def parse(flavour, folders, lengths):
    """Curves of the sweep folders, ordered by device, length and corner."""
    curves = []
    for folder, (device, corner, temp) in zip(folders, cases(flavour), strict=True):
        curves += parse_sweep(flavour, folder, device, lengths[device], corner, temp)
    order = {device: index for index, device in enumerate(DEVICES)}
    corner_order = {corner: index for index, (corner, _) in enumerate(flavour.corners)}
    curves.sort(key=lambda c: (order[c["device"]], c["length"], corner_order[c["corner"]]))
    return curves


# Self-checks

def relative_error(model, reference):
    return np.abs(model - reference) / np.abs(reference)


def check(curves):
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


def vgs_at_density(curve, density):
    log_current = np.log(curve["id_per_w"])
    if not np.all(np.diff(log_current) > 0):
        raise CharacterizationError(
            f"{curve['device']} L={curve['length']:g} {curve['corner']}: current is not monotonic in Vgs"
        )
    target = math.log(density)
    if not log_current[0] <= target <= log_current[-1]:
        raise CharacterizationError(
            f"{curve['device']} L={curve['length']:g} {curve['corner']}: sweep misses {density:g} uA/um"
        )
    return float(np.interp(target, log_current, curve["vgs"]))


def threshold(curve):
    vgs = vgs_at_density(curve, VTH_CURRENT_UA_UM)
    return vgs, float(np.interp(vgs, curve["vgs"], curve["vth"]))


# Outputs

def write_points(flavour, curves, path):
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
                        value = flavour.vds
                    elif isinstance(curve[key], np.ndarray):
                        value = curve[key][index]
                    else:
                        value = curve[key]
                    row.append(form.format(value))
                writer.writerow(row)


def plot(flavour, curves, out):
    figures = [
        ("gm_id_vs_id_w.png", "id_per_w", "gm_id", "Id/W (uA/um)", "gm/Id (1/V)", "log", "linear"),
        ("gm_gds_vs_gm_id.png", "gm_id", "gm_gds", "gm/Id (1/V)", "gm/gds", "linear", "log"),
        ("ft_vs_gm_id.png", "gm_id", "ft", "gm/Id (1/V)", "fT (Hz)", "linear", "log"),
        ("vdsat_vs_id_w.png", "id_per_w", "vdsat", "Id/W (uA/um)", "Vdsat (V)", "log", "linear"),
        ("vgs_vs_id_w.png", "id_per_w", "vgs", "Id/W (uA/um)", "|Vgs| (V)", "log", "linear"),
    ]
    colors = {length: f"C{index}" for index, length in enumerate(sorted({c["length"] for c in curves}))}
    styles = {"tt": "-", "ss": "--", "ff": ":"}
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
            axis.set_title(f"{flavour.subcircuit(device)}, W={WIDTH_UM:g} um, |Vds|={flavour.vds:g} V", fontsize=9)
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


def listing(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def density_table(flavour, curves):
    densities = [f"{density:g}" for density in flavour.densities_ua_um]
    lines = ["", "## Gate drive at fixed current density", ""]
    lines.append(
        f"The |Vgs| that sets Id/W to {listing(densities)} uA/um, interpolated in log(Id/W) along the sweep."
    )
    lines.append("")
    lines.append("| device | L (um) | corner | " + " | ".join(f"{d} uA/um (V)" for d in densities) + " |")
    lines.append("| :--- | ---: | :--- |" + " ---: |" * len(densities))
    for curve in curves:
        values = " | ".join(f"{vgs_at_density(curve, d):.3f}" for d in flavour.densities_ua_um)
        lines.append(f"| {curve['device']} | {curve['length']:g} | {curve['corner']} {curve['temp']} C | {values} |")
    return lines


def summary(flavour, curves, worst, lengths, minimum):
    """Summary lines from the sweep conditions up to the finite-difference rows of the check table."""
    lines = []
    add = lines.append
    vds = flavour.vds
    corners = listing([f"{corner} at {temp} C" for corner, temp in flavour.corners])
    add(
        f"The {flavour.oxide}-oxide devices `{flavour.subcircuit('nmos')}` and `{flavour.subcircuit('pmos')}` "
        f"are swept at W = {WIDTH_UM:g} um, ng = 1 and |Vds| = {vds:g} V, "
        f"with |Vgs| from {flavour.vgs_start:g} to {flavour.vgs_stop:g} V in {VGS_STEP * 1e3:g} mV steps. "
        f"Source and bulk are tied (to ground for the NMOS, to a {flavour.rail:g} V rail for the PMOS). "
        f"The corners are {corners} from `{flavour.library}` with the PSP 103.6 OSDI models."
    )
    add("")
    for device in DEVICES:
        listed = listing([f"{length:g}" for length in lengths[device]])
        add(
            f"The {device.upper()} lengths are {listed} um, "
            f"and the kit's minimum for this device is {minimum[device]:g} um."
        )
    add("")
    add("## Quantities")
    add("")
    add(
        "Every value comes from the model's own operating-point output, read per point during the DC sweep "
        f"(for example `{vector(flavour, 'xm0', 'nmos', 'gm')}`). "
        "Id is the channel current `ids`, so junction leakage is left out. "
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
        add(f"### {flavour.subcircuit(device)}")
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
    typical = [threshold(c)[0] for c in curves if c["corner"] == "tt"]
    slow = [(c["temp"], threshold(c)[0]) for c in curves if c["corner"] == "ss"]
    if slow and all(vgs < reference for (_, vgs), reference in zip(slow, typical, strict=True)):
        add("")
        add(
            f"Note that every threshold is lower at ss and {slow[0][0]} C than at tt and 27 C, because the fall with "
            "temperature outweighs the slow-corner shift. A fixed |Vgs| near threshold therefore gives more "
            "current in this corner than at tt."
        )
    if flavour.densities_ua_um:
        lines += density_table(flavour, curves)
    add("")
    add("## Checks")
    add("")
    add(
        f"The sweep is repeated at |Vds| = {vds - VDS_STEP:g} and {vds + VDS_STEP:g} V. "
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
    return lines
