# impscf_sc layout

import re
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))

import primitives  # noqa: E402
from primitives import ROOT, Placements, hwire, label, make_devices, rect, square, vwire  # noqa: E402

# Keep the switch devices apart from the OTA's, because both scripts may run at once.
primitives.DEVICE_DIR = ROOT / "build" / "gds" / "devices_sc"

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
GATE_BELOW = {"l": 0.35, "guard": 1, "topc": 0, "botc": 1}
DEVICES = {
    "impscf_sc_nfet_w0p42": (NFET, {"w": 0.42, **GATE_BELOW}),
    "impscf_sc_nfet_w1": (NFET, {"w": 1, **GATE_BELOW}),
    "impscf_sc_nfet_w0p5": (NFET, {"w": 0.5, **GATE_BELOW}),
    "impscf_sc_pfet_w1": (PFET, {"w": 1, **GATE_BELOW}),
    "impscf_sc_pfet_w0p5": (PFET, {"w": 0.5, **GATE_BELOW}),
}

# Array grid
CAP = 6.92
RIM = 0.2
GAP = 3.4
AXIS_GAP = 5.0
PITCH = CAP + GAP
VIA3_INSET = 0.36
TOP_INSET = 0.195
CLEAR = 1.35
STRAP = 0.8

# Switch rows, with the array's bottom edge at y = 0
RING_TOP = -5.5
NET_A = RING_TOP + 0.55
NET_B = RING_TOP + 1.15
BUS_A = -2.2
BUS_VCM = -3.0
VX_ROW = -2.0
SHIELD_TOP = -0.2
SHIELD_BOTTOM = RING_TOP + 0.3
VDD_STRIP = (RING_TOP - 0.75, RING_TOP - 0.2)
LOWER_VSS = (RING_TOP - 3.0, RING_TOP - 1.25)
PHASE_ROW = [RING_TOP - 3.5 - 0.7 * k for k in range(6)]
EDGE = 51.7

# Transmission gates: centre, mirrored, p device, n device, nets (outer, inner), gates (p, n)
TG_PITCH = 6.6
TGS = [
    ("S1", -3.2 - 3 * TG_PITCH, False, "pfet_w1", "nfet_w0p42", ("VIN", "a2"), ("P1DB", "P1D")),
    ("S2", -3.2 - 2 * TG_PITCH, False, "pfet_w1", "nfet_w0p42", ("a2", "VCM"), ("P2DB", "P2D")),
    ("D3", -3.2 - TG_PITCH, False, "pfet_w0p5", "nfet_w0p5", ("VX", "VX"), ("P1", "P1B")),
    ("S3", -3.2, False, "pfet_w1", "nfet_w1", ("VX", "b"), ("P1B", "P1")),
    ("S4", 3.2, True, "pfet_w1", "nfet_w1", ("VCM", "b"), ("P2B", "P2")),
    ("S6", 3.2 + 2 * TG_PITCH, True, "pfet_w1", "nfet_w0p42", ("a3", "VCM"), ("P2DB", "P2D")),
    ("S5", 3.2 + 3 * TG_PITCH, True, "pfet_w1", "nfet_w0p42", ("VOUT", "a3"), ("P1DB", "P1D")),
]
PHASES = {"P1": 0, "P2": 0, "P1B": 1, "P2B": 1, "P1D": 2, "P1DB": 3, "P2D": 4, "P2DB": 5}
BUS_LEFT, BUS_RIGHT = -27.6, 27.6

top = gdstk.Cell("impscf_sc")


def stack(x, y, bottom, top_metal):
    """Via stack with landing pads large enough for the met3 and met4 area rules."""
    metals = ["met1", "met2", "met3", "met4"]
    cuts = {"met1": ("via1", 0.15), "met2": ("via2", 0.2), "met3": ("via3", 0.2)}
    pads = {"met1": 0.4, "met2": 0.4, "met3": 0.5, "met4": 0.5}
    low, high = metals.index(bottom), metals.index(top_metal)
    for index in range(low, high + 1):
        square(top, metals[index], x, y, pads[metals[index]])
    for index in range(low, high):
        name, size = cuts[metals[index]]
        square(top, name, x, y, size)


# Grid positions
def column_left(column):
    if column <= 4:
        return -AXIS_GAP / 2 - CAP - (4 - column) * PITCH
    return AXIS_GAP / 2 + (column - 5) * PITCH


def row_bottom(row):
    return (7 - row) * PITCH


def centre(row, column):
    return column_left(column) + CAP / 2, row_bottom(row) + CAP / 2


# Read the unit map from the schematic
ROLES = {}
schematic = (ROOT / "cells" / "impscf_sc.spice").read_text()
for role, row, column in re.findall(r"^X(C2|C3|CA|SP|DM)_r(\d)c(\d)", schematic, re.M):
    ROLES[int(row), int(column)] = role
assert len(ROLES) == 80, f"expected 80 units in the schematic, found {len(ROLES)}"
print(f"placing {len(ROLES)} MIM units")


# Draw the units
def unit(row, column):
    x0, y0 = column_left(column), row_bottom(row)
    rect(top, "met3", x0 - RIM, y0 - RIM, x0 + CAP + RIM, y0 + CAP + RIM)
    rect(top, "capm", x0, y0, x0 + CAP, y0 + CAP)
    rect(top, "met4", x0 + TOP_INSET, y0 + TOP_INSET, x0 + CAP - TOP_INSET, y0 + CAP - TOP_INSET)
    count = int(round((CAP - 2 * VIA3_INSET + 0.2) / 0.4))
    for i in range(count):
        for j in range(count):
            xv = x0 + VIA3_INSET + 0.1 + 0.4 * i
            yv = y0 + VIA3_INSET + 0.1 + 0.4 * j
            square(top, "via3", xv, yv, 0.2)


for (row, column) in ROLES:
    unit(row, column)

# Record the matched units, C2 against C3 for the gain and CA against C3 for the pole
placements = Placements("impscf_sc")
placements.group("quad", PITCH, PITCH)
placements.group("integrator", PITCH, PITCH)
for (row, column), role in sorted(ROLES.items()):
    if role in ("C2", "C3"):
        placements.add("quad", role, *centre(row, column))
    if role in ("CA", "C3"):
        placements.add("integrator", role, *centre(row, column))


# Short dummies and spares below their plates
def short_tab(row, column, offset=0.0):
    xc, _ = centre(row, column)
    yb = row_bottom(row)
    rect(top, "met3", xc - 0.5, yb - 1.0, xc + 0.5, yb)
    rect(top, "met4", xc - 0.5, yb - 0.95, xc + 0.5, yb + TOP_INSET + 0.1)
    square(top, "via3", xc + offset, yb - 0.6, 0.2)


for (row, column), role in ROLES.items():
    if role == "DM":
        short_tab(row, column)
    elif role == "SP":
        short_tab(row, column, offset=0.25)

# Join the dummy ring on met4, open between r3c0 and r4c0 for the VX port
for (row, column), role in ROLES.items():
    if role != "DM":
        continue
    xc, yc = centre(row, column)
    if ROLES.get((row, column + 1)) == "DM" and row == 0:
        hwire(top, "met4", xc, centre(row, column + 1)[0], yc, STRAP)
    if ROLES.get((row + 1, column)) == "DM" and column in (0, 9) and (row, column) != (3, 0):
        vwire(top, "met4", xc, centre(row + 1, column)[1], yc, STRAP)

# Join CA plates, VOUT on met3 below the centre line and VX on met4 above it
for (row, column), role in ROLES.items():
    if role != "CA":
        continue
    xc, yc = centre(row, column)
    right = ROLES.get((row, column + 1))
    if right == "CA" and not (column == 4 and row >= 3):
        x1 = column_left(column + 1)
        hwire(top, "met3", xc, x1 + 1.0, yc - 2.0, STRAP)
        hwire(top, "met4", xc, x1 + 1.0, yc + 2.0, STRAP)
    below = ROLES.get((row + 1, column))
    if below == "CA" and column not in (4, 5):
        y1 = row_bottom(row + 1) + CAP
        vwire(top, "met3", xc - 2.0, y1 - 1.0, yc, STRAP)
        vwire(top, "met4", xc + 2.0, y1 - 1.0, yc, STRAP)

# Quad: b on met4 as a cross on the axis, a2 and a3 leave on met2 through plate tabs
A_LINES = {}
for (row, column), role in ROLES.items():
    if role not in ("C2", "C3"):
        continue
    xc, yc = centre(row, column)
    side = 1 if role == "C3" else -1
    xt = xc + side * 1.5
    yb = row_bottom(row)
    rect(top, "met3", xt - 0.4, yb - 0.9, xt + 0.4, yb)
    square(top, "via2", xt, yb - 0.6, 0.2)
    square(top, "met2", xt, yb - 0.6, 0.4)
    if row == 3:
        A_LINES[xt] = ("a2" if role == "C2" else "a3", yb - 0.6)
    hwire(top, "met4", 0.0, xc, yc, 1.0)

# Cross a2 and a3 under the ring's bottom side, where met3 hides them from b
cross_y = row_bottom(4) - GAP / 2
tab_y = row_bottom(4) - 0.6
a2_low, a2_high = -AXIS_GAP / 2 - CAP / 2 - 1.5, AXIS_GAP / 2 + CAP / 2 - 1.5
a3_low, a3_high = -a2_high, -a2_low
vwire(top, "met2", a3_low, cross_y - 0.15, tab_y, 0.3)
hwire(top, "met2", a3_low - 0.15, a3_high, cross_y, 0.3)
stack(a2_high, tab_y, "met1", "met2")
vwire(top, "met1", a2_high, cross_y - 0.15, tab_y, 0.3)
hwire(top, "met1", a2_low, a2_high + 0.15, cross_y, 0.3)
stack(a2_low, cross_y, "met1", "met2")

quad_top = row_bottom(3) + CAP
quad_bottom = row_bottom(4)
quad_left = column_left(4)
quad_right = column_left(5) + CAP
y_top_plate = centre(3, 4)[1]
vwire(top, "met4", 0.0, NET_B, y_top_plate, 0.5)
print("quad b cross and a2/a3 tabs placed")

# Shield the quad and the b channel with VSS on met3 and met4
ring_in, ring_out = CLEAR, GAP - CLEAR
ring = gdstk.rectangle((quad_left - ring_out, quad_bottom - ring_out), (quad_right + ring_out, quad_top + ring_out))
hole = gdstk.rectangle((quad_left - ring_in, quad_bottom - ring_in), (quad_right + ring_in, quad_top + ring_in))
strip = gdstk.rectangle((-(AXIS_GAP / 2 - CLEAR), SHIELD_TOP - 0.1), (AXIS_GAP / 2 - CLEAR, quad_top + ring_in))
for shape in gdstk.boolean(gdstk.boolean(ring, hole, "not"), strip, "or", layer=70, datatype=20):
    top.add(shape)
opening = gdstk.rectangle((-0.75, quad_bottom - ring_out - 0.1), (0.75, quad_bottom - ring_in + 0.1))
for shape in gdstk.boolean(gdstk.boolean(ring, hole, "not"), opening, "not", layer=71, datatype=20):
    top.add(shape)
guard_top = quad_bottom - ring_in
for sign in (-1, 1):
    rect(top, "met4", sign * 0.75, RING_TOP + 0.9, sign * 1.15, guard_top)
    for k in range(int((guard_top - 0.4 - SHIELD_TOP) // 2.0) + 1):
        square(top, "via3", sign * 0.95, guard_top - 0.4 - 2.0 * k, 0.2)
for x, y in [(quad_left - GAP / 2, quad_bottom - GAP / 2), (quad_right + GAP / 2, quad_top + GAP / 2),
             (quad_left - GAP / 2, quad_top + GAP / 2), (quad_right + GAP / 2, quad_bottom - GAP / 2)]:
    square(top, "via3", x, y, 0.2)
print("quad ring and b channel shield placed")

# Switches
device = {name.replace("impscf_sc_", ""): value for name, value in make_devices(DEVICES).items()}


def ring_top(cell):
    return max(p.bounding_box()[1][1] for p in cell.get_polygons(layer=67, datatype=20))


def tie(x, y):
    square(top, "mcon", x, y, 0.17)
    stack(x, y, "met1", "met3")


TERMINALS = {}
for name, xc, mirrored, pname, nname, (outer, inner), (pgate, ngate) in TGS:
    sign = -1 if mirrored else 1
    columns = {}
    for kind, dname, dx in (("p", pname, -1.5), ("n", nname, 1.5)):
        cell = device[dname].cell
        x = xc + sign * dx
        y = RING_TOP - ring_top(cell)
        top.add(gdstk.Reference(cell, (x, y)))
        strips = sorted(device[dname].strips)
        gate_x, gate_y, _ = device[dname].pads[0]
        columns[kind] = (x, y, strips)

        # Tie the guard ring on both sides
        tie_y = RING_TOP - 0.475 if kind == "p" else RING_TOP - 1.5
        for side in (-1, 1):
            tie(x + side * 0.89, tie_y)

        # Drop the gate to its phase bus
        gate = pgate if kind == "p" else ngate
        bus_y = PHASE_ROW[PHASES[gate]]
        vwire(top, "met1", x + gate_x, bus_y, y + gate_y, 0.23)
        stack(x + gate_x, bus_y, "met1", "met2")

    # Source and drain strips up to the outer (A) and inner (B) net lines
    px, py, pstrips = columns["p"]
    nx, ny, nstrips = columns["n"]
    p_outer, p_inner = (pstrips[0], pstrips[1]) if not mirrored else (pstrips[1], pstrips[0])
    n_outer, n_inner = (nstrips[0], nstrips[1]) if not mirrored else (nstrips[1], nstrips[0])
    for (sx, s0, s1), (cx, cy), level in ((p_outer, (px, py), NET_A), (n_outer, (nx, ny), NET_A),
                                         (p_inner, (px, py), NET_B), (n_inner, (nx, ny), NET_B)):
        x = cx + sx
        rect(top, "met1", x - 0.115, cy + s1 - 0.1, x + 0.115, level)
        rect(top, "met1", x - 0.13, level - 0.16, x + 0.13, level + 0.16)
        square(top, "via1", x, level, 0.15)
        rect(top, "met2", x - 0.16, level - 0.15, x + 0.16, level + 0.15)
    outer_up = xc - sign * 2.9
    inner_up = xc + sign * 0.3
    hwire(top, "met2", outer_up, nx + n_outer[0], NET_A, 0.3)
    hwire(top, "met2", px + p_inner[0], nx + n_inner[0], NET_B, 0.3)
    TERMINALS[name] = [(outer, outer_up, NET_A), (inner, inner_up, NET_B)]
print(f"placed {len(TGS)} transmission gates")

# b joins S3 and S4 on the axis
hwire(top, "met2", -4.6, 4.6, NET_B, 0.3)
stack(0.0, NET_B, "met2", "met4")

# Phase buses with their ports
for phase, index in PHASES.items():
    y = PHASE_ROW[index]
    if phase in ("P1", "P1B"):
        hwire(top, "met2", BUS_LEFT, -0.3, y, 0.3)
        label(top, phase, "met2", BUS_LEFT + 0.3, y, 0.3)
    elif phase in ("P2", "P2B"):
        hwire(top, "met2", 0.3, BUS_RIGHT, y, 0.3)
        label(top, phase, "met2", BUS_RIGHT - 0.3, y, 0.3)
    else:
        hwire(top, "met2", BUS_LEFT, BUS_RIGHT, y, 0.3)
        label(top, phase, "met2", BUS_LEFT + 0.3, y, 0.3)

# Row buses for a2, a3, VCM and VIN on met1 under the shield, a2 and a3 kept off the axis
BUSES = {"a2": (BUS_A, []), "a3": (BUS_A, []), "VCM": (BUS_VCM, []), "VIN": (BUS_A, [])}
for terminals in TERMINALS.values():
    for net, x, y in terminals:
        if net in BUSES:
            BUSES[net][1].append(x)
            vwire(top, "met2", x, y, BUSES[net][0], 0.3)
            stack(x, BUSES[net][0], "met1", "met2")
for xt, (net, y) in A_LINES.items():
    BUSES[net][1].append(xt)
    vwire(top, "met2", xt, BUSES[net][0], y, 0.3)
    stack(xt, BUSES[net][0], "met1", "met2")
for (row, column), role in ROLES.items():
    if role == "SP":
        xs = centre(row, column)[0] - 0.25 * (1 if column < 5 else -1)
        yb = row_bottom(row)
        rect(top, "met3", xs - 0.3, yb - 1.0, xs + 0.3, yb - 0.2)
        square(top, "via2", xs, yb - 0.6, 0.2)
        square(top, "met2", xs, yb - 0.6, 0.4)
        vwire(top, "met2", xs, BUS_VCM, yb - 0.6, 0.3)
        if xs not in BUSES["VCM"][1]:
            BUSES["VCM"][1].append(xs)
            stack(xs, BUS_VCM, "met1", "met2")
BUSES["VIN"][1].append(-45.0)
for net, (y, xs) in BUSES.items():
    hwire(top, "met1", min(xs) - 0.2, max(xs) + 0.2, y, 0.3)
label(top, "VIN", "met1", -44.8, BUS_A, 0.3)
label(top, "VCM", "met1", min(BUSES["VCM"][1]) + 0.5, BUS_VCM, 0.3)

# VX on met4: out to the left edge between r3c0 and r4c0, and down the c3/c4 gap into D3 and S3
vx_port_y = row_bottom(3) - GAP / 2
hwire(top, "met4", -EDGE, centre(3, 1)[0] + 2.0, vx_port_y, 0.6)
label(top, "VX", "met4", -EDGE + 0.4, vx_port_y, 0.4)
vx_x = column_left(4) - GAP / 2
vx_from = centre(6, 3)[1] + 2.0
vwire(top, "met4", vx_x, VX_ROW, vx_from + STRAP / 2, STRAP)
vx_points = [(x, y) for name in ("D3", "S3") for net, x, y in TERMINALS[name] if net == "VX"]
hwire(top, "met4", min(x for x, _ in vx_points) - 0.25, max(x for x, _ in vx_points) + 0.25, VX_ROW, STRAP)
for x, y in vx_points:
    vwire(top, "met4", x, y, VX_ROW, 0.5)
    stack(x, y, "met2", "met4")

# VOUT: met3 down the c5/c6 gap, met4 past the dummy row into S5
vo_x = column_left(6) - GAP / 2
vo_from = centre(6, 6)[1] - 2.0
vo_turn = row_bottom(6) - GAP / 2
vwire(top, "met3", vo_x, vo_turn - 0.3, vo_from + STRAP / 2, 0.6)
stack(vo_x, vo_turn, "met3", "met4")
vwire(top, "met4", vo_x, VX_ROW, vo_turn, STRAP)
s5_x, s5_y = [(x, y) for net, x, y in TERMINALS["S5"] if net == "VOUT"][0]
hwire(top, "met4", vo_x - 0.4, s5_x + 0.25, VX_ROW, STRAP)
vwire(top, "met4", s5_x, s5_y, VX_ROW, 0.5)
stack(s5_x, s5_y, "met2", "met4")

# VOUT port at the left edge through the r5/r6 gap of the dummy column
port_y = row_bottom(5) - GAP / 2
gap_x = column_left(1) - GAP / 2
hwire(top, "met3", -EDGE, gap_x + 0.3, port_y, 0.6)
vwire(top, "met3", gap_x, port_y - 0.3, centre(5, 1)[1] - 2.0 + 0.3, 0.6)
hwire(top, "met3", gap_x - 0.3, column_left(1), centre(5, 1)[1] - 2.0, 0.6)
label(top, "VOUT", "met3", -EDGE + 0.4, port_y, 0.4)

# Shield plane (VSS) over the switch row, with holes for the via stacks
plane = gdstk.rectangle((-EDGE, SHIELD_BOTTOM), (EDGE, SHIELD_TOP))
holes = [gdstk.rectangle((x - 0.75, SHIELD_BOTTOM - 0.1), (x + 0.75, y + 0.75))
         for x, y in vx_points + [(0.0, NET_B), (s5_x, s5_y)]]
for shape in gdstk.boolean(plane, holes, "not", layer=70, datatype=20):
    top.add(shape)
rect(top, "met3", -EDGE, LOWER_VSS[0], EDGE, LOWER_VSS[1])
rect(top, "met3", BUS_RIGHT + 0.5, LOWER_VSS[0], EDGE, SHIELD_TOP)
rect(top, "met3", -EDGE, VDD_STRIP[0], BUS_RIGHT, VDD_STRIP[1])
label(top, "VDD", "met3", -EDGE + 0.4, sum(VDD_STRIP) / 2, 0.4)
label(top, "VSS", "met3", -EDGE + 0.4, sum(LOWER_VSS) / 2, 0.4)

# Write the cell
out = ROOT / "build" / "gds" / "impscf_sc.gds"
out.parent.mkdir(parents=True, exist_ok=True)
library = gdstk.Library("impscf_sc", unit=1e-6, precision=1e-9)
library.add(top, *top.dependencies(True))
library.write_gds(str(out))
print(f"wrote {out.relative_to(ROOT)}")
placements.write(out.with_suffix(".placement.json"))
