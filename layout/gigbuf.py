# gigbuf macro: the six drawn leaves in two rows around one wiring channel, written to build/gds
import argparse
import os

from shapes import LAND, Sheet, db, snap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
parser = argparse.ArgumentParser()
parser.add_argument("--gds", default=os.path.join(ROOT, "build", "gds", "gigbuf.gds"))
parser.add_argument("--png", default=os.path.join(ROOT, "doc", "gigbuf_layout.png"))
parser.add_argument("--leaves", default=os.path.join(ROOT, "build", "gds"))
arguments = parser.parse_args()

sheet = Sheet("gigbuf")
top, draw = sheet.top, sheet.draw


# channel tracks on Metal4, from the bottom; the supplies are wide

SUPPLY_WIDTH, SIGNAL_WIDTH, PITCH = 1.0, 0.4, 0.8
TRACKS = ["vss", "en", "swap", "rdy", "off", "offb", "hold", "holdb", "sw", "swb", "sela", "selab", "selb", "selbb",
          "ibias", "nsink", "ncas", "iabn", "iabp", "ptail", "pcas", "fold_a", "fold_b", "dion", "dio", "gn", "gp",
          "cn", "cp", "in", "out", "vdd"]
# the macro's own pins, at its left edge
PINS = ["vdd", "vss", "in", "out", "ibias", "swap", "en"]

CHANNEL_BOTTOM = 118.92
track_y, width = {}, {}
y = CHANNEL_BOTTOM + 1.6
for net in TRACKS:
    width[net] = SUPPLY_WIDTH if net in ("vdd", "vss") else SIGNAL_WIDTH
    if track_y:
        previous = width[TRACKS[len(track_y) - 1]]
        y += PITCH if width[net] == previous == SIGNAL_WIDTH else (width[net] + previous) / 2 + 0.5
    track_y[net] = snap(y)
CHANNEL_TOP = snap(y + SUPPLY_WIDTH / 2 + 0.8)


# leaves, each at a fixed place: its origin in the macro, and whether it is mirrored top to bottom

# The upper row meets the channel with its lower edge, the lower row with its upper edge. gb_tmctl is
# drawn for the lower row and mirrored into the upper one, where there is room for it.
UPPER = {"gb_core": (64.21, 149.92, False), "gb_abctl": (131.02, 147.42, False),
         "gb_out": (174.74, 147.42, False), "gb_tmctl": (287.01, 168.04, True)}
LOWER = {"gb_fold": (113.84, 1.02, False), "gb_bias": (230.45, 18.70, False)}
# leaf port to macro net, where the two differ
RENAME = {"gb_core": {"inp": "in", "inm": "out"}}


def leaf(name, x, y, mirrored, edge, upper):
    """Copy the leaf's GDS into this layout and place it; returns its outline and its port stubs as (net, x)."""
    source = db.Layout()
    source.read(os.path.join(arguments.leaves, f"{name}.gds"))
    cell = sheet.layout.create_cell(name)
    cell.copy_tree(source.top_cell())
    move = db.DTrans(db.DTrans.M0 if mirrored else db.DTrans.R0, db.DVector(x, y))
    top.insert(db.DCellInstArray(cell.cell_index(), move))
    placed = cell.dbbox().transformed(move)
    if abs((placed.bottom if upper else placed.top) - edge) > 0.001:
        raise SystemExit(f"gigbuf: {name} does not meet the channel at {edge} um")
    stubs = []
    for shape in cell.shapes(sheet.layout.layer(30, 25)).each():
        if shape.is_text():
            net = RENAME.get(name, {}).get(shape.text.string, shape.text.string)
            stubs.append((net, snap((move * db.DPoint(shape.dtext.x, shape.dtext.y)).x)))
    return placed, stubs


outlines, ends = {}, []
for name, (x, y, mirrored) in UPPER.items():
    outlines[name], stubs = leaf(name, x, y, mirrored, CHANNEL_TOP, True)
    ends += [(net, x_stub, True) for net, x_stub in stubs]
for name, (x, y, mirrored) in LOWER.items():
    outlines[name], stubs = leaf(name, x, y, mirrored, CHANNEL_BOTTOM, False)
    ends += [(net, x_stub, False) for net, x_stub in stubs]


# straps: Metal3 down from the upper row, Metal5 up from the lower row, each to its net's track

def cut(via, x, y, below, above):
    draw(via, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in (below, above):
        draw(metal, x - LAND, y - LAND, x + LAND, y + LAND)


reach = {net: [] for net in TRACKS}
for net, x, upper in ends:
    y = track_y[net]
    if upper:
        draw("Metal3", x - 0.19, y - 0.2, x + 0.19, CHANNEL_TOP)
        cut("Via3", x, y, "Metal3", "Metal4")
    else:
        foot = CHANNEL_BOTTOM + 0.6
        draw("Metal3", x - 0.19, CHANNEL_BOTTOM, x + 0.19, foot + 0.2)
        cut("Via3", x, foot, "Metal3", "Metal4")
        cut("Via4", x, foot, "Metal4", "Metal5")
        # the lone Metal4 landing is widened to meet the Metal4 minimum area
        draw("Metal4", x - 0.21, foot - 0.19, x + 0.21, foot + 0.19)
        draw("Metal5", x - 0.19, foot - 0.2, x + 0.19, y + 0.2)
        cut("Via4", x, y, "Metal4", "Metal5")
    reach[net].append(x)

for net in PINS:
    reach[net].append(0.0)
for net, xs in reach.items():
    if not xs:
        raise SystemExit(f"gigbuf: no leaf has a port on {net}")
    half = width[net] / 2
    draw("Metal4", min(xs) - (0 if net in PINS else 0.3), track_y[net] - half, max(xs) + 0.3, track_y[net] + half)
for net in PINS:
    sheet.label(net, "Metal4", 0.2, track_y[net])


# outline, with half a micron around the leaves; overlaps are left to the macro's DRC and LVS

extent = top.dbbox()
right, upper_top = snap(extent.right + 0.5), snap(extent.top + 0.5)
if extent.left < 0 or extent.bottom < 0.5:
    raise SystemExit(f"gigbuf: shapes below or left of the origin ({extent.left}, {extent.bottom})")
draw("prBoundary", 0.0, 0.0, right, upper_top)
print(f"gigbuf: {right:.2f} x {upper_top:.2f} um, {right * upper_top:.0f} um2, channel {CHANNEL_BOTTOM} to {CHANNEL_TOP}")

sheet.write(arguments.gds, arguments.png, width=640)
