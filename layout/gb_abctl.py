# gb_abctl floorplan: floating pair and floating source in common centroid, the translinear stacks on the right edge
import argparse
import os

from shapes import Sheet, snap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
parser = argparse.ArgumentParser()
parser.add_argument("--gds", default=os.path.join(ROOT, "build", "gds", "gb_abctl.gds"))
parser.add_argument("--png", default=os.path.join(ROOT, "doc", "gb_abctl_layout.png"))
arguments = parser.parse_args()

FLOOR = 1.2     # lowest edge of everything but the port stubs
GAP = 0.5       # Activ to Activ inside a row
UNIT = 1.68     # unit pitch in both floating rows
# centres of the output NMOS and PMOS in gb_out, whose lower edge lies on ours in the macro
OUT_NMOS_Y, OUT_PMOS_Y = 8.8, 21.0

sheet = Sheet("gb_abctl")
draw, device, place = sheet.draw, sheet.device, sheet.place
track, strap, riser = sheet.track, sheet.strap, sheet.riser
gate_line, tab, tie_dummy, label = sheet.gate_line, sheet.tab, sheet.tie_dummy, sheet.label


def extend(placed, strip, y):
    """A source/drain strip carried in Metal1 past its Activ to height y."""
    box = placed.strips[strip]
    draw("Metal1", box.left, min(box.bottom, y), box.right, max(box.top, y))
    return placed.x(strip)


def diode(placed, strip, line):
    """The gate line joined to one source/drain strip over the Activ's upper edge."""
    box = placed.strips[strip]
    draw("Metal1", min(line.left, box.left), line.bottom, max(line.right, box.right), line.top)
    draw("Metal1", box.left, placed.activ.top - 0.1, box.right, line.top)


def port(net, x, ys, width=0.38):
    """A Metal3 riser from its tracks down to the lower edge, labelled at its end."""
    riser(x, ys)
    draw("Metal3", x - width / 2, 0.0, x + width / 2, max(ys) + 0.2)
    label(net, "Metal3", x, 0.5)


# floating rows, A the floating pair and B the floating source, dummies at both ends
# Five units a side cannot be mirror images in one row, so the PMOS row keeps a dummy in
# its middle and places the units so that both devices have their centroid on it.

ROW_N, ROW_P = OUT_NMOS_Y - 0.5, OUT_PMOS_Y - 1.0
NMOS_ORDER = "DBABBABBABBABBABD"
PMOS_ORDER = "DABABBDABAABD"
X0 = 4.0
nmos_unit, pmos_unit = device("nmosHV", "1u", "0.5u"), device("pmosHV", "2u", "0.5u")
row_n = [place(nmos_unit, X0 + UNIT * k, ROW_N) for k in range(len(NMOS_ORDER))]
shift = (len(NMOS_ORDER) - len(PMOS_ORDER)) // 2
row_p = [place(pmos_unit, X0 + UNIT * (k + shift), ROW_P) for k in range(len(PMOS_ORDER))]


# translinear stacks on the right edge, each centred on the output device it copies

STACK_X = row_n[-1].activ.right + 4.0
sn2 = place(device("nmosHV", "2u", "0.5u", 2), STACK_X, ROW_N)
sn1 = place(device("nmosHV", "7u", "0.5u"), sn2.activ.right + GAP, OUT_NMOS_Y - 3.5)
sp2 = place(device("pmosHV", "4u", "0.5u", 2), STACK_X, ROW_P)
sp1 = place(device("pmosHV", "3.5u", "0.5u"), sp2.activ.right + GAP, OUT_PMOS_Y - 1.75)


# ties

LEFT, RIGHT = 0.2, sn1.activ.right
substrate = place(device("ptap1", f"{RIGHT - LEFT:.2f}u", "1u"), LEFT, 2.0)
well_left = row_p[0].activ.left - 0.5
well_tie = place(device("ntap1", f"{sp1.activ.right - well_left:.2f}u", "1u"), well_left, 24.2)
VSS_Y, VDD_Y = substrate.activ.center().y, well_tie.activ.center().y


# port stubs: supplies at both ends, signals over the rows
# The signal stubs stand alternately over a unit's gate and over the gap between two units,
# 2.52 um apart, so none of their Via2 lands on a strip's Via1.

VDD_LEFT, VSS_LEFT = 0.6, 2.6
VSS_RIGHT, VDD_RIGHT = row_n[-1].activ.right + 1.0, row_n[-1].activ.right + 3.0
SIGNAL = ["dion", "dio", "iabp", "iabn", "gn", "gp"]
signal_x = {net: snap(X0 + 0.59 + 2.52 * (k + 3)) for k, net in enumerate(SIGNAL)}


# NMOS row: A is XMabn (gn to gp), B is XMfn (dion to dio)

TRACK_N = {"gp": 7.5, "gn": 6.8, "dio": 6.1, "dion": 5.4}
NETS_N = {"A": ("gn", "gp"), "B": ("dion", "dio")}
IABN_Y, XN_Y = 10.6, OUT_NMOS_Y
strips = {net: [] for net in TRACK_N}
for placed, kind in zip(row_n, NMOS_ORDER):
    if kind == "D":
        tie_dummy(placed, +1)
        for strip in (0, 1):
            extend(placed, strip, substrate.strips[0].top)
        continue
    for strip, net in enumerate(NETS_N[kind]):
        strips[net].append(extend(placed, strip, TRACK_N[net]))
for net, xs in strips.items():
    for x in xs:
        sheet.via1(x, TRACK_N[net])
    track(TRACK_N[net], xs + [signal_x[net]])
units = [placed for placed, kind in zip(row_n, NMOS_ORDER) if kind != "D"]
lines = [gate_line(unit, +1) for unit in units]
draw("Metal1", lines[0].left, lines[0].bottom, lines[-1].right, lines[-1].top)
iabn_tabs = [tab(lines[0], True, IABN_Y), tab(lines[-1], True, IABN_Y)]


# NMOS stack: XMsn1 diode on vss, XMsn2 diode on iabn above it

line = gate_line(sn2, +1)
diode(sn2, 1, line)
iabn_tabs.append(tab(line, True, IABN_Y))
track(IABN_Y, iabn_tabs + [signal_x["iabn"]])
diode(sn1, 1, gate_line(sn1, +1))
track(XN_Y, strap([sn2], (0, 2), XN_Y) + strap([sn1], (1,), XN_Y))
extend(sn1, 0, substrate.strips[0].top)


# PMOS row: A is XMabp (gp to gn), B is XMfp (dio to dion)

TRACK_P = {"gp": 19.2, "gn": 18.5, "dio": 17.8, "dion": 17.1}
NETS_P = {"A": ("gp", "gn"), "B": ("dio", "dion")}
IABP_Y, XP_Y = 23.3, OUT_PMOS_Y
strips = {net: [] for net in TRACK_P}
for placed, kind in zip(row_p, PMOS_ORDER):
    if kind == "D":
        tie_dummy(placed, +1)
        extend(placed, 0, well_tie.strips[0].bottom)
        continue
    for strip, net in enumerate(NETS_P[kind]):
        strips[net].append(extend(placed, strip, TRACK_P[net]))
for net, xs in strips.items():
    for x in xs:
        sheet.via1(x, TRACK_P[net])
    track(TRACK_P[net], xs + [signal_x[net]])
middle = PMOS_ORDER.index("D", 1)
iabp_tabs = []
for group in (row_p[1:middle], row_p[middle + 1:-1]):
    lines = [gate_line(unit, +1) for unit in group]
    draw("Metal1", lines[0].left, lines[0].bottom, lines[-1].right, lines[-1].top)
    iabp_tabs += [tab(lines[0], True, IABP_Y), tab(lines[-1], True, IABP_Y)]


# PMOS stack: XMsp1 diode on vdd, XMsp2 diode on iabp above it

line = gate_line(sp2, +1)
diode(sp2, 1, line)
iabp_tabs.append(tab(line, True, IABP_Y))
track(IABP_Y, iabp_tabs + [signal_x["iabp"]])
diode(sp1, 1, gate_line(sp1, +1))
track(XP_Y, strap([sp2], (0, 2), XP_Y) + strap([sp1], (1,), XP_Y))
extend(sp1, 0, well_tie.strips[0].bottom)


# supply tracks on the ties

for tie, y in ((substrate, VSS_Y), (well_tie, VDD_Y)):
    box = tie.strips[0]
    xs = [snap(box.left + 0.3 + k) for k in range(int(box.width() - 0.6) + 1)]
    for x in xs:
        sheet.via1(x, y)
    track(y, xs + ([VSS_LEFT, VSS_RIGHT] if tie is substrate else [VDD_LEFT, VDD_RIGHT]))


# wells, implant and thick oxide

well_right = sp1.activ.right + 0.62
draw("NWell", well_left - 0.62, sp1.activ.bottom - 0.62, well_right, well_tie.activ.top + 0.62)
draw("pSD", row_p[0].activ.left - 0.18, sp1.activ.bottom - 0.4, sp1.activ.right + 0.18, sp1.activ.top + 0.4)
draw("ThickGateOx", LEFT - 0.3, FLOOR, well_right + 0.3, well_tie.activ.top + 1.0)


# port stubs

port("vdd", VDD_LEFT, [VDD_Y], width=0.8)
port("vss", VSS_LEFT, [VSS_Y], width=0.8)
port("dion", signal_x["dion"], [TRACK_N["dion"], TRACK_P["dion"]])
port("dio", signal_x["dio"], [TRACK_N["dio"], TRACK_P["dio"]])
port("iabn", signal_x["iabn"], [IABN_Y])
port("iabp", signal_x["iabp"], [IABP_Y])
port("gn", signal_x["gn"], [TRACK_N["gn"], TRACK_P["gn"]])
port("gp", signal_x["gp"], [TRACK_N["gp"], TRACK_P["gp"]])
port("vss", VSS_RIGHT, [VSS_Y], width=0.8)
port("vdd", VDD_RIGHT, [VDD_Y], width=0.8)


# GDS and picture

sheet.write(arguments.gds, arguments.png)
