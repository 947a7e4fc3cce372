# gb_tmctl floorplan on the kit's sg13_hv PCells, written to build/gds with a preview in doc
import argparse
import os

from shapes import Sheet, snap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
parser = argparse.ArgumentParser()
parser.add_argument("--gds", default=os.path.join(ROOT, "build", "gds", "gb_tmctl.gds"))
parser.add_argument("--png", default=os.path.join(ROOT, "doc", "gb_tmctl_layout.png"))
arguments = parser.parse_args()

GAP = 0.8     # Activ to Activ in a row, room for the strip vias
TRACK = 0.65  # Metal2 pitch in a channel
RAILS = ("vdd", "vss")

sheet = Sheet("gb_tmctl")
top = sheet.top
draw, device, activ = sheet.draw, sheet.device, sheet.activ
track, riser, stack, via1 = sheet.track, sheet.riser, sheet.stack, sheet.via1
gate_line, tab, label = sheet.gate_line, sheet.tab, sheet.label


# devices

pull = device("nmosHV", "0.5u", "20u")
n_gate = device("nmosHV", "2u", "0.5u")
p_gate = device("pmosHV", "2u", "0.5u")
p_inverter = device("pmosHV", "4u", "0.5u")
n_trigger = device("nmosHV", "1u", "2u")
p_trigger = device("pmosHV", "2u", "2u")


# columns, each an NMOS under a PMOS on one gate net, with the nets of their left and right strips

COLUMNS = [
    ("en", n_trigger, ("vss", "stn"), p_trigger, ("vdd", "stp")),         # XMstn1, XMstp1
    ("en", n_trigger, ("stn", "enq"), p_trigger, ("stp", "enq")),         # XMstn2, XMstp2
    ("enq", n_trigger, ("stn", "vdd"), p_trigger, ("stp", "vss")),        # XMstnf, XMstpf
    ("enq", n_gate, ("vss", "offb"), p_inverter, ("vdd", "offb")),
    ("offb", n_gate, ("vss", "off"), p_inverter, ("vdd", "off")),
    ("offb", n_gate, ("vss", "holdm"), p_gate, ("vdd", "hold")),          # XMholdn_e, XMholdp_e
    ("rdy", n_gate, ("holdm", "hold"), p_gate, ("hold", "vdd")),          # XMholdn_r, XMholdp_r
    ("hold", n_gate, ("vss", "holdb"), p_inverter, ("vdd", "holdb")),
    ("offb", n_gate, ("vss", "swbm"), p_gate, ("vdd", "swb")),            # XMswbn_en, XMswbp_en
    ("swap", n_gate, ("swbm", "swb"), p_gate, ("swb", "vdd")),            # XMswbn, XMswbp
    ("swb", n_gate, ("vss", "sw"), p_inverter, ("vdd", "sw")),
    ("swb", n_gate, ("selbb", "selbm"), p_gate, ("vdd", "selbb")),        # XMselbn_s, XMselbp_s
    ("holdb", n_gate, ("selbm", "vss"), p_gate, ("selbb", "vdd")),        # XMselbn_f, XMselbp_f
    ("selbb", n_gate, ("vss", "selb"), p_inverter, ("vdd", "selb")),
    ("holdb", n_gate, ("vss", "selam"), p_gate, ("vdd", "selab")),        # XMselan_f, XMselap_f
    ("sw", n_gate, ("selam", "selab"), p_gate, ("selab", "vdd")),         # XMselan_s, XMselap_s
    ("selab", n_gate, ("vss", "sela"), p_inverter, ("vdd", "sela")),
]

# Metal3 risers, all but enq running on to the upper edge as port stubs
RISERS = {"vss": [0.4, 41.8], "vdd": [2.6, 39.8], "en": [4.8], "enq": [8.2], "offb": [11.6], "off": [14.0],
          "rdy": [16.2], "hold": [18.4], "holdb": [20.6], "swap": [22.8], "swb": [25.0], "sw": [27.2],
          "selbb": [29.4], "selb": [31.6], "selab": [35.4], "sela": [37.6]}


# heights

PULL_TRACKS = {"en": -1.25, "swap": -1.25, "vdd": -1.9, "offb": -2.55}
PULL_Y, SUBSTRATE_Y, N_Y, P_Y = 0.0, 1.1, 4.8, 11.1
N_TRACKS = {net: snap(2.75 + TRACK * k) for k, nets in enumerate(
    (("stn", "offb", "hold", "swb", "selbb", "selab"), ("enq", "off", "holdb", "sw", "selb", "sela"), ("vdd",)))
    for net in nets}
GATE_TRACKS = {net: snap(8.1 + TRACK * k) for k, nets in enumerate(
    (("en", "offb", "swb", "selab"), ("enq", "rdy", "swap", "selbb"), ("hold", "sw"), ("holdb",)))
    for net in nets}
P_TRACKS = {net: snap(15.75 + TRACK * k) for k, nets in enumerate(
    (("stp", "offb", "hold", "swb", "selbb", "selab"), ("enq", "off", "holdb", "sw", "selb", "sela"), ("vss",)))
    for net in nets}
N_WELL_Y = 18.0


# placement

en_pull = sheet.place(pull, 0.0, PULL_Y)
swap_pull = sheet.place(pull, en_pull.activ.right + GAP, PULL_Y)
width = swap_pull.activ.right
substrate = sheet.place(device("ptap1", f"{width:.2f}u", "1u"), 0.0, SUBSTRATE_Y)

x = 2.4
columns = []
for gate, n_cell, n_nets, p_cell, p_nets in COLUMNS:
    columns.append((gate, sheet.place(n_cell, x, N_Y), n_nets, sheet.place(p_cell, x, P_Y), p_nets))
    x = snap(x + activ(n_cell).width() + GAP)
right = columns[-1][1].activ.right
n_tap = sheet.place(device("ntap1", f"{right - 0.6:.2f}u", "1u"), 1.0, N_WELL_Y)


# wells and thick oxide

draw("NWell", n_tap.activ.left - 0.62, P_Y - 0.92, n_tap.activ.right + 0.62, n_tap.activ.top + 0.62)
oxide = top.dbbox()
draw("ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)


# strips, each down to the substrate tie, up to the well tie, or to its net's channel track

rise = {net: [] for net in RISERS}
spans = {}


def strip_to(placed, strip, y, net, channel):
    box = placed.strips[strip]
    x = placed.x(strip)
    draw("Metal1", box.left, min(y, box.bottom) - 0.145, box.right, max(y, box.top) + 0.145)
    if channel is not None:
        via1(x, y)
        spans.setdefault((channel, net, y), []).append(x)


def bridge(left, right, y):
    draw("Metal1", left.strips[-1].left, y - 0.15, right.strips[0].right, y + 0.15)


rail_n = substrate.activ.center().y
rail_p = n_tap.activ.center().y
previous = None
for gate, n_placed, n_nets, p_placed, p_nets in columns:
    for strip, net in enumerate(n_nets):
        if net == "vss":
            strip_to(n_placed, strip, rail_n, net, None)
        elif net in N_TRACKS:
            strip_to(n_placed, strip, N_TRACKS[net], net, "n")
    for strip, net in enumerate(p_nets):
        if net == "vdd":
            strip_to(p_placed, strip, rail_p, net, None)
        elif net in P_TRACKS:
            strip_to(p_placed, strip, P_TRACKS[net], net, "p")
    if previous is not None:
        for (left, left_nets), (right_, right_nets), y in (((previous[1], previous[2]), (n_placed, n_nets), N_Y + 0.5),
                                                            ((previous[3], previous[4]), (p_placed, p_nets), P_Y + 0.5)):
            if left_nets[1] == right_nets[0] and left_nets[1] not in RAILS:
                bridge(left, right_, y)
    previous = (gate, n_placed, n_nets, p_placed, p_nets)


# gates, one Metal1 line from the NMOS gate up to the PMOS gate of each column

for gate, n_placed, n_nets, p_placed, p_nets in columns:
    low, high = gate_line(n_placed, +1), gate_line(p_placed, -1)
    x = snap((n_placed.gates[0].left + n_placed.gates[-1].right) / 2)
    draw("Metal1", x - 0.13, low.center().y, x + 0.13, high.center().y)
    via1(x, GATE_TRACKS[gate])
    spans.setdefault(("gate", gate, GATE_TRACKS[gate]), []).append(x)


# pull-downs, sources up to the substrate tie, drains and gates to tracks under the row

strip_to(en_pull, 1, rail_n, "vss", None)
strip_to(en_pull, 0, PULL_TRACKS["en"], "en", "pull")
strip_to(swap_pull, 0, rail_n, "vss", None)
strip_to(swap_pull, 1, PULL_TRACKS["swap"], "swap", "pull")
for placed, gate, outer in ((en_pull, "vdd", True), (swap_pull, "offb", False)):
    x = tab(gate_line(placed, -1), outer, PULL_TRACKS[gate])
    spans.setdefault(("pull", gate, PULL_TRACKS[gate]), []).append(x)


# tracks, each run out to its net's first riser

for (channel, net, y), xs in spans.items():
    if net not in RISERS:
        track(y, xs)
        continue
    if net in RAILS and channel != "pull":
        reach = min(RISERS[net], key=lambda r: abs(r - xs[0]))
    else:
        reach = RISERS[net][0]
    track(y, xs + [reach])
    rise[net].append((reach, y))


# risers, and the port stubs above every other shape

edge = snap(top.dbbox().top + 1.0)
stacked = {"vss": rail_n, "vdd": rail_p}
for net, xs in RISERS.items():
    for x in xs:
        ys = [y for reach, y in rise[net] if reach == x]
        riser(x, ys, [stacked[net]] if net in stacked else [])
        if net != "enq":
            low = min(ys + ([stacked[net]] if net in stacked else []))
            draw("Metal3", x - 0.19, low, x + 0.19, edge)
            label(net, "Metal3", x, edge - 0.5)


# GDS and picture

sheet.write(arguments.gds, arguments.png)
