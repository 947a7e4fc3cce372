"""Output quiescent current at the corner over its value at tt, from two idle transients."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.spicerun import SpiceError, run, typical_header  # noqa: E402

# the supply bench is the idle transient, and it also prints the output devices' current
IDLE = Path(__file__).resolve().parent / "supply.spice"


def idle_current(header, netlist, folder, name):
    title, body = IDLE.read_text().replace("$ROOT", str(Path.cwd())).split("\n", 1)
    deck = f"{title}, {name}\n" + header + "\n" + netlist + "\n" + body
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
