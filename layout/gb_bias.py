# gb_bias floorplan on the kit's sg13_hv PCells, written to build/gds with a preview in doc
import argparse
import os

from shapes import Sheet, db, snap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
parser = argparse.ArgumentParser()
parser.add_argument("--gds", default=os.path.join(ROOT, "build", "gds", "gb_bias.gds"))
parser.add_argument("--png", default=os.path.join(ROOT, "doc", "gb_bias_layout.png"))
arguments = parser.parse_args()

GAP = 0.5         # Activ to Activ inside a matched row
LOGIC_GAP = 0.8   # Activ to Activ between small devices, room for the strip vias
# Sink rows sit one gate line apart. Rows 1 and 2 straddle the substrate tie and rows 2 and 3 the ready
# pull-downs, in gaps of the same height, so the array stays symmetric about its middle row.
ARRAY_ROWS = (0.0, 9.1, 19.8, 30.5, 39.6)
TIE_Y, PULL_Y, N_Y, P_Y = 18.2, 29.38, 50.3, 62.1
PREF_UNITS = 2    # XMpref, 8/2 um units at the left end of the PMOS row

# Metal3 risers sit over gates or between strips, with one for vdd and one for vss near each end
RISER = {"nsrep": 3.11, "rdyc": 4.79, "rdym": 6.47, "ncas": 8.15, "nsink": 35.5, "det": 45.0, "ibias": 50.0,
         "iabn": 60.0, "ptail": 73.0, "rdyb": 85.26, "rdy": 87.2, "offb": 89.25, "holdb": 91.3, "pcas": 94.5,
         "off": 96.5, "rdyp": 97.2, "hold": 98.5, "iabp": 105.5}
VSS_X, VDD_X = (1.43, 136.3), (4.5, 134.3)

sheet = Sheet("gb_bias")
top = sheet.top
draw, device, activ = sheet.draw, sheet.device, sheet.activ
track, riser, stack, via1 = sheet.track, sheet.riser, sheet.stack, sheet.via1
gate_line, tie_dummy, label = sheet.gate_line, sheet.tie_dummy, sheet.label


def n_track(k):
    return snap(N_Y + 0.8 + 0.65 * k)


def p_track(k):
    return snap(P_Y + 0.8 + 0.9 * k)


# devices

sink_unit = device("nmosHV", "8u", "12u")
sink_dummy = device("nmosHV", "8u", "2u")
bench_unit = device("nmosHV", "8u", "6u")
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


# nsink family, five rows of ten 8/12 um units, point-symmetric about the array centre

ARRAY_ORDER = ["DABCDABCDA", "BCDABCDABC", "BDADCCDADB", "CBADCBADCB", "ADCBADCBAD"]
ARRAY_NETS = {"A": "nsrep", "B": "pcas", "C": "iabp", "D": "rdyc"}      # XMsink, XMpcas_n, XMiabp, XMrdy_copy
ARRAY_TRACKS = {"vss": 0.8, "nsrep": 2.4, "pcas": 4.0, "iabp": 5.6, "rdyc": 7.2}

array = []
for y, order in zip(ARRAY_ROWS, ARRAY_ORDER):
    placed = row([sink_dummy] + [sink_unit] * len(order) + [sink_dummy], 0.0, y)
    array.append(placed)
    for unit, key in zip(placed[1:-1], order):
        strap(unit, 0, "vss", y + ARRAY_TRACKS["vss"])
        net = ARRAY_NETS[key]
        strap(unit, 1, net, y + ARRAY_TRACKS[net])
    for dummy in (placed[0], placed[-1]):
        tie_dummy(dummy, +1)
        strap(dummy, 0, "vss", y + ARRAY_TRACKS["vss"])
        strap(dummy, 1, "vss", y + ARRAY_TRACKS["vss"])
    line = bar([gate_line(unit, +1) for unit in placed[1:-1]])
    land("nsink", RISER["nsink"], line.center().y, "stack")
    join("vss", y + ARRAY_TRACKS["vss"], VSS_X)
    for net in ARRAY_NETS.values():
        join(net, y + ARRAY_TRACKS[net])
width = array[0][-1].activ.right
for y in (TIE_Y, N_Y - 1.6):
    substrate = sheet.place(device("ptap1", f"{width:.2f}u", "1u"), 0.0, y)
    for x in VSS_X:
        land("vss", x, substrate.activ.center().y, "stack")


# cascodes on ncas: dummy, S N R R N S, dummy, then the triode device under the ncas replica

CASCODE_ORDER = "SNRRNS"
CASCODE_NETS = {"S": ("nsrep", "nsink"), "N": ("nrep", "ncas"), "R": ("rdyc", "rdym")}   # XMsink_c, XMncas, XMrdy_casc
N_TRACKS = {"vss": 0, "nsrep": 1, "nrep": 2, "rdyc": 3, "ncas": 5, "nsink": 6, "rdym": 7}

cascodes = row([cascode_unit] * (len(CASCODE_ORDER) + 2), 0.0, N_Y)
for unit, key in zip(cascodes[1:-1], CASCODE_ORDER):
    for strip, net in enumerate(CASCODE_NETS[key]):
        strap(unit, strip, net, n_track(N_TRACKS[net]))
for dummy in (cascodes[0], cascodes[-1]):
    tie_dummy(dummy, +1)
    strap(dummy, 0, "vss", n_track(0))
    strap(dummy, 1, "vss", n_track(0))
line = bar([gate_line(unit, +1) for unit in cascodes[1:-1]])
land("ncas", RISER["ncas"], line.center().y, "stack")

bottom = sheet.place(cascode_bottom, 13.94, N_Y)
strap(bottom, 0, "vss", n_track(0))
strap(bottom, 1, "nrep", n_track(N_TRACKS["nrep"]))
line = gate_line(bottom, +1)
drop("ncas", snap(line.left + 0.145), line.center().y, n_track(N_TRACKS["ncas"]))
for net in ("nsrep", "rdyc", "rdym", "ncas"):
    join(net, n_track(N_TRACKS[net]))


# bench-current family, nine 8/6 um units in ABCCABBCA with dummies

BENCH_ORDER = "ABCCABBCA"
BENCH_NETS = {"A": "ibias", "B": "ptail", "C": "det"}     # XMref, XMpref_n, XMrdy_ref
BENCH_TRACKS = {"vss": 0, "ibias": 3, "ptail": 4, "det": 7}

bench = row([sink_dummy] + [bench_unit] * len(BENCH_ORDER) + [sink_dummy], 21.62, N_Y)
for unit, key in zip(bench[1:-1], BENCH_ORDER):
    strap(unit, 0, "vss", n_track(0))
    net = BENCH_NETS[key]
    strap(unit, 1, net, n_track(BENCH_TRACKS[net]))
for dummy in (bench[0], bench[-1]):
    tie_dummy(dummy, +1)
    strap(dummy, 0, "vss", n_track(0))
    strap(dummy, 1, "vss", n_track(0))
line = bar([gate_line(unit, +1) for unit in bench[1:-1]])
land("ibias", RISER["ibias"], line.center().y, "stack")
for net in ("ibias", "ptail", "det"):
    join(net, n_track(BENCH_TRACKS[net]))
join("nsink", n_track(N_TRACKS["nsink"]))


# detector reset and pull, the ready inverters' NMOS and the NMOS line pulls, gates and drains up to their tracks

LOGIC = [   # cell, nets of the left and right strips, gate net
    (n_small, ("vss", "det"), "off"),        # XMrdy_reset
    (n_narrow, ("det", "rdyp"), "offb"),     # XMrdy_pull
    (n_inverter, ("vss", "rdyb"), "det"),    # XMrdy_n1
    (n_small, ("vss", "rdy"), "rdyb"),       # XMrdy_n2
    (n_wide, ("vss", "ibias"), "off"),       # XMoff_ibias
    (n_small, ("vss", "ncas"), "off"),       # XMoff_ncas
    (n_small, ("vss", "nsink"), "off"),      # XMoff_nsink
    (n_small, ("vss", "iabn"), "hold"),      # XMhold_iabn
]
N_LOGIC_TRACKS = {"det": 7, "ibias": 3, "ncas": 5, "nsink": 6, "iabn": 8, "off": 9, "rdyb": 10, "offb": 11,
                  "hold": 11, "rdy": 12, "rdyp": 13}

n_logic = row([cell for cell, _, _ in LOGIC], 93.1, N_Y, LOGIC_GAP)
for placed, (cell, nets, gate) in zip(n_logic, LOGIC):
    for strip, net in enumerate(nets):
        if net == "vss":
            strap(placed, strip, "vss", n_track(0))
        elif net == "ibias":
            strap(placed, strip, net, n_track(N_LOGIC_TRACKS[net]))
        elif (net, strip) != ("det", 0):
            lift(placed, strip, net, n_track(N_LOGIC_TRACKS[net]))
    line = gate_line(placed, +1)
    drop(gate, gate_x(placed), line.center().y, n_track(N_LOGIC_TRACKS[gate]))
reset, rdy_pull = n_logic[0], n_logic[1]
draw("Metal1", reset.strips[1].left, N_Y + 0.35, rdy_pull.strips[0].right, N_Y + 0.65)
for net in ("off", "offb", "hold", "rdy", "rdyb", "rdyp", "iabn"):
    join(net, n_track(N_LOGIC_TRACKS[net]))


# translinear ramp, NMOS side

ramp_low = sheet.place(ramp_n, 109.64, N_Y)
strap(ramp_low, 0, "vss", n_track(0))
strap(ramp_low, 1, "vss", n_track(0))
line = gate_line(ramp_low, +1)
drop("iabn", snap(line.left + 0.145), line.center().y, n_track(N_LOGIC_TRACKS["iabn"]))
join("vss", n_track(0), VSS_X)


# line pulls of the ready detector, between sink rows 2 and 3

pull_high, pull_low = row([pull, pull], 95.0, PULL_Y, LOGIC_GAP)   # XMrdy_pull1, XMrdy_pull2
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


# PMOS mirror row on ptail: XMpref at the left end, then the legs, with the rdym pair in the middle

LEGS = "BBBSNIBBBRMMRBBBINSBBB"
LEG_NETS = {"B": "boost", "S": "nsink", "N": "ncas", "I": "iabn", "R": "rdym", "M": "det", "P": "ptail"}
P_TRACKS = {"vdd": 0, "boost": 1, "nsink": 2, "ncas": 3, "iabn": 4, "rdym": 5, "det": 6, "ptail": 7}
LEGS_X = 9.54

pitch = snap(activ(mirror_unit).width() + GAP)
left = snap(LEGS_X - pitch * (PREF_UNITS + 1))
mirror = row([mirror_unit] * (PREF_UNITS + len(LEGS) + 2), left, P_Y)
keys = "P" * PREF_UNITS + LEGS
units = mirror[1:-1]
for unit, key in zip(units, keys):
    strap(unit, 0, "vdd", p_track(0))
    net = LEG_NETS[key]
    strap(unit, 1, net, p_track(P_TRACKS[net]))
for dummy in (mirror[0], mirror[-1]):
    tie_dummy(dummy, +1)
    strap(dummy, 0, "vdd", p_track(0))
    strap(dummy, 1, "vdd", p_track(0))
ptail_units = [unit for unit, key in zip(units, keys) if key not in "RM"]
rdym_units = [unit for unit, key in zip(units, keys) if key in "RM"]
line = bar([gate_line(unit, -1) for unit in ptail_units])
land("ptail", RISER["ptail"], line.center().y, "stack")
line = bar([gate_line(unit, +1) for unit in rdym_units])
drop("rdym", gate_x(rdym_units[0]), line.center().y, p_track(P_TRACKS["rdym"]))
for net in ("rdym", "ncas", "nsink", "det", "iabn", "ptail"):
    join(net, p_track(P_TRACKS[net]))


# ready inverters' PMOS and the PMOS line pulls

P_LOGIC = [
    (p_inverter, "rdyb", "det"),     # XMrdy_p1
    (p_wide, "rdy", "rdyb"),         # XMrdy_p2
    (p_small, "ptail", "offb"),      # XMoff_ptail
    (p_small, "pcas", "offb"),       # XMoff_pcas
    (p_small, "iabp", "holdb"),      # XMhold_iabp
]
P_LOGIC_TRACKS = {"rdyb": 5, "offb": 5, "holdb": 5, "det": 6, "pcas": 6, "ptail": 7, "iabp": 7, "rdy": 8}

p_logic = row([cell for cell, _, _ in P_LOGIC], 83.18, P_Y, LOGIC_GAP)
for placed, (cell, drain, gate) in zip(p_logic, P_LOGIC):
    strap(placed, 0, "vdd", p_track(0))
    lift(placed, 1, drain, p_track(P_LOGIC_TRACKS[drain]))
    line = gate_line(placed, +1)
    drop(gate, gate_x(placed), line.center().y, p_track(P_LOGIC_TRACKS[gate]))
for net in ("rdyb", "offb", "pcas", "iabp", "holdb", "rdy"):
    join(net, p_track(P_LOGIC_TRACKS[net]))


# PMOS cascode replica, its triode device and the boost switch

triode, pcas_a, pcas_b, boost_switch = row([pcas_triode, pcas_unit, pcas_unit, pcas_unit], 93.78, P_Y)
strap(triode, 0, "vdd", p_track(0))
strap(triode, 1, "prep", p_track(3))
for placed in (pcas_a, pcas_b):
    strap(placed, 0, "prep", p_track(3))
    strap(placed, 1, "pcas", p_track(4))
strap(boost_switch, 0, "boost", p_track(1))
strap(boost_switch, 1, "nsink", p_track(2))
line = bar([gate_line(placed, -1) for placed in (triode, pcas_a, pcas_b)])
land("pcas", RISER["pcas"], line.center().y, "stack")
join("pcas", p_track(4))
line = gate_line(boost_switch, +1)
drop("rdy", gate_x(boost_switch), line.center().y, p_track(P_LOGIC_TRACKS["rdy"]))


# translinear ramp, PMOS side

ramp_high = sheet.place(ramp_p, 104.5, P_Y)
strap(ramp_high, 0, "vdd", p_track(0))
strap(ramp_high, 1, "vdd", p_track(0))
line = gate_line(ramp_high, -1)
land("iabp", RISER["iabp"], line.center().y, "stack")


# well tie, wells and thick oxide

# The long tie runs over the 8 um rows, beside the top of the ramp, so it costs no height of its own,
# and a short one to the right of the ramp keeps every P+ area within 20 um of a tie (LU.a).
row_left, row_right = mirror[0].activ.left, boost_switch.activ.right
n_tap = sheet.place(device("ntap1", f"{row_right - row_left:.2f}u", "1u"), row_left, P_Y + 9.1)
side_tap = sheet.place(device("ntap1", "1u", "10u"), ramp_high.activ.right + 0.62, P_Y)
join("vdd", p_track(0), VDD_X)
strap(side_tap, 0, "vdd", p_track(0))
land("vdd", VDD_X[0], n_tap.activ.center().y, "stack")
draw("NWell", row_left - 0.62, P_Y - 1.0, side_tap.activ.right + 0.62, n_tap.activ.top + 0.62)
for group in (mirror, (triode, pcas_a, pcas_b, boost_switch)):
    draw("pSD", group[0].activ.left - 0.18, P_Y - 0.4, group[-1].activ.right + 0.18, P_Y + 8.4)
oxide = top.dbbox()
draw("ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)


# Metal2 tracks

for (net, y), xs in tracks.items():
    track(y, xs)


# Metal3 risers, and the port stubs above every other shape

PORTS = ("vdd", "vss", "ibias", "ptail", "pcas", "ncas", "nsink", "iabp", "iabn", "rdy", "off", "offb", "hold", "holdb")
edge = snap(top.dbbox().top + 1.0)
for (net, x), marks in sorted(lands.items()):
    ys = sorted({y for kind, y in marks if kind == "via2"})
    stacked = sorted({y for kind, y in marks if kind == "stack"})
    riser(x, ys, stacked)
    if net in PORTS:
        draw("Metal3", x - 0.19, min(ys + stacked), x + 0.19, edge)
        label(net, "Metal3", x, edge - 0.5)


# GDS and picture

sheet.write(arguments.gds, arguments.png)
