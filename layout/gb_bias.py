# gb_bias floorplan on the kit's sg13_hv PCells, written to build/gds with a preview in doc
import argparse
import os

from shapes import Sheet, db, snap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
parser = argparse.ArgumentParser()
parser.add_argument("--gds", default=os.path.join(ROOT, "build", "gds", "gb_bias.gds"))
parser.add_argument("--png", default=os.path.join(ROOT, "doc", "gb_bias_layout.png"))
arguments = parser.parse_args()

GAP = 0.5          # Activ to Activ in the bench and PMOS rows
ARRAY_GAP = 0.3    # Activ to Activ in the sink array and the cascodes, so that seven sinks fit a row
LOGIC_GAP = 0.6    # Activ to Activ between small devices, room for the strip vias
# Sink rows sit one gate line apart. Rows 2 and 3 and rows 6 and 7 straddle the substrate ties and rows
# 4 and 5 the ready pull-downs, in gaps of the same height, so the array stays symmetric about its centre.
ARRAY_ROWS = (0.0, 9.1, 19.8, 28.9, 39.6, 48.7, 59.4, 68.5)
TIE_Y, PULL_Y, BENCH_Y, P_Y = (18.2, 57.8), 38.48, 79.2, 88.8
PREF_UNITS = 2    # XMpref, 8/2 um units at the left end of the PMOS row

# Metal3 risers. The sink array's nets rise over its middle columns, the only ones both short rows have.
RISER = {"iabn": 6.0, "ptail": 12.0, "ncas": 26.0, "nrep": 30.0, "rdym": 31.0, "hold": 36.0, "nsink": 41.5,
         "nsrep": 43.0, "pcas": 45.0, "rdyc": 47.0, "iabp": 49.0, "ibias": 57.0, "off": 60.0, "rdyp": 64.6,
         "det": 66.6, "rdyb": 71.9, "offb": 73.5, "rdy": 76.0, "holdb": 78.5}
VSS_X, VDD_X = (0.6, 91.0), (2.6, 93.2)
# short risers that join the PMOS island to the lines of the rows around it, with no stub of their own
JUMPER = {"iabp": 84.0, "pcas": 86.5}

sheet = Sheet("gb_bias")
top = sheet.top
draw, device, activ = sheet.draw, sheet.device, sheet.activ
track, riser, via1 = sheet.track, sheet.riser, sheet.via1
gate_line, tie_dummy, label = sheet.gate_line, sheet.tie_dummy, sheet.label


# devices

sink_unit = device("nmosHV", "8u", "12u")
sink_dummy = device("nmosHV", "8u", "0.5u")
bench_unit = device("nmosHV", "8u", "6u")
bench_dummy = device("nmosHV", "8u", "2u")
cascode_unit = device("nmosHV", "8u", "0.5u")
cascode_bottom = device("nmosHV", "6.5u", "6u")
ramp_n = device("nmosHV", "10u", "20u")
ramp_p = device("pmosHV", "10u", "20u")
mirror_unit = device("pmosHV", "8u", "2u")
pcas_unit = device("pmosHV", "8u", "0.5u")
pcas_triode = device("pmosHV", "8u", "4u")
pull = device("nmosHV", "0.5u", "20u")
n_small = device("nmosHV", "2u", "0.5u")
n_wide = device("nmosHV", "4u", "0.5u")
n_narrow = device("nmosHV", "1u", "0.5u")
n_inverter = device("nmosHV", "1u", "1u")
p_small = device("pmosHV", "2u", "0.5u")
p_wide = device("pmosHV", "4u", "0.5u")
p_inverter = device("pmosHV", "2u", "1u")


# wiring records, Metal2 tracks by net and height and Metal3 risers by net and x

tracks = {}
lands = {}


def on_track(net, y, x):
    tracks.setdefault((net, snap(y)), []).append(snap(x))


def land(net, x, y, kind="via2"):
    lands.setdefault((net, x), []).append((kind, snap(y)))


def join(net, y, xs=None):
    """The net's riser down to its track at y."""
    for x in xs or (RISER[net],):
        land(net, x, y)
        on_track(net, y, x)


def row(cells, x, y, gap=GAP):
    placed = []
    for cell in cells:
        placed.append(sheet.place(cell, x, y))
        x = snap(x + activ(cell).width() + gap)
    return placed


def strap(placed, strip, net, y):
    """Via1 on a strip that already spans y."""
    x = placed.x(strip)
    via1(x, y)
    on_track(net, y, x)


def lift(placed, strip, net, y):
    # The via sits 65 nm outside the strip, so its landing clears a gate tab beside it.
    box = placed.strips[strip]
    x = placed.x(strip) + (-0.065 if strip == 0 else 0.065)
    draw("Metal1", box.left, min(y, box.bottom) - 0.145, box.right, max(y, box.top) + 0.145)
    via1(x, y)
    on_track(net, y, x)


def drop(net, x, start, y):
    """A Metal1 tab from a gate line at height start to a Via1 on the track at y."""
    draw("Metal1", x - 0.145, min(start, y) - 0.145, x + 0.145, max(start, y) + 0.145)
    via1(x, y)
    on_track(net, y, x)


def bar(lines):
    """One Metal1 bar over the gate lines of a run of units."""
    draw("Metal1", lines[0].left, lines[0].bottom, lines[-1].right, lines[-1].top)
    return db.DBox(lines[0].left, lines[0].bottom, lines[-1].right, lines[-1].top)


def gate_x(placed):
    return snap((placed.gates[0].left + placed.gates[-1].right) / 2)


def small(placed, nets, gate, heights):
    """A small device: vss strips strapped, the others lifted to their tracks, the gate dropped to its own."""
    for strip, net in enumerate(nets):
        if net == "vss":
            strap(placed, strip, net, heights[net])
        elif net:
            lift(placed, strip, net, heights[net])
    line = gate_line(placed, +1)
    drop(gate, gate_x(placed), line.center().y, heights[gate])


def within(xs, placed):
    return tuple(x for x in xs if placed[0].activ.left <= x <= placed[-1].activ.right)


# nsink family, eight rows on seven columns of 8/12 um units, point-symmetric about the array centre

# Rows 1 and 8 hold four units each, at opposite ends, which leaves room for the ramps and small devices.
ARRAY_ORDER = ["...DABC", "CDABCDA", "BADCBAD", "DCBADCB", "BCDABCD", "DABCDAB", "ADCBADC", "CBAD..."]
ARRAY_NETS = {"A": "nsrep", "B": "pcas", "C": "iabp", "D": "rdyc"}      # XMsink, XMpcas_n, XMiabp, XMrdy_copy
ARRAY_TRACKS = {"vss": 0.8, "nsrep": 2.4, "pcas": 4.0, "iabp": 5.6, "rdyc": 7.2}

pitch = snap(activ(sink_unit).width() + ARRAY_GAP)
array = []
for y, order in zip(ARRAY_ROWS, ARRAY_ORDER):
    keys = order.strip(".")
    first = order.index(keys[0])
    placed = row([sink_dummy] + [sink_unit] * len(keys) + [sink_dummy], snap(first * pitch), y, ARRAY_GAP)
    array.append(placed)
    for unit, key in zip(placed[1:-1], keys):
        strap(unit, 0, "vss", y + ARRAY_TRACKS["vss"])
        net = ARRAY_NETS[key]
        strap(unit, 1, net, y + ARRAY_TRACKS[net])
    for dummy in (placed[0], placed[-1]):
        tie_dummy(dummy, +1)
        strap(dummy, 0, "vss", y + ARRAY_TRACKS["vss"])
        strap(dummy, 1, "vss", y + ARRAY_TRACKS["vss"])
    line = bar([gate_line(unit, +1) for unit in placed[1:-1]])
    land("nsink", RISER["nsink"], line.center().y, "stack")
    join("vss", y + ARRAY_TRACKS["vss"], within(VSS_X, placed))
    for net in ARRAY_NETS.values():
        join(net, y + ARRAY_TRACKS[net])
width = array[1][-1].activ.right
for y in TIE_Y:
    substrate = sheet.place(device("ptap1", f"{width:.2f}u", "1u"), 0.0, y)
    for x in VSS_X:
        land("vss", x, substrate.activ.center().y, "stack")


# ready pull-downs in the middle gap

pull_high, pull_low = row([pull, pull], snap(width - 2 * activ(pull).width() - LOGIC_GAP), PULL_Y, LOGIC_GAP)
middle = PULL_Y + 0.25
draw("Metal1", pull_high.strips[1].left, middle - 0.15, pull_low.strips[0].right, middle + 0.15)
for placed in (pull_high, pull_low):
    line = gate_line(placed, -1)
    strip = placed.strips[0]
    draw("Metal1", strip.left, line.bottom, strip.right, strip.top)
    draw("Metal1", strip.left, line.bottom, line.left + 0.3, line.top)
for placed, strip, net, x in ((pull_high, 0, "rdyp", RISER["rdyp"]), (pull_low, 1, "vss", VSS_X[1])):
    strap(placed, strip, net, middle)
    join(net, middle, (x,))


# under the short bottom row: NMOS ramp, cascodes and three line pulls

# The ramp hangs 1.45 um below the array, so that its gate's end cap clears those of row 2, and its gate
# line goes underneath. Overlapping poly would merge without any DRC error.
LOW_TRACKS = {"vss": 0.8, "nrep": 1.6, "nsrep": 2.4, "nsink": 3.2, "ncas": 4.0, "iabn": 4.8, "rdym": 5.6,
              "hold": 5.6, "off": 6.4, "rdyc": 7.2}

ramp_low = sheet.place(ramp_n, 0.0, -1.45)
strap(ramp_low, 0, "vss", LOW_TRACKS["vss"])
strap(ramp_low, 1, "vss", LOW_TRACKS["vss"])
line = gate_line(ramp_low, -1)
land("iabn", RISER["iabn"], line.center().y, "stack")

CASCODE_ORDER = "SNRRNS"
CASCODE_NETS = {"S": ("nsrep", "nsink"), "N": ("nrep", "ncas"), "R": ("rdyc", "rdym")}   # XMsink_c, XMncas, XMrdy_casc

cascodes = row([cascode_unit] * (len(CASCODE_ORDER) + 2), snap(ramp_low.activ.right + GAP), 0.0, ARRAY_GAP)
for unit, key in zip(cascodes[1:-1], CASCODE_ORDER):
    for strip, net in enumerate(CASCODE_NETS[key]):
        strap(unit, strip, net, LOW_TRACKS[net])
for dummy in (cascodes[0], cascodes[-1]):
    tie_dummy(dummy, +1)
    strap(dummy, 0, "vss", LOW_TRACKS["vss"])
    strap(dummy, 1, "vss", LOW_TRACKS["vss"])
line = bar([gate_line(unit, +1) for unit in cascodes[1:-1]])
land("ncas", RISER["ncas"], line.center().y, "stack")

LOW_LOGIC = [   # cell, nets of the left and right strips, gate net
    (n_small, ("vss", "ncas"), "off"),       # XMoff_ncas
    (n_small, ("vss", "nsink"), "off"),      # XMoff_nsink
    (n_small, ("vss", "iabn"), "hold"),      # XMhold_iabn
]
low_logic = row([cell for cell, _, _ in LOW_LOGIC], snap(cascodes[-1].activ.right + LOGIC_GAP), 0.0, LOGIC_GAP)
for placed, (cell, nets, gate) in zip(low_logic, LOW_LOGIC):
    small(placed, nets, gate, LOW_TRACKS)
join("vss", LOW_TRACKS["vss"], VSS_X[:1])
for net in ("nrep", "nsink", "ncas", "iabn", "rdym", "hold", "off"):
    join(net, LOW_TRACKS[net])


# beside the short top row: the replica's triode device and the ready detector's NMOS

HIGH_TRACKS = {"vss": 69.3, "ncas": 70.1, "det": 70.9, "nrep": 71.7, "ibias": 72.5, "off": 73.3, "rdyp": 74.9,
               "offb": 75.7, "rdyb": 76.5, "rdy": 77.3}
top_row = array[-1]

bottom = sheet.place(cascode_bottom, snap(top_row[-1].activ.right + LOGIC_GAP), ARRAY_ROWS[-1])
strap(bottom, 0, "vss", HIGH_TRACKS["vss"])
strap(bottom, 1, "nrep", HIGH_TRACKS["nrep"])
line = gate_line(bottom, +1)
drop("ncas", snap(line.left + 0.145), line.center().y, HIGH_TRACKS["ncas"])

HIGH_LOGIC = [
    (n_wide, ("vss", "ibias"), "off"),       # XMoff_ibias
    (n_small, ("vss", "det"), "off"),        # XMrdy_reset
    (n_narrow, ("", "rdyp"), "offb"),        # XMrdy_pull, its det side joined to the reset's
    (n_inverter, ("vss", "rdyb"), "det"),    # XMrdy_n1
    (n_small, ("vss", "rdy"), "rdyb"),       # XMrdy_n2
]
high_logic = row([cell for cell, _, _ in HIGH_LOGIC], snap(bottom.activ.right + LOGIC_GAP), ARRAY_ROWS[-1],
                 LOGIC_GAP)
for placed, (cell, nets, gate) in zip(high_logic, HIGH_LOGIC):
    small(placed, nets, gate, HIGH_TRACKS)
reset, rdy_pull = high_logic[1], high_logic[2]
draw("Metal1", reset.strips[1].left, ARRAY_ROWS[-1] + 0.35, rdy_pull.strips[0].right, ARRAY_ROWS[-1] + 0.65)
for net in ("ncas", "det", "nrep", "ibias", "off", "rdyp", "offb", "rdyb", "rdy"):
    join(net, HIGH_TRACKS[net])


# PMOS island right of the bench row: ramp, well tie and the small PMOS, in one well with the PMOS row

ISLAND_TRACKS = {"vdd": 69.3, "iabp": 81.6, "rdyb": 81.6, "rdy": 82.4, "pcas": 82.4, "ptail": 83.2, "offb": 84.0,
                 "det": 84.8, "holdb": 85.6}

# The ramp sits 0.3 um above row 8 so that its well keeps 0.62 um from row 7 (NW.d1), and it gets a tie
# of its own because the one over the PMOS row is more than 20 um from its lower edge (LU.a).
ramp_high = sheet.place(ramp_p, snap(width - activ(ramp_p).width()), snap(ARRAY_ROWS[-1] + 0.3))
strap(ramp_high, 0, "vdd", ISLAND_TRACKS["vdd"])
strap(ramp_high, 1, "vdd", ISLAND_TRACKS["vdd"])
join("vdd", ISLAND_TRACKS["vdd"], VDD_X[1:])
line = gate_line(ramp_high, +1)
land("iabp", JUMPER["iabp"], line.center().y, "stack")
join("iabp", ARRAY_ROWS[-1] + ARRAY_TRACKS["iabp"], (JUMPER["iabp"],))

island_tap = sheet.place(device("ntap1", f"{ramp_high.activ.width():.2f}u", "1u"), ramp_high.activ.left,
                         snap(ramp_high.activ.top + 0.8))
land("vdd", VDD_X[1], island_tap.activ.center().y, "stack")

P_LOGIC = [
    (p_inverter, ("vdd", "rdyb"), "det"),     # XMrdy_p1
    (p_wide, ("vdd", "rdy"), "rdyb"),         # XMrdy_p2
    (p_small, ("vdd", "ptail"), "offb"),      # XMoff_ptail
    (p_small, ("vdd", "pcas"), "offb"),       # XMoff_pcas
    (p_small, ("vdd", "iabp"), "holdb"),      # XMhold_iabp
]
p_logic = row([cell for cell, _, _ in P_LOGIC], snap(RISER["offb"]), snap(island_tap.activ.top + 0.5), LOGIC_GAP)
for placed, (cell, nets, gate) in zip(p_logic, P_LOGIC):
    strip = placed.strips[0]
    draw("Metal1", strip.left, island_tap.activ.top - 0.1, strip.right, strip.bottom + 0.1)
    small(placed, ("",) + nets[1:], gate, ISLAND_TRACKS)
for net in ("rdyb", "rdy", "offb", "holdb"):
    join(net, ISLAND_TRACKS[net])
for net in ("iabp", "pcas"):
    join(net, ISLAND_TRACKS[net], (JUMPER[net],))


# bench-current family, nine 8/6 um units in ABCCABBCA with dummies, over the third substrate tie

BENCH_ORDER = "ABCCABBCA"
BENCH_NETS = {"A": "ibias", "B": "ptail", "C": "det"}     # XMref, XMpref_n, XMrdy_ref
BENCH_TRACKS = {"vss": 0.8, "ibias": 2.4, "ptail": 4.0, "det": 5.6}

bench = row([bench_dummy] + [bench_unit] * len(BENCH_ORDER) + [bench_dummy], 0.0, BENCH_Y)
for unit, key in zip(bench[1:-1], BENCH_ORDER):
    strap(unit, 0, "vss", BENCH_Y + BENCH_TRACKS["vss"])
    net = BENCH_NETS[key]
    strap(unit, 1, net, BENCH_Y + BENCH_TRACKS[net])
for dummy in (bench[0], bench[-1]):
    tie_dummy(dummy, +1)
    strap(dummy, 0, "vss", BENCH_Y + BENCH_TRACKS["vss"])
    strap(dummy, 1, "vss", BENCH_Y + BENCH_TRACKS["vss"])
line = bar([gate_line(unit, +1) for unit in bench[1:-1]])
land("ibias", RISER["ibias"], line.center().y, "stack")
for net in ("ibias", "ptail", "det"):
    join(net, BENCH_Y + BENCH_TRACKS[net])
join("vss", BENCH_Y + BENCH_TRACKS["vss"], VSS_X[:1])
substrate = sheet.place(device("ptap1", f"{bench[-1].activ.right:.2f}u", "1u"), 0.0, snap(BENCH_Y - 1.6))
land("vss", VSS_X[0], substrate.activ.center().y, "stack")


# PMOS mirror row on ptail: XMpref at the left end, then the legs, with the rdym pair in the middle

LEGS = "BBBSNIBBBRMMRBBBINSBBB"
LEG_NETS = {"B": "boost", "S": "nsink", "N": "ncas", "I": "iabn", "R": "rdym", "M": "det", "P": "ptail"}
P_TRACKS = {"vdd": 0, "boost": 1, "nsink": 2, "ncas": 3, "prep": 3, "iabn": 4, "rdy": 4, "rdym": 5, "det": 6,
            "ptail": 7, "pcas": 8}
LEGS_X = 9.89


def p_track(net):
    return snap(P_Y + 0.8 + 0.8 * P_TRACKS[net])


mirror_pitch = snap(activ(mirror_unit).width() + GAP)
left = snap(LEGS_X - mirror_pitch * (PREF_UNITS + 1))
mirror = row([mirror_unit] * (PREF_UNITS + len(LEGS) + 2), left, P_Y)
keys = "P" * PREF_UNITS + LEGS
units = mirror[1:-1]
for unit, key in zip(units, keys):
    strap(unit, 0, "vdd", p_track("vdd"))
    net = LEG_NETS[key]
    strap(unit, 1, net, p_track(net))
for dummy in (mirror[0], mirror[-1]):
    tie_dummy(dummy, +1)
    strap(dummy, 0, "vdd", p_track("vdd"))
    strap(dummy, 1, "vdd", p_track("vdd"))
ptail_units = [unit for unit, key in zip(units, keys) if key not in "RM"]
rdym_units = [unit for unit, key in zip(units, keys) if key in "RM"]
line = bar([gate_line(unit, -1) for unit in ptail_units])
land("ptail", RISER["ptail"], line.center().y, "stack")
line = bar([gate_line(unit, +1) for unit in rdym_units])
drop("rdym", gate_x(rdym_units[0]), line.center().y, p_track("rdym"))
for net in ("rdym", "ncas", "nsink", "det", "iabn", "ptail"):
    join(net, p_track(net))


# PMOS cascode replica, its triode device and the boost switch

triode, pcas_a, pcas_b, boost_switch = row([pcas_triode, pcas_unit, pcas_unit, pcas_unit],
                                           snap(mirror[-1].activ.right + GAP), P_Y)
strap(triode, 0, "vdd", p_track("vdd"))
strap(triode, 1, "prep", p_track("prep"))
for placed in (pcas_a, pcas_b):
    strap(placed, 0, "prep", p_track("prep"))
    strap(placed, 1, "pcas", p_track("pcas"))
strap(boost_switch, 0, "boost", p_track("boost"))
strap(boost_switch, 1, "nsink", p_track("nsink"))
# The pcas tab comes down over the triode's long gate, well clear of the strip vias.
line = bar([gate_line(placed, +1) for placed in (triode, pcas_a, pcas_b)])
drop("pcas", gate_x(triode), line.center().y, p_track("pcas"))
join("pcas", p_track("pcas"), (RISER["pcas"], JUMPER["pcas"]))
line = gate_line(boost_switch, +1)
drop("rdy", gate_x(boost_switch), line.center().y, p_track("rdy"))
join("rdy", p_track("rdy"))
join("vdd", p_track("vdd"), VDD_X)


# well tie, wells, implant and thick oxide

row_left = mirror[0].activ.left
n_tap = sheet.place(device("ntap1", f"{width - row_left:.2f}u", "1u"), row_left, snap(P_Y + 8.8))
for x in VDD_X:
    land("vdd", x, n_tap.activ.center().y, "stack")
draw("NWell", row_left - 0.62, P_Y - 0.9, width + 0.62, n_tap.activ.top + 0.62)
draw("NWell", ramp_high.activ.left - 0.62, ramp_high.activ.bottom - 0.62, width + 0.62, P_Y)
draw("pSD", mirror[0].activ.left - 0.18, P_Y - 0.4, boost_switch.activ.right + 0.18, P_Y + 8.4)
draw("pSD", p_logic[0].activ.left - 0.18, p_logic[0].activ.bottom - 0.4, p_logic[-1].activ.right + 0.18,
     max(placed.activ.top for placed in p_logic) + 0.4)
oxide = top.dbbox()
draw("ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)


# Metal2 tracks

for (net, y), xs in tracks.items():
    track(y, xs)


# Metal3 risers, and the port stubs above every other shape

PORTS = ("vdd", "vss", "ibias", "ptail", "pcas", "ncas", "nsink", "iabp", "iabn", "rdy", "off", "offb", "hold", "holdb")
STUBS = {("vdd", x) for x in VDD_X} | {("vss", x) for x in VSS_X} | {(net, RISER[net]) for net in PORTS if net in RISER}
edge = snap(top.dbbox().top + 1.0)
for (net, x), marks in sorted(lands.items()):
    ys = sorted({y for kind, y in marks if kind == "via2"})
    stacked = sorted({y for kind, y in marks if kind == "stack"})
    riser(x, ys, stacked)
    if (net, x) in STUBS:
        draw("Metal3", x - 0.19, min(ys + stacked), x + 0.19, edge)
        label(net, "Metal3", x, edge - 0.5)


# GDS and picture

sheet.write(arguments.gds, arguments.png)
