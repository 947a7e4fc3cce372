"""Gate capacitance of both devices from the AC gate current, against the model's own Cgg."""

from char.spice import VDS, VTOP, WIDTH_UM, CharacterizationError, bias, column, read_table, vector

AC_LENGTH_UM = 1.0
AC_VGS = 1.0
AC_FREQUENCY = 1e6
AC_CGG_TOLERANCE = 0.02

INSTANCES = (("xn", "nmos"), ("xp", "pmos"))
CGG_PARAMS = ("cgg", "cgsol", "cgdol")


def task(paths, runs):
    vgn, vdn = bias("nmos", AC_VGS, VDS)
    vgp, vdp = bias("pmos", AC_VGS, VDS)
    vectors = " ".join(vector(instance, device, param) for instance, device in INSTANCES for param in CGG_PARAMS)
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


def parse(folder):
    operating = read_table(folder / "gate_op.txt")
    small_signal = read_table(folder / "gate_ac.txt")
    results = {}
    for instance, device in INSTANCES:
        total = sum(
            column(operating, vector(instance, device, param), folder / "gate_op.txt")[0] for param in CGG_PARAMS
        )
        measured = column(small_signal, f"cin_{device}", folder / "gate_ac.txt")[0]
        error = abs(total - measured) / measured
        if not error <= AC_CGG_TOLERANCE:
            raise CharacterizationError(
                f"{device} gate capacitance {total:.4e} F disagrees with AC {measured:.4e} F"
            )
        results[device] = (total, measured)
    return results


def summary(gate):
    """Rows of the check table and the note below it."""
    lines = []
    for _, device in INSTANCES:
        total, measured = gate[device]
        error = abs(total - measured) / measured
        lines.append(
            f"| {device} Cgg ({total * 1e15:.2f} fF) against AC gate current ({measured * 1e15:.2f} fF) "
            f"| {error:.2e} | {AC_CGG_TOLERANCE:g} |"
        )
    lines.append("")
    lines.append(
        f"The AC check is made at tt, L = {AC_LENGTH_UM:g} um, |Vgs| = {AC_VGS:g} V and {AC_FREQUENCY / 1e6:g} MHz. "
        "The NMOS AC value is slightly larger because it includes the gate-to-bulk overlap (about 0.3 fF), "
        "which the PMOS model does not have."
    )
    return lines
