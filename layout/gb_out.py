# gb_out floorplan: output devices and pulls under the two Miller capacitors, ports on the lower edge
import argparse
import os

from shapes import Sheet, db, snap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
parser = argparse.ArgumentParser()
parser.add_argument("--gds", default=os.path.join(ROOT, "build", "gds", "gb_out.gds"))
parser.add_argument("--png", default=os.path.join(ROOT, "doc", "gb_out_layout.png"))
arguments = parser.parse_args()

SIDE = 53.0     # MIM side of each Miller capacitor
PLATE = 0.6     # Metal5 bottom plate beyond the MIM, as the PCell draws it
CAP_Y = 3.2     # bottom edge of both plates
FLOOR = 1.2     # lowest edge of everything but the port stubs
GAP = 0.5       # Activ to Activ inside a row
PITCH = 2.0     # port stubs, centre to centre

sheet = Sheet("gb_out")
top = sheet.top
draw, device, place = sheet.draw, sheet.device, sheet.place
track, strap, riser, via = sheet.track, sheet.strap, sheet.riser, sheet.via
gate_line, tab, label = sheet.gate_line, sheet.tab, sheet.label


def extend(placed, strip, y):
    """A source/drain strip carried in Metal1 past its Activ to a Via1 at height y."""
    box = placed.strips[strip]
    draw("Metal1", box.left, min(box.bottom, y - 0.145), box.right, max(box.top, y + 0.145))
    sheet.via1(placed.x(strip), y)
    return placed.x(strip)


def port(net, x, ys, width=0.38):
    """A Metal3 riser from its tracks down to the lower edge, labelled at its end."""
    riser(x, ys)
    draw("Metal3", x - width / 2, 0.0, x + width / 2, max(ys) + 0.2)
    label(net, "Metal3", x, 0.5)


# rows, each device's Activ bottom on the row line, and the track heights above it
# gb_abctl centres its translinear stacks on the two output devices, 8.8 and 21.0 um up,
# so moving a row here moves them there too.

ROW_N, ROW_P = 3.8, 16.0
RAIL, DRAIN, OUT_LOW, HOLD, CLAMP, OUT_HIGH, RAIL_HIGH, GATE = 0.7, 1.5, 3.5, 5.3, 6.1, 7.5, 9.3, 11.3

out_n = place(device("nmosHV", "100u", "0.5u", 10), 1.0, ROW_N)
hold_gn = place(device("nmosHV", "4u", "0.5u"), out_n.activ.right + GAP, ROW_N)
hold_cn = place(device("nmosHV", "2u", "0.5u"), hold_gn.activ.right + GAP, ROW_N)
out_p = place(device("pmosHV", "40u", "0.5u", 4), 1.0, ROW_P)
hold_gp = place(device("pmosHV", "2u", "0.5u"), out_p.activ.right + GAP, ROW_P)
hold_cp = place(device("pmosHV", "2u", "0.5u"), hold_gp.activ.right + GAP, ROW_P)


# substrate tie under the NMOS row, NWell tie above the PMOS row

TIE_LEFT, TIE_RIGHT = 1.0, hold_cn.activ.right
substrate = place(device("ptap1", f"{TIE_RIGHT - TIE_LEFT:.2f}u", "1u"), TIE_LEFT, 1.6)
well_tie = place(device("ntap1", f"{hold_cp.activ.right - 1.0:.2f}u", "1u"), 1.0, ROW_P + 12.2)


# port stubs, left to right

OUT_X, VSS_X, GN_X, HOLD_X, GP_X, HOLDB_X, VDD_X = (hold_cn.activ.right + 1.5 + PITCH * k for k in range(7))


# NMOS row

y = ROW_N
track(y + RAIL, strap([out_n], range(0, 11, 2), y + RAIL) + strap([hold_gn, hold_cn], (0,), y + RAIL) + [VSS_X])
track(y + RAIL_HIGH, strap([out_n], range(0, 11, 2), y + RAIL_HIGH) + [VSS_X])
track(y + OUT_LOW, strap([out_n], range(1, 11, 2), y + OUT_LOW) + [OUT_X])
track(y + OUT_HIGH, strap([out_n], range(1, 11, 2), y + OUT_HIGH) + [OUT_X])
track(y + DRAIN, strap([hold_gn], (1,), y + DRAIN) + [GN_X])
cn_x = extend(hold_cn, 1, y + CLAMP)
track(y + HOLD, [tab(gate_line(unit, +1), True, y + HOLD) for unit in (hold_gn, hold_cn)] + [HOLD_X])
track(y + GATE, [tab(gate_line(out_n, +1), True, y + GATE), GN_X])


# PMOS row

y = ROW_P
track(y + RAIL, strap([out_p], (0, 2, 4), y + RAIL) + strap([hold_gp, hold_cp], (0,), y + RAIL) + [VDD_X])
track(y + RAIL_HIGH, strap([out_p], (0, 2, 4), y + RAIL_HIGH) + [VDD_X])
track(y + OUT_LOW, strap([out_p], (1, 3), y + OUT_LOW) + [OUT_X])
track(y + OUT_HIGH, strap([out_p], (1, 3), y + OUT_HIGH) + [OUT_X])
track(y + DRAIN, strap([hold_gp], (1,), y + DRAIN) + [GP_X])
cp_x = extend(hold_cp, 1, y + CLAMP)
track(y + HOLD, [tab(gate_line(unit, +1), True, y + HOLD) for unit in (hold_gp, hold_cp)] + [HOLDB_X])
track(y + GATE, [tab(gate_line(out_p, +1), True, y + GATE), GP_X])


# wells, implant and thick oxide

draw("NWell", out_p.activ.left - 0.62, ROW_P - 0.62, hold_cp.activ.right + 0.62, well_tie.activ.top + 0.62)
draw("pSD", out_p.activ.left - 0.18, ROW_P - 0.4, hold_cp.activ.right + 0.18, out_p.activ.top + 0.4)
draw("ThickGateOx", 0.3, FLOOR, hold_cn.activ.right + 0.7, well_tie.activ.top + 1.0)


# Miller capacitors, cp on the left and cn on the right, each wired the same way
# They sit over the device rows, which the kit's deck allows. The bottom plates are on out,
# so they screen both top plates from the wiring underneath.

cap = sheet.layout.create_cell("cmim", "SG13_dev", {"w": f"{SIDE}u", "l": f"{SIDE}u"})
TAB = (SIDE - 12.0, SIDE - 8.0)   # top plate tab, from the MIM's left edge
clamp_x = {}
plates = []
for net, left in (("cp", 0.0), ("cn", SIDE + 2 * PLATE + 0.6)):
    mim = db.DBox(left + PLATE, CAP_Y + PLATE, left + PLATE + SIDE, CAP_Y + PLATE + SIDE)
    top.insert(db.DCellInstArray(cap.cell_index(), db.DTrans(mim.left, mim.bottom)))
    plates.append(mim.enlarged(PLATE, PLATE))

    # top plate, out past the bottom plate to a Metal5 island, then down to Metal3
    x0, x1 = mim.left + TAB[0], mim.left + TAB[1]
    draw("TopMetal1", x0, FLOOR, x1, mim.bottom + 2.0)
    draw("Metal5", x0, FLOOR, x1 + 1.6, CAP_Y - 0.6)
    for k in (1.0, 2.0, 3.0):
        draw("TopVia1", x0 + k - 0.21, 1.69, x0 + k + 0.21, 2.11)
    for dx in (0.5, 1.1):
        for height in (1.6, 2.2):
            via("Metal4", x1 + dx, height)
    draw("Metal4", x1 + 0.2, 1.3, x1 + 1.4, 2.5)
    clamp_x[net] = snap(x1 + 0.8)
    via("Metal3", clamp_x[net], 1.9)

    # bottom plate, Via4 along its lower margin onto the out strap
    for k in range(int((SIDE - 1.0) / 2.0) + 1):
        via("Metal4", mim.left + 0.5 + 2.0 * k, CAP_Y + 0.3)
right = plates[-1].right
draw("Metal4", PLATE + 0.2, CAP_Y + 0.05, right - PLATE - 0.2, CAP_Y + 0.55)
track(ROW_P + CLAMP, [cp_x, clamp_x["cp"]])
track(ROW_N + CLAMP, [cn_x, clamp_x["cn"]])


# ties, and supply buses along the lower edge to a second pair of stubs at the right end

VDD_BUS, VSS_BUS = 1.4, 2.1
END_VSS_X, END_VDD_X = clamp_x["cn"] + 2.4, clamp_x["cn"] + 4.4
xs = [TIE_LEFT + 0.5 + k for k in range(int(TIE_RIGHT - TIE_LEFT - 0.6) + 1)]
for x in xs:
    sheet.via1(x, VSS_BUS)
track(VSS_BUS, xs + [END_VSS_X])
track(VDD_BUS, [VDD_X, END_VDD_X])
well_y = well_tie.activ.center().y
xs = [1.5 + k for k in range(int(well_tie.activ.width() - 0.6) + 1)]
for x in xs:
    sheet.via1(x, well_y)
track(well_y, xs + [VDD_X])


# port stubs

via("Metal3", OUT_X, CAP_Y + 0.3)
port("out", OUT_X, [ROW_N + OUT_LOW, ROW_N + OUT_HIGH, ROW_P + OUT_LOW, ROW_P + OUT_HIGH], width=0.8)
port("vss", VSS_X, [VSS_BUS, ROW_N + RAIL, ROW_N + RAIL_HIGH], width=0.8)
port("gn", GN_X, [ROW_N + DRAIN, ROW_N + GATE])
port("hold", HOLD_X, [ROW_N + HOLD])
port("gp", GP_X, [ROW_P + DRAIN, ROW_P + GATE])
port("holdb", HOLDB_X, [ROW_P + HOLD])
port("vdd", VDD_X, [VDD_BUS, ROW_P + RAIL, ROW_P + RAIL_HIGH, well_y], width=0.8)
port("cp", clamp_x["cp"], [ROW_P + CLAMP])
port("cn", clamp_x["cn"], [ROW_N + CLAMP])
port("vss", END_VSS_X, [VSS_BUS], width=0.8)
port("vdd", END_VDD_X, [VDD_BUS], width=0.8)


# GDS and picture

sheet.write(arguments.gds, arguments.png)
