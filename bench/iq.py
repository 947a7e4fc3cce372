"""Output quiescent current at the corner over its value at tt, from two idle transients."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.spicerun import SpiceError, run, typical_header  # noqa: E402

# the supply bench's idle circuit, with a control block of our own
IDLE = Path(__file__).resolve().parent / "supply.spice"
OUTPUT = "xdut.xamp.xout"


def devices(flavour):
    """Output devices: model, gate, the two channel nets."""
    return {"pmos": (f"sg13_{flavour}_pmos", "gp", {"out", "vdd"}),
            "nmos": (f"sg13_{flavour}_nmos", "gn", {"out", "vss"})}


DEVICES = devices("hv")


def output_fingers(netlist, cell="gb_out", wanted_devices=DEVICES):
    """Instance names and models of the output devices in the output cell, whether one device or one a finger.

    An extracted output cell renumbers its devices, so they are found by their nets, not by name.
    """
    lines, inside = [], False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0] == "+" and lines:
            lines[-1] += words[1:]
        elif inside and words[0].startswith("+") and lines:
            lines[-1] += [words[0][1:]] + words[1:]
        elif inside:
            lines.append(words)
    found = {kind: [] for kind in wanted_devices}
    for words in lines:
        if not words[0].lower().startswith("x") or len(words) < 6:
            continue
        drain, gate, source, model = words[1], words[2], words[3], words[5]
        for kind, (wanted, gate_net, channel) in wanted_devices.items():
            if model == wanted and gate == gate_net and {drain, source} == channel:
                found[kind].append((words[0].lower(), model))
    for kind, fingers in found.items():
        if not fingers:
            raise SpiceError(f"no output {kind.upper()} in {cell} of the netlist")
    return found


def control(fingers):
    probes = {kind: [f"@n.{OUTPUT}.{name}.n{model}[ids]" for name, model in names] for kind, names in fingers.items()}
    lines = [".control", "set num_threads=1", "save i(vdd) " + " ".join(sum(probes.values(), [])), "tran 10n 20u"]
    for kind, names in probes.items():
        for index, probe in enumerate(names):
            lines.append(f"meas tran i{kind}{index} avg {probe} from=15u to=20u")
        lines.append(f"let i{kind} = " + " + ".join(f"abs(i{kind}{index})" for index in range(len(names))))
    lines += ["let iq_ua = 0.5*(ipmos + inmos)*1e6", "print ipmos inmos iq_ua", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def idle_current(header, netlist, folder, name, idle=IDLE, cell="gb_out", flavour="hv"):
    title, body = idle.read_text().replace("$ROOT", str(Path.cwd())).split("\n", 1)
    circuit = body[:body.index(".control")]
    fingers = output_fingers(netlist, cell, devices(flavour))
    deck = f"{title}, {name}\n" + header + "\n" + netlist + "\n" + circuit + control(fingers)
    figures = run(deck, folder, name)
    for needed in ("ipmos", "inmos", "iq_ua"):
        if needed not in figures:
            raise SpiceError(f"{name}: no '{needed} = number' in the log")
    if figures["iq_ua"] <= 0:
        raise SpiceError(f"{name}: quiescent current {figures['iq_ua']} uA")
    return figures["iq_ua"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", type=Path, default=IDLE, help="idle bench whose circuit is simulated")
    parser.add_argument("--cell", default="gb_out", help="cell that holds the output devices")
    parser.add_argument("--flavour", default="hv", choices=("hv", "lv"), help="MOS flavour of the output devices")
    parser.add_argument("--limits", default="signoff/gigbuf.limits.toml", help="file whose tt corner is the typical one")
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    options = dict(idle=args.deck, cell=args.cell, flavour=args.flavour)
    try:
        corner = idle_current(header, netlist, folder, "iq_corner", **options)
        typical = idle_current(typical_header(header, args.limits), netlist, folder, "iq_typical", **options)
    except (SpiceError, OSError, KeyError) as error:
        print(f"iq: error: {error}", file=sys.stderr)
        return 1
    print(f"iq_ua = {corner:.6g}")
    print(f"iq_typical_ua = {typical:.6g}")
    print(f"iq_ratio = {corner / typical:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
