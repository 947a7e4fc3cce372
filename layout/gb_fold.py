# gb_fold floorplan on the kit's sg13_hv PCells, written to build/gds with a preview in doc
import argparse
import os

from shapes import Sheet, snap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
parser = argparse.ArgumentParser()
parser.add_argument("--gds", default=os.path.join(ROOT, "build", "gds", "gb_fold.gds"))
parser.add_argument("--png", default=os.path.join(ROOT, "doc", "gb_fold_layout.png"))
arguments = parser.parse_args()

GAP = 0.3      # Activ to Activ inside a row
SHARED = 0.8   # between the two rows of a pair, which share one gate bar
FACING = 0.6   # between rows that face each other with bare gate ends
CLEAR = 0.45   # substrate tie to the rows on either side
STUB = 1.0     # port stubs past every other shape on the upper edge

sheet = Sheet("gb_fold")
top = sheet.top
draw, device, activ = sheet.draw, sheet.device, sheet.activ
track, strap, riser = sheet.track, sheet.strap, sheet.riser
gate_line, tie_dummy, label = sheet.gate_line, sheet.tie_dummy, sheet.label


# placement

def row(cells, y, gap=GAP):
    widths = [activ(cell).width() for cell in cells]
    x = -(sum(widths) + gap * (len(cells) - 1)) / 2
    placed = []
    for cell, width in zip(cells, widths):
        placed.append(sheet.place(cell, x, y))
        x += width + gap
    return placed


def tap(left, right, y):
    return sheet.place(device("ptap1", f"{right - left:.2f}u", "0.3u"), left, y)


def halves(placed, order):
    return ([unit for unit, half in zip(placed, order) if half == "A"],
            [unit for unit, half in zip(placed, order) if half == "B"])


# devices

sink_unit = device("nmosHV", "32u", "12u", 4)
sink_dummy = device("nmosHV", "8u", "12u")
switch = device("nmosHV", "20u", "0.5u", 2)
cascode = device("nmosHV", "80u", "0.5u", 8)


# sinks, six pairs of rows, ABBA over BAAB with dummies at the row ends

# The upper row of a pair sits SHARED above the lower one, so its gate ends land on the lower
# row's gate bar. A substrate tie between two pairs reaches both within 17.3 um (LU.b).
SINK_ORDER = ["ABBA", "BAAB"]
SINK_ROW = [sink_dummy] + [sink_unit] * 4 + [sink_dummy]
pairs, ties = [], []
y = 0.0
for group in range(3):
    for half in range(2):
        lower = row(SINK_ROW, y)
        upper = row(SINK_ROW, lower[0].activ.top + SHARED)
        pairs.append((lower, upper))
        y = upper[0].activ.top
        if half == 0:
            ties.append(tap(lower[0].activ.left, lower[-1].activ.right, y + CLEAR))
            y = ties[-1].activ.top + CLEAR
    y += FACING
sink_left, sink_right = pairs[0][0][0].activ.left, pairs[0][0][-1].activ.right


# cascodes and swap switches on top, with substrate ties beside them

# The wider gap keeps the two fold tracks, which end over the middle switches, apart (M2.b).
casc_d, sad, sao, sbo, sbd, casc_o = row([cascode] + [switch] * 4 + [cascode], y, 0.5)
ties.append(tap(sink_left, casc_d.activ.left - 1.0, y))
ties.append(tap(casc_o.activ.right + 1.0, sink_right, y))


# Metal3 risers, the A side on the left

# Risers over the sinks sit on gates, well clear of any source/drain strip, so no Via2 lands on a Via1.
VSS_X, NSINK_X, FOLD_X = 107.2, 18.0, 15.5
rise = {net: [] for net in ("vss", "fold_a", "fold_b")}
land = {"vss": [tie.activ.center().y for tie in ties], "nsink": []}


# sink wiring, each fold track next to its pair's gate bar in one row and away from it in the other

for lower, upper in pairs:
    for placed, order in ((lower, SINK_ORDER[0]), (upper, SINK_ORDER[1])):
        y = placed[0].activ.bottom
        units, dummies = placed[1:-1], [placed[0], placed[-1]]
        a, b = halves(units, order)
        fold_a, vss_y, fold_b = y + 1.5, y + 4.0, y + 6.5
        track(fold_a, strap(a, (1, 3), fold_a) + [-FOLD_X])
        track(fold_b, strap(b, (1, 3), fold_b) + [FOLD_X])
        track(vss_y, strap(units, (0, 2, 4), vss_y) + strap(dummies, (0, 1), vss_y) + [-VSS_X, VSS_X])
        rise["fold_a"].append(fold_a)
        rise["fold_b"].append(fold_b)
        rise["vss"].append(vss_y)
    lines = [gate_line(unit, +1) for unit in lower[1:-1]]
    draw("Metal1", lines[0].left, lines[0].bottom, lines[-1].right, lines[-1].top)
    land["nsink"].append(lines[0].center().y)
    tie_dummy(lower[0], +1)
    tie_dummy(lower[-1], +1)


# cascode and switch wiring

y = casc_d.activ.bottom
drain, fold, cnd, cn, ncas_y, sw_y, swb_y = (y + 1.0, y + 2.4, y + 3.8, y + 5.2, y + 6.6, y + 7.8, y + 9.0)
DION_X = snap(casc_d.gates[3].center().x)
GN_X, CN_X = -DION_X, snap(casc_o.gates[-1].center().x)
track(drain, strap([casc_d], (1, 3, 5, 7), drain) + [DION_X])
track(drain, strap([casc_o], (1, 3, 5, 7), drain) + [GN_X])
track(fold, strap([sad, sao], (0, 2), fold) + [-FOLD_X])
track(fold, strap([sbo, sbd], (0, 2), fold) + [FOLD_X])
track(cnd, strap([casc_d], (0, 2, 4, 6, 8), cnd) + strap([sad, sbd], (1,), cnd))
track(cn, strap([sao, sbo], (1,), cn) + strap([casc_o], (0, 2, 4, 6, 8), cn) + [CN_X])
rise["fold_a"].append(fold)
rise["fold_b"].append(fold)


# Each gate line takes a riser over one of its own gates, counted from the cell's edge, so the
# right half mirrors the left. The riser drops to its gate track and goes on up as a port stub.
gate_tracks = {"ncas": ncas_y, "sw": sw_y, "swb": swb_y}
gate_risers = {net: [] for net in gate_tracks}
for placed, gate, k in ((casc_d, "ncas", 6), (sad, "sw", 0), (sao, "swb", 0),
                        (sbo, "sw", 0), (sbd, "swb", 0), (casc_o, "ncas", 6)):
    gates = placed.gates if placed.activ.center().x < 0 else placed.gates[::-1]
    x = snap(gates[k].center().x)
    line = gate_line(placed, +1)
    riser(x, [gate_tracks[gate]], [line.center().y])
    gate_risers[gate].append((x, gate_tracks[gate]))
for net, y_net in gate_tracks.items():
    track(y_net, [x for x, _ in gate_risers[net]])


# risers

for net, x in (("vss", -VSS_X), ("vss", VSS_X), ("fold_a", -FOLD_X), ("fold_b", FOLD_X)):
    riser(x, rise[net], land.get(net, ()))
for x in (-NSINK_X, NSINK_X):
    riser(x, [], land["nsink"])
for x, y_net in ((DION_X, drain), (GN_X, drain), (CN_X, cn)):
    riser(x, [y_net])


# thick oxide

oxide = top.dbbox()
draw("ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)


# port stubs on the upper edge

edge = snap(oxide.top + STUB)
stubs = [("vss", -VSS_X, rise["vss"][0]), ("vss", VSS_X, rise["vss"][0]),
         ("nsink", -NSINK_X, land["nsink"][0]), ("nsink", NSINK_X, land["nsink"][0]),
         ("fold_a", -FOLD_X, rise["fold_a"][0]), ("fold_b", FOLD_X, rise["fold_b"][0]),
         ("dion", DION_X, drain), ("gn", GN_X, drain), ("cn", CN_X, cn)]
stubs += [(net, x, y_net) for net, risers in gate_risers.items() for x, y_net in risers]
for net, x, bottom in stubs:
    draw("Metal3", x - 0.19, bottom - 0.2, x + 0.19, edge)
    label(net, "Metal3", x, edge - 0.5)


# GDS and picture

sheet.write(arguments.gds, arguments.png)
