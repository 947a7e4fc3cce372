"""Output quiescent current at the corner over its value at tt, from two idle transients."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.spicerun import SpiceError, run, typical_header  # noqa: E402

IDLE = """
.include {root}/spice/gb_amp.spice
.include {root}/spice/gigbuf.spice

vdd vdd 0 {{vdd}}
vss vss 0 0
ibias vdd ibias 10u
vsrc src 0 1.65
rsrc src in 1k
vswap swapsrc 0 0
rswap swapsrc swap 1k
xdut vdd vss in out ibias swap gigbuf
rload out load 10k
cload out 0 20p
vload load 0 1.65

.options reltol=1e-4 method=gear gshunt=1e-10
.control
save @n.xdut.xamp.xout.xmop.nsg13_hv_pmos[ids] @n.xdut.xamp.xout.xmon.nsg13_hv_nmos[ids]
tran 10n 20u
meas tran ipmos avg @n.xdut.xamp.xout.xmop.nsg13_hv_pmos[ids] from=15u to=20u
meas tran inmos avg @n.xdut.xamp.xout.xmon.nsg13_hv_nmos[ids] from=15u to=20u
let iq_ua = 0.5*(abs(ipmos) + abs(inmos))*1e6
print iq_ua
.endc
.end
"""


def idle_current(header, netlist, folder, name):
    deck = f"gigbuf idle current, {name}\n" + header + "\n" + netlist + IDLE.format(root=Path.cwd())
    figures = run(deck, folder, name)
    for needed in ("ipmos", "inmos", "iq_ua"):
        if needed not in figures:
            raise SpiceError(f"{name}: no '{needed} = number' in the log")
    if figures["iq_ua"] <= 0:
        raise SpiceError(f"{name}: quiescent current {figures['iq_ua']} uA")
    return figures["iq_ua"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    try:
        corner = idle_current(header, netlist, folder, "iq_corner")
        typical = idle_current(typical_header(header), netlist, folder, "iq_typical")
    except (SpiceError, OSError, KeyError) as error:
        print(f"iq: error: {error}", file=sys.stderr)
        return 1
    print(f"iq_ua = {corner:.6g}")
    print(f"iq_typical_ua = {typical:.6g}")
    print(f"iq_ratio = {corner / typical:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
