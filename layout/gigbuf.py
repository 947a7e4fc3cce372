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

SUPPLY_WIDTH, SIGNAL_WIDTH, PITCH = 1.2, 0.4, 0.9
TRACKS = ["vss", "en", "swap", "rdy", "off", "offb", "hold", "holdb", "sw", "swb", "sela", "selab", "selb", "selbb",
          "ibias", "nsink", "ncas", "iabn", "iabp", "ptail", "pcas", "fold_a", "fold_b", "dion", "dio", "gn", "gp",
          "cn", "cp", "in", "out", "vdd"]
# the macro's own pins, at its left edge
PINS = ["vdd", "vss", "in", "out", "ibias", "swap", "en"]

CHANNEL_BOTTOM = 0.0
track_y = {}
y = CHANNEL_BOTTOM + 2.0
for net in TRACKS:
    width = SUPPLY_WIDTH if net in ("vdd", "vss") else SIGNAL_WIDTH
    if track_y:
        y += PITCH if width == SIGNAL_WIDTH and previous == SIGNAL_WIDTH else (width + previous) / 2 + 0.5
    track_y[net] = snap(y)
    previous = width
CHANNEL_TOP = snap(y + SUPPLY_WIDTH / 2 + 0.8)


# leaves, each at a fixed place: the lower left corner of its outline, in the macro's coordinates

# The upper row meets the channel with its lower edge, the lower row with its upper edge.
UPPER = {"gb_core": 2.0, "gb_abctl": 135.0, "gb_out": 160.0}
LOWER = {"gb_fold": 2.0, "gb_bias": 210.0, "gb_tmctl": 290.0}
# leaf port to macro net, where the two differ
RENAME = {"gb_core": {"inp": "in", "inm": "out"}}


def leaf(name, x, edge, upper):
    """Copy the leaf's GDS into this layout and place it; returns its port stubs as (net, x, end y)."""
    source = db.Layout()
    source.read(os.path.join(arguments.leaves, f"{name}.gds"))
    cell = sheet.layout.create_cell(name)
    cell.copy_tree(source.top_cell())
    box = cell.dbbox()
    move = db.DTrans(snap(x - box.left), snap(edge - (box.bottom if upper else box.top)))
    top.insert(db.DCellInstArray(cell.cell_index(), move))
    placed = box.transformed(move)
    stubs = []
    for shape in cell.shapes(sheet.layout.layer(30, 25)).each():
        if shape.is_text():
            net = RENAME.get(name, {}).get(shape.text.string, shape.text.string)
            at = move * db.DPoint(shape.dtext.x, shape.dtext.y)
            stubs.append((net, snap(at.x), placed.bottom if upper else placed.top))
    return placed, stubs


outlines, ends = {}, []
for name, x in UPPER.items():
    outlines[name], stubs = leaf(name, x, CHANNEL_TOP, True)
    ends += [(net, x_stub, True) for net, x_stub, _ in stubs]
for name, x in LOWER.items():
    outlines[name], stubs = leaf(name, x, CHANNEL_BOTTOM, False)
    ends += [(net, x_stub, False) for net, x_stub, _ in stubs]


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
    half = (SUPPLY_WIDTH if net in ("vdd", "vss") else SIGNAL_WIDTH) / 2
    draw("Metal4", min(xs) - (0 if net in PINS else 0.3), track_y[net] - half, max(xs) + 0.3, track_y[net] + half)
for net in PINS:
    sheet.label(net, "Metal4", 0.2, track_y[net])


# outline, checked against the leaves

right = max(box.right for box in outlines.values()) + 2.0
upper_top = max(outlines[name].top for name in UPPER) + 2.0
lower_bottom = min(outlines[name].bottom for name in LOWER) - 2.0
names = list(outlines)
for i, first in enumerate(names):
    for second in names[i + 1:]:
        if outlines[first].enlarged(1.5, 1.5).overlaps(outlines[second]):
            raise SystemExit(f"gigbuf: {first} and {second} are closer than 3 um")
draw("prBoundary", 0.0, lower_bottom, right, upper_top)
print(f"gigbuf: {right:.2f} x {upper_top - lower_bottom:.2f} um, {right * (upper_top - lower_bottom):.0f} um2")

sheet.write(arguments.gds, arguments.png, width=640)
