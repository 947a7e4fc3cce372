"""Offset of matched pairs over Monte Carlo seeds, against the kit's Pelgrom figures."""

import math

import numpy as np

from char.spice import DEVICES, CharacterizationError, bias, column, read_table, vector

MISMATCH_SAMPLES = 30
PAIR_OVERDRIVE = 0.2
PAIR_PARAMS = ("ids", "gm", "delvto")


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


def pair_drives(flavour, curves):
    return {
        pair_name(device, width, length): pair_bias(curves, device, length)
        for device, width, length, _ in flavour.pairs
    }


def task(flavour, paths, runs, seed, drives):
    lines = []
    vectors = []
    for device, width, length, fingers in flavour.pairs:
        name = pair_name(device, width, length)
        drain, source = ("dn", "0") if device == "nmos" else ("dp", "top")
        lines.append(f"vg{name} g{name} 0 {bias(flavour, device, drives[name], 0)[0]:.4f}")
        for side in "ab":
            instance = f"x{name}{side}"
            lines.append(
                f"{instance} {drain} g{name} {source} {source} {flavour.subcircuit(device)} "
                f"w={width:g}u l={length:g}u ng={fingers}"
            )
            vectors += [vector(flavour, instance, device, param) for param in PAIR_PARAMS]
    fields = dict(
        flavour=flavour.name,
        section=flavour.mismatch_section,
        seed=seed,
        vtop=flavour.rail,
        vds=flavour.vds,
        vdp=bias(flavour, "pmos", 0, flavour.vds)[1],
        instances="\n".join(lines),
        vectors=" ".join(vectors),
    )
    return (paths, runs / f"pair_{seed:02d}", "pair.cir", fields, ["pair.txt"])


def tasks(flavour, paths, runs, seeds, drives):
    return [task(flavour, paths, runs, seed, drives) for seed in range(1, seeds + 1)]


def parse(flavour, folders, drives, sigmas):
    samples = {pair_name(*pair[:3]): [] for pair in flavour.pairs}
    for folder in folders:
        path = folder / "pair.txt"
        table = read_table(path)
        for device, width, length, _ in flavour.pairs:
            name = pair_name(device, width, length)
            value = {
                (side, param): column(table, vector(flavour, f"x{name}{side}", device, param), path)[0]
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
    for device, width, length, fingers in flavour.pairs:
        name = pair_name(device, width, length)
        data = np.array(samples[name])
        sigma_vgs = data[:, 0].std(ddof=1)
        sigma_vt = data[:, 1].std(ddof=1)
        if not sigma_vgs > 0:
            raise CharacterizationError(f"pair {name}: no spread, mismatch is not active")
        root_area = math.sqrt(width * length)
        id_over_gm = data[:, 2].mean() / data[:, 3].mean()
        statistics = sigmas[device]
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


def summary(flavour, pairs, sigmas):
    lines = []
    add = lines.append
    add("## Mismatch")
    add("")
    add(
        f"The kit's mismatch section (`{flavour.mismatch_section}`) draws, per device, a threshold shift `delvto`, "
        "a mobility factor `factuo` and absolute width and length offsets. "
        f"The first two scale with 1/sqrt(W L). Their one-sigma values in `{flavour.mismatch_file}` are:"
    )
    add("")
    add("| device | delvto (mV um) | factuo (% um) | dW (nm) | dL (nm) |")
    add("| :--- | ---: | ---: | ---: | ---: |")
    for device in DEVICES:
        statistics = sigmas[device]
        add(
            f"| {device} | {statistics['delvto'] * 1e3:g} | {statistics['factuo'] * 1e2:g} |"
            f" {statistics['dw'] * 1e9:g} | {statistics['dl'] * 1e9:g} |"
        )
    add("")
    add(
        f"A pair of equal devices shares gate, source and drain (|Vds| = {flavour.vds:g} V) at tt and 27 C, "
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
    return lines
