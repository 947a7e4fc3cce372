"""Gate capacitance of both devices from the AC gate current, against the model's own Cgg."""

from char.spice import WIDTH_UM, CharacterizationError, bias, column, read_table, vector

AC_LENGTH_UM = 1.0
AC_FREQUENCY = 1e6
AC_CGG_TOLERANCE = 0.02
OVERLAP_VISIBLE = 1e-3

INSTANCES = (("xn", "nmos"), ("xp", "pmos"))
CGG_PARAMS = ("cgg", "cgsol", "cgdol")


def task(flavour, paths, runs):
    vgn, vdn = bias(flavour, "nmos", flavour.ac_vgs, flavour.vds)
    vgp, vdp = bias(flavour, "pmos", flavour.ac_vgs, flavour.vds)
    vectors = " ".join(
        vector(flavour, instance, device, param) for instance, device in INSTANCES for param in CGG_PARAMS
    )
    fields = dict(
        flavour=flavour.name,
        section=flavour.corner_section("tt"),
        nmos=flavour.subcircuit("nmos"),
        pmos=flavour.subcircuit("pmos"),
        vtop=flavour.rail,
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


def parse(flavour, folder):
    operating = read_table(folder / "gate_op.txt")
    small_signal = read_table(folder / "gate_ac.txt")
    results = {}
    for instance, device in INSTANCES:
        total = sum(
            column(operating, vector(flavour, instance, device, param), folder / "gate_op.txt")[0]
            for param in CGG_PARAMS
        )
        measured = column(small_signal, f"cin_{device}", folder / "gate_ac.txt")[0]
        error = abs(total - measured) / measured
        if not error <= AC_CGG_TOLERANCE:
            raise CharacterizationError(
                f"{device} gate capacitance {total:.4e} F disagrees with AC {measured:.4e} F"
            )
        results[device] = (total, measured)
    return results


def summary(flavour, gate):
    """Rows of the check table and the note below it."""
    lines = []
    for _, device in INSTANCES:
        total, measured = gate[device]
        error = abs(total - measured) / measured
        lines.append(
            f"| {device} Cgg ({total * 1e15:.2f} fF) against AC gate current ({measured * 1e15:.2f} fF) "
            f"| {error:.2e} | {AC_CGG_TOLERANCE:g} |"
        )
    note = (
        f"The AC check is made at tt, L = {AC_LENGTH_UM:g} um, |Vgs| = {flavour.ac_vgs:g} V "
        f"and {AC_FREQUENCY / 1e6:g} MHz."
    )
    excess = {device: measured - total for device, (total, measured) in gate.items()}
    visible = [device for device, (_, measured) in gate.items() if excess[device] / measured > OVERLAP_VISIBLE]
    for device in visible:
        others = [other.upper() for other in gate if other not in visible]
        tail = f", which the {others[0]} model does not have" if others else ""
        note += (
            f" The {device.upper()} AC value is slightly larger because it includes the gate-to-bulk overlap "
            f"(about {excess[device] * 1e15:.1f} fF){tail}."
        )
    if not visible:
        note += (
            " The AC value also holds the gate-to-bulk overlap, which Cgg leaves out, "
            f"but it is below {OVERLAP_VISIBLE:.1%} of Cgg for both devices."
        )
    lines += ["", note]
    return lines
