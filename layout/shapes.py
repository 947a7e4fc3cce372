"""Shapes that every drawn block of gigbuf shares: the layer table, vias, straps, gate lines and pin labels.

Each block's own script decides where every device and wire goes, at coordinates of its own.
Nothing here places or routes: a Sheet only draws the shape it is asked for, where it is asked.
Run the scripts with $PYTHON_EXE, whose klayout module has the kit's PCells.
"""
import atexit
import os
import shutil
import sys
import tempfile

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

# The kit's PCell library writes its preprocessed modules under fixed names in the temporary folder
# and removes them again, so two scripts importing it at once (fault builds run side by side) break
# each other. Each run gets a temporary folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="pycells-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db  # noqa: E402
import klayout.lay as lay  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
          "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
          "TopVia1": (125, 0), "TopMetal1": (126, 0), "MIM": (36, 0), "Vmim": (129, 0),
          "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0), "prBoundary": (189, 0)}
# pins are datatype 2 of a metal, with their text on datatype 25
PINS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126}
PICTURE = ["Activ", "GatPoly", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Metal4", "Metal5", "MIM", "TopMetal1",
           "NWell"]
# a via cut, and half the side of the square metal landing around it (0.05 um enclosure all round)
CUT, LAND = 0.19, 0.145
# the via cut joining each metal to the one above
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
ABOVE = {"Metal1": "Metal2", "Metal2": "Metal3", "Metal3": "Metal4", "Metal4": "Metal5"}


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


class Placed:
    """A PCell instance with its Activ, source/drain strips and gates in top-cell coordinates."""

    def __init__(self, sheet, cell, x, y):
        own = sheet.activ(cell)
        move = db.DTrans(snap(x - own.left), snap(y - own.bottom))
        sheet.top.insert(db.DCellInstArray(cell.cell_index(), move))
        self.activ = own.transformed(move)
        self.strips = [b.transformed(move) for b in sheet.shapes(cell, "Metal1")]
        self.gates = [b.transformed(move) for b in sheet.shapes(cell, "GatPoly")]

    def x(self, strip):
        return snap(self.strips[strip].center().x)


class Sheet:
    """One block's layout: its top cell, and the shapes drawn into it."""

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

    def draw(self, name, left, bottom, right, top_):
        self.top.shapes(self.layer[name]).insert(db.DBox(snap(left), snap(bottom), snap(right), snap(top_)))

    # devices

    def device(self, kind, w, l, ng=1, **more):
        return self.layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": ng, **more})

    def shapes(self, cell, name):
        boxes = (shape.dbox for shape in cell.shapes(self.layer[name]).each() if shape.is_box())
        return sorted(boxes, key=lambda b: (b.left, b.bottom))

    def activ(self, cell):
        return max(self.shapes(cell, "Activ"), key=lambda b: b.area())

    def place(self, cell, x, y):
        """The cell with its Activ's lower left corner at (x, y)."""
        return Placed(self, cell, x, y)

    # vias

    def via(self, metal, x, y):
        """One cut from metal to the metal above, with a landing on both."""
        self.draw(VIAS[metal], x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        for name in (metal, ABOVE[metal]):
            self.draw(name, x - LAND, y - LAND, x + LAND, y + LAND)

    def via1(self, x, y):
        self.via("Metal1", x, y)

    def via2(self, x, y):
        self.via("Metal2", x, y)

    def stack(self, x, y):
        # The lone Metal2 landing is widened to meet the Metal2 minimum area.
        self.via1(x, y)
        self.via2(x, y)
        self.draw("Metal2", x - 0.21, y - 0.19, x + 0.21, y + 0.19)

    # straps

    def track(self, y, xs, metal="Metal2"):
        """A horizontal strap from the leftmost to the rightmost x."""
        self.draw(metal, min(xs) - 0.2, y - 0.19, max(xs) + 0.2, y + 0.19)

    def strap(self, devices, strips, y):
        """Via1 on the given source/drain strips of each device at height y; returns their x."""
        xs = [placed.x(strip) for placed in devices for strip in strips]
        for x in xs:
            self.via1(x, y)
        return xs

    def riser(self, x, ys, stacked=()):
        """A vertical Metal3 strap at x, landing on Metal2 at each y and on Metal1 at each stacked y."""
        for y in ys:
            self.via2(x, y)
        for y in stacked:
            self.stack(x, y)
        every = list(ys) + list(stacked)
        self.draw("Metal3", x - 0.19, min(every) - 0.2, x + 0.19, max(every) + 0.2)

    def gate_line(self, placed, side):
        """Poly bar over the gate ends on one side (+1 above, -1 below), contacted to a Metal1 line."""
        edge = placed.activ.top if side > 0 else placed.activ.bottom

        def band(near, far):
            return sorted((edge + side * near, edge + side * far))

        left, right = placed.gates[0].left, placed.gates[-1].right
        low, high = band(0.10, 0.70)
        self.draw("GatPoly", left, low, right, high)
        count = int(round((right - left - 0.30) / 0.36, 6)) + 1
        start = snap(left + (right - left - 0.36 * (count - 1) - 0.16) / 2)
        low, high = band(0.32, 0.48)
        for k in range(count):
            self.draw("Cont", start + 0.36 * k, low, start + 0.36 * k + 0.16, high)
        low, high = band(0.25, 0.55)
        line = db.DBox(snap(start - 0.05), snap(low), snap(start + 0.36 * (count - 1) + 0.21), snap(high))
        self.draw("Metal1", line.left, line.bottom, line.right, line.top)
        return line

    def tab(self, line, outer, y):
        """A Metal1 tab from a gate line to a Via1 at height y, at the line's outer or inner end.

        Lower rows tab from the outer end of a gate line and upper rows from the inner end, so tabs facing
        each other across a channel never meet and both halves of a block centred on x = 0 stay mirror images.
        """
        x = snap(line.left + LAND) if (line.center().x < 0) == outer else snap(line.right - LAND)
        middle = line.center().y
        self.draw("Metal1", x - LAND, min(middle, y) - LAND, x + LAND, max(middle, y) + LAND)
        self.via1(x, y)
        return x

    def tie_dummy(self, placed, side):
        """A dummy's gate line joined to all its source/drain strips."""
        line = self.gate_line(placed, side)
        edge = placed.activ.top if side > 0 else placed.activ.bottom
        middle = line.center().y
        self.draw("Metal1", placed.strips[0].left, line.bottom, placed.strips[-1].right, line.top)
        for strip in placed.strips:
            self.draw("Metal1", strip.left, min(edge, middle), strip.right, max(edge, middle))

    def label(self, net, metal, x, y):
        number = PINS[metal]
        self.top.shapes(self.layout.layer(number, 2)).insert(
            db.DBox(snap(x - 0.15), snap(y - 0.15), snap(x + 0.15), snap(y + 0.15)))
        self.top.shapes(self.layout.layer(number, 25)).insert(db.DText(net, db.DTrans(snap(x), snap(y))))

    # output

    def write(self, gds, png, width=480):
        """The GDS, and a picture of the drawn layers for the docs."""
        os.makedirs(os.path.dirname(os.path.abspath(gds)), exist_ok=True)
        self.layout.write(gds)
        view = lay.LayoutView()
        view.load_layout(gds, "sg13g2")
        view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
        shown = {LAYERS[name] for name in PICTURE}
        node = view.begin_layers()
        while not node.at_end():
            node.current().visible = (node.current().source_layer, node.current().source_datatype) in shown
            node.next()
        view.set_config("grid-visible", "false")
        view.max_hier()
        view.zoom_fit()
        extent = self.top.dbbox()
        view.save_image(png, width, round(width * extent.height() / extent.width()))
