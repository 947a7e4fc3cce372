# gb_core floorplan on the kit's sg13_hv PCells, written to build/gds with a preview in doc
import argparse
import os

from shapes import Sheet, db, snap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
parser = argparse.ArgumentParser()
parser.add_argument("--gds", default=os.path.join(ROOT, "build", "gds", "gb_core.gds"))
parser.add_argument("--png", default=os.path.join(ROOT, "doc", "gb_core_layout.png"))
arguments = parser.parse_args()

GAP = 0.5     # Activ to Activ inside a row
TRACK = 0.7   # Metal2 pitch in a gate channel
EDGE = 1.05   # Activ edge to the nearest channel track

sheet = Sheet("gb_core")
top = sheet.top
draw, device, activ = sheet.draw, sheet.device, sheet.activ
track, strap, riser, stack = sheet.track, sheet.strap, sheet.riser, sheet.stack
gate_line, tab, tie_dummy, label = sheet.gate_line, sheet.tab, sheet.tie_dummy, sheet.label


# placement

def row(cells, y):
    widths = [activ(cell).width() for cell in cells]
    x = -(sum(widths) + GAP * (len(cells) - 1)) / 2
    placed = []
    for cell, width in zip(cells, widths):
        placed.append(sheet.place(cell, x, y))
        x += width + GAP
    return placed


def tap(kind, width, y):
    return sheet.place(device(kind, f"{width:.2f}u", "1u"), -width / 2, y)


def channel(below, tracks):
    ys = [snap(below + EDGE + TRACK * k) for k in range(tracks)]
    return ys, snap(below + 2 * EDGE + TRACK * (tracks - 1))


def halves(placed, order):
    return ([unit for unit, half in zip(placed, order) if half == "A"],
            [unit for unit, half in zip(placed, order) if half == "B"])


# devices

pair_unit = device("pmosHV", "40u", "3u", 4)
pair_dummy = device("pmosHV", "10u", "3u")
mirror_unit = device("pmosHV", "28.5u", "4.275u", 3)
mirror_dummy = device("pmosHV", "9.5u", "4.275u")
tail_half = device("pmosHV", "48u", "2u", 6)
gate_n = device("nmosHV", "15u", "0.5u", 2)
gate_p = device("pmosHV", "16u", "0.5u", 2)
mirror_switch = device("pmosHV", "20u", "0.5u", 2)
cascode = device("pmosHV", "80u", "0.5u", 8)


# pair, ABBAABBA over BAABBAAB in the tail well

PAIR_ORDER = ["ABBAABBA", "BAABBAAB"]
pair = [row([pair_dummy] + [pair_unit] * 8 + [pair_dummy], 2.0)]
(ga_y, gb_y), above = channel(pair[0][1].activ.top, 2)
pair.append(row([pair_dummy] + [pair_unit] * 8 + [pair_dummy], above))
pair_width = snap(pair[0][-1].activ.right - pair[0][0].activ.left) + 2.0
pair_taps = [tap("ntap1", pair_width, 0.0), tap("ntap1", pair_width, pair[1][1].activ.top + 1.0)]


# gate switches, NMOS over a substrate tie, PMOS between the tail halves

substrate = tap("ptap1", 12.0, pair_taps[1].activ.top + 2.0)
gate_nmos = row([gate_n] * 4, substrate.activ.top + 1.5)
(ptail_y, *select_y), above = channel(gate_nmos[0].activ.top, 5)
SELECT = dict(zip(("sela", "selab", "selb", "selbb"), select_y))
gate_pmos = row([gate_p] * 4, above)
tail = [sheet.place(tail_half, -6.0 - activ(tail_half).width(), above), sheet.place(tail_half, 6.0, above)]
switch_top = max(placed.activ.top for placed in tail + gate_pmos)


# cascodes and mirror switches

casc_d, sad, sao, sbo, sbd, casc_o = row([cascode] + [mirror_switch] * 4 + [cascode], switch_top + 3.0)
(pcas_y, sw2_y, swb2_y), above = channel(casc_d.activ.top, 3)


# mirror, ABBAAB over BAABBA with dummies

MIRROR_ORDER = ["ABBAAB", "BAABBA"]
mirror = [row([mirror_dummy] + [mirror_unit] * 6 + [mirror_dummy], above)]
mirror.append(row([mirror_dummy] + [mirror_unit] * 6 + [mirror_dummy], mirror[0][1].activ.top + 3.0))
mirror_width = snap(mirror[0][-1].activ.right - mirror[0][0].activ.left)
vdd_taps = [tap("ntap1", mirror_width, y + 1.0) for y in (switch_top, mirror[0][1].activ.top)]


# wells, implant and thick oxide

pair_well = pair_taps[0].activ.enlarged(1.0, 1.0) + pair_taps[1].activ.enlarged(1.0, 1.0)
vdd_well = db.DBox(-mirror_width / 2 - 1.0, tail[0].activ.bottom - 1.0, mirror_width / 2 + 1.0, mirror[-1][1].activ.top + 1.0)
for well in (pair_well, vdd_well):
    draw("NWell", well.left, well.bottom, well.right, well.top)
for group in (*pair, tail, [casc_d, casc_o], *mirror):
    draw("pSD", group[0].activ.left - 0.18, min(p.activ.bottom for p in group) - 0.4,
         group[-1].activ.right + 0.18, max(p.activ.top for p in group) + 0.4)
oxide = top.dbbox().enlarged(0.5, 0.5)
draw("ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)


# Metal3 risers, the A side on the left

# Each riser x sits between source/drain strips, so its Via2 never lands on a strap's Via1.
VDD_X, TAIL_X, FOLD_X, SW_X = 21.7, 19.3, 15.3, 5.4
GA_X, IN_X, MA_X, DIO_X = 3.4, 0.84, 2.56, -9.48
rise = {net: [] for net in ("vdd", "tail", "fold_a", "fold_b", "ga", "gb", "inp", "inm", "ma", "mb", "dio")}
land = {"vdd": [t.activ.center().y for t in vdd_taps], "tail": [t.activ.center().y for t in pair_taps], "dio": []}


# pair wiring

gate_tabs = {"A": [], "B": []}
for placed, order, side in zip(pair, PAIR_ORDER, (+1, -1)):
    y = placed[0].activ.bottom
    units = placed[1:-1]
    a, b = halves(units, order)
    fold_a, tail_y, fold_b = y + 1.5, y + 5.0, y + 8.5
    track(fold_a, strap(a, (1, 3), fold_a) + [-FOLD_X])
    track(fold_b, strap(b, (1, 3), fold_b) + [FOLD_X])
    track(tail_y, strap(units, (0, 2, 4), tail_y) + strap([placed[0], placed[-1]], (0, 1), tail_y) + [-TAIL_X, TAIL_X])
    rise["fold_a"].append(fold_a)
    rise["fold_b"].append(fold_b)
    rise["tail"].append(tail_y)
    for unit, half in zip(units, order):
        gate_tabs[half].append(tab(gate_line(unit, side), side > 0, ga_y if half == "A" else gb_y))
    tie_dummy(placed[0], side)
    tie_dummy(placed[-1], side)
track(ga_y, gate_tabs["A"] + [-GA_X])
track(gb_y, gate_tabs["B"] + [GA_X])
rise["ga"].append(ga_y)
rise["gb"].append(gb_y)


# gate switch wiring, ga on the left and gb on the right

gate_tabs = {"ptail": [], "sela": [], "selab": [], "selb": [], "selbb": []}
for devices, gates, side in ((gate_nmos, ["sela", "selab", "selb", "selbb"], +1),
                             (gate_pmos, ["selab", "sela", "selbb", "selb"], -1)):
    y = devices[0].activ.bottom
    ga, inp, inm = y + 1.0, y + 2.5, y + 4.0
    track(ga, strap(devices[:2], (1,), ga) + [-GA_X])
    track(ga, strap(devices[2:], (1,), ga) + [GA_X])
    track(inp, strap(devices[1::2], (0, 2), inp) + [-IN_X])
    track(inm, strap(devices[0::2], (0, 2), inm) + [IN_X])
    for net, y_net in (("ga", ga), ("gb", ga), ("inp", inp), ("inm", inm)):
        rise[net].append(y_net)
    for placed, gate in zip(devices, gates):
        gate_tabs[gate].append(tab(gate_line(placed, side), side > 0, SELECT[gate]))
for placed in tail:
    gate_tabs["ptail"].append(tab(gate_line(placed, -1), False, ptail_y))
y = tail[0].activ.bottom
tail_y, vdd_y = y + 1.0, y + 7.0
track(tail_y, strap(tail[:1], (1, 3, 5), tail_y) + [-TAIL_X])
track(tail_y, strap(tail[1:], (1, 3, 5), tail_y) + [TAIL_X])
track(vdd_y, strap(tail, (0, 2, 4, 6), vdd_y) + [-VDD_X, VDD_X])
track(ptail_y, gate_tabs["ptail"])
select_x = {}
for net, y_net in SELECT.items():
    track(y_net, gate_tabs[net])
    select_x[net] = min(gate_tabs[net])
rise["tail"].append(tail_y)
rise["vdd"].append(vdd_y)


# cascode and mirror switch wiring

y = casc_d.activ.bottom
dio, ma, cpd, cp = y + 1.5, y + 3.5, y + 6.0, y + 8.5
track(dio, strap([casc_d], (1, 3, 5, 7), dio) + [DIO_X])
track(dio, strap([casc_o], (1, 3, 5, 7), dio))
track(ma, strap([sad, sao], (0, 2), ma) + [-MA_X])
track(ma, strap([sbo, sbd], (0, 2), ma) + [MA_X])
track(cpd, strap([casc_d], (0, 2, 4, 6, 8), cpd) + strap([sad, sbd], (1,), cpd))
track(cp, strap([sao, sbo], (1,), cp) + strap([casc_o], (0, 2, 4, 6, 8), cp))
gate_tabs = {"pcas": [], "sw": [], "swb": []}
for placed, gate in zip((casc_d, sad, sao, sbo, sbd, casc_o), ("pcas", "sw", "swb", "sw", "swb", "pcas")):
    gate_tabs[gate].append(tab(gate_line(placed, +1), True, {"pcas": pcas_y, "sw": sw2_y, "swb": swb2_y}[gate]))
track(pcas_y, gate_tabs["pcas"])
track(sw2_y, gate_tabs["sw"] + [-SW_X])
track(swb2_y, gate_tabs["swb"] + [SW_X])
for net, y_net in (("dio", dio), ("ma", ma), ("mb", ma)):
    rise[net].append(y_net)


# mirror wiring, unit gates on dio and dummies on vdd

for placed, order, side in zip(mirror, MIRROR_ORDER, (-1, +1)):
    y = placed[0].activ.bottom
    units = placed[1:-1]
    a, b = halves(units, order)
    ma_y, vdd_row, mb_y = y + 1.5, y + 5.0, y + 8.5
    track(ma_y, strap(a, (1, 3), ma_y) + [-MA_X])
    track(mb_y, strap(b, (1, 3), mb_y) + [MA_X])
    track(vdd_row, strap(units, (0, 2), vdd_row) + strap([placed[0], placed[-1]], (0, 1), vdd_row) + [-VDD_X, VDD_X])
    lines = [gate_line(unit, side) for unit in units]
    draw("Metal1", lines[0].left, lines[0].bottom, lines[-1].right, lines[-1].top)
    tie_dummy(placed[0], side)
    tie_dummy(placed[-1], side)
    rise["ma"].append(ma_y)
    rise["mb"].append(mb_y)
    rise["vdd"].append(vdd_row)
    land["dio"].append(lines[0].center().y)


# risers

for net, x in (("vdd", -VDD_X), ("vdd", VDD_X), ("tail", -TAIL_X), ("tail", TAIL_X), ("fold_a", -FOLD_X), ("fold_b", FOLD_X),
               ("ga", -GA_X), ("gb", GA_X), ("inp", -IN_X), ("inm", IN_X),
               ("ma", -MA_X), ("mb", MA_X), ("dio", DIO_X)):
    riser(x, rise[net], land.get(net, ()))


# ports, each on a Metal3 stub that ends below the cell, where the macro's channel meets it

supply = substrate.strips[0]
draw("Metal1", supply.left, supply.bottom, supply.right, supply.top)
for x in (supply.left + 0.3, supply.right - 0.3):
    sheet.via1(x, supply.center().y)
BOTTOM = snap(top.dbbox().bottom - 1.0)
# net: height of its Metal2 track, where the track ends now, and the stub's x
PORTS = {
    "fold_a": (pair[0][0].activ.bottom + 1.5, -FOLD_X, -26.0),
    "inp": (gate_nmos[1].activ.bottom + 2.5, -IN_X, -28.0),
    "sela": (SELECT["sela"], select_x["sela"], -30.0),
    "selab": (SELECT["selab"], select_x["selab"], -32.0),
    "sw": (sw2_y, -SW_X, -34.0),
    "dio": (dio, DIO_X, -36.0),
    "pcas": (pcas_y, 0.0, -38.0),
    "vss": (supply.center().y, supply.left + 0.3, -40.0),
    "vdd": (vdd_y, -VDD_X, -42.0),
    "fold_b": (pair[0][0].activ.bottom + 8.5, FOLD_X, 26.0),
    "inm": (gate_nmos[0].activ.bottom + 4.0, IN_X, 28.0),
    "selb": (SELECT["selb"], select_x["selb"], 30.0),
    "selbb": (SELECT["selbb"], select_x["selbb"], 32.0),
    "swb": (swb2_y, SW_X, 34.0),
    "gp": (dio, casc_o.x(7), 36.0),
    "cp": (cp, casc_o.x(8), 38.0),
    "ptail": (ptail_y, 0.0, 40.0),
    "vss ": (supply.center().y, supply.right - 0.3, 42.0),
    "vdd ": (vdd_y, VDD_X, 44.0),
}
for net, (y, end, x) in PORTS.items():
    track(y, [end, x])
    sheet.via2(x, y)
    draw("Metal3", x - 0.19, BOTTOM, x + 0.19, y + 0.2)
    label(net.strip(), "Metal3", x, BOTTOM + 0.5)


# GDS and picture

sheet.write(arguments.gds, arguments.png)
