# impscf_ota layout

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))

from primitives import ROOT, Placements, hwire, label, make_devices, rect, square, strip_via, tap_strip, via, vwire  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
DEVICES = {
    "impscf_ota_nfet_w7p5_l1": (NFET, {"w": 7.5, "l": 1, "guard": 0, "topc": 1, "botc": 0}),
    "impscf_ota_nfet_w5_l2": (NFET, {"w": 5, "l": 2, "guard": 0, "topc": 1, "botc": 0}),
    "impscf_ota_pfet_w5_l2": (PFET, {"w": 5, "l": 2, "guard": 0, "topc": 0, "botc": 1}),
    "impscf_ota_nfet_w4_l20": (NFET, {"w": 4, "l": 20, "guard": 0, "topc": 1, "botc": 1}),
    "impscf_ota_pfet_w0p84_l0p15": (PFET, {"w": 0.84, "l": 0.15, "guard": 0, "topc": 0, "botc": 1}),
    "impscf_ota_nfet_w0p42_l0p15": (NFET, {"w": 0.42, "l": 0.15, "guard": 0, "topc": 1, "botc": 0}),
    "impscf_ota_nfet_w1_l0p5": (NFET, {"w": 1, "l": 0.5, "guard": 0, "topc": 1, "botc": 0}),
    "impscf_ota_res_w0p35_l22p5": ("sky130_fd_pr__res_high_po_0p35", {"w": 0.35, "l": 22.5, "guard": 0}),
    "impscf_ota_res_w1p41_l24p4": ("sky130_fd_pr__res_high_po_1p41", {"w": 1.41, "l": 24.4, "guard": 0}),
    "impscf_ota_mim_w28p5": ("sky130_fd_pr__cap_mim_m3_1", {"w": 28.5, "l": 28.5}),
    "impscf_ota_mim_w27p22": ("sky130_fd_pr__cap_mim_m3_1", {"w": 27.22, "l": 27.22}),
}

# spine columns (met3) either side of the core, edge lines (met1) right of the DAC
SPINE = {"OUT": 236.0, "VSS": 237.5, "TAIL": 239.0, "VDD": 243.5, "X": 166.0, "D": 167.5, "LOGIC_VDD": 169.0}
EDGE = {"VSS": 253.0, "N0": 254.0, "N1": 255.0, "N2": 256.0, "N3": 257.0, "N4": 258.0, "NE": 259.0}

top = gdstk.Cell("impscf_ota")
dev = make_devices(DEVICES, "impscf_ota_devices")
placements = Placements("impscf_ota")


def place(name, x, y, mirror=False):
    top.add(gdstk.Reference(dev[name].cell, (x, y), x_reflection=mirror))


def strips(name, x, y, mirror=False):
    """Source/drain strips (x, bottom, top) and gate pads (x, y) of a placed device."""
    device = dev[name]
    sign = -1 if mirror else 1
    bars = []
    for sx, y0, y1 in device.strips:
        low, high = sorted((y + sign * y0, y + sign * y1))
        bars.append((x + sx, low, high))
    pads = [(x + px, y + sign * py) for px, py, _ in device.pads]
    return bars, pads


def short(name, x, y, mirror=False):
    """Covers a dummy's strips and pads with met1 so that all its terminals are one net."""
    device = dev[name]
    sign = -1 if mirror else 1
    x0 = min(s[0] for s in device.strips) - 0.115
    x1 = max(s[0] for s in device.strips) + 0.115
    ys = [s[1] for s in device.strips] + [s[2] for s in device.strips]
    ys += [b[2][0][1] for b in device.pads] + [b[2][1][1] for b in device.pads]
    rect(top, "met1", x + x0, y + sign * min(ys), x + x1, y + sign * max(ys))


# ---------------------------------------------------------------- DAC array
# Each slot is one unit sink, two 4/20 devices in series sharing their middle
# contact. Rows -1 and 13 and columns -1 and 4 are dummies.
UNIT = "impscf_ota_nfet_w4_l20"
UX, UY = 42.0, 6.0
X0, Y0 = 10.5, 3.0
PATTERN = [
    "RRRd",
    "RRRR",
    "R44R",
    "4344",
    "4224",
    "3143",
    "30E3",
    "3413",
    "4224",
    "4434",
    "R44R",
    "RRRR",
    "dRRR",
]
DAC_MEMBER = {"R": "reference", "0": "bit0", "1": "bit1", "2": "bit2", "3": "bit3", "4": "bit4", "E": "extra"}
BIT_NET = {"0": "N0", "1": "N1", "2": "N2", "3": "N3", "4": "N4", "E": "NE"}
TRACK = {"VSS": -1.65, "N0": -1.1, "N1": -0.55, "N2": 0.0, "N3": 0.55, "N4": 1.1, "NE": 1.65}


def slot_origin(row, column):
    return X0 + (column + 1) * UX, Y0 + (row + 1) * UY


def dac_array():
    print("placing the DAC array")
    placements.group("dac", UX, UY)
    for row in range(-1, 14):
        kinds = ["d"] * 6 if row in (-1, 13) else ["d"] + list(PATTERN[row]) + ["d"]
        y = Y0 + (row + 1) * UY
        nets_here = {"VSS"}
        active = []
        for column, kind in zip(range(-1, 5), kinds):
            x, _ = slot_origin(row, column)
            place(UNIT, x, y)
            place(UNIT, x + 20.29, y)
            drain, source = x - 10.145, x + 30.435

            # tie dummies to VSS
            if kind == "d":
                rect(top, "met1", x - 10.26, y - 2.39, x + 30.55, y + 2.39)
                strip_via(top, source, y + TRACK["VSS"])
                continue

            active.append(x)
            placements.add("dac", DAC_MEMBER[kind], x, y)
            strip_via(top, source, y + TRACK["VSS"])
            if kind == "R":
                rect(top, "met1", drain - 0.115, y + 1.9, drain + 0.115, y + 2.3)
            else:
                net = BIT_NET[kind]
                nets_here.add(net)
                strip_via(top, drain, y + TRACK[net])

        # join the gates of the row, top and bottom
        if active:
            for sign in (1, -1):
                rect(top, "met1", min(active) - 10.26, y + sign * 2.16, max(active) + 30.27, y + sign * 2.39)

        # run the row tracks to the edge lines
        for net in nets_here:
            hwire(top, "met2", X0 - 10.3, EDGE[net] + 0.2, y + TRACK[net], 0.3)
            via(top, EDGE[net], y + TRACK[net], "met1", "met2")

    # Run a substrate tap between every two rows, because a unit is 40 um long
    # and no point of its diffusion may lie more than 15 um from a tap (LU.2).
    # The taps reach VSS through the dummy columns.
    for row in range(-2, 14):
        y = Y0 + (row + 1) * UY + UY / 2
        x0, x1 = X0 - 10.3, X0 + 5 * UX + 30.6
        rect(top, "tap", x0, y - 0.205, x1, y + 0.205)
        rect(top, "psdm", x0 - 0.125, y - 0.33, x1 + 0.125, y + 0.33)
        rect(top, "li", x0, y - 0.085, x1, y + 0.085)
        count = int((x1 - x0 - 0.4) // 1.0) + 1
        for index in range(count):
            square(top, "licon", x0 + 0.2 + index * 1.0, y, 0.17)
        for column in (-1, 4):
            xu = X0 + (column + 1) * UX
            for index in range(38):
                square(top, "mcon", xu - 9.5 + index * 1.0, y, 0.17)
            rect(top, "met1", xu - 10.26, y - 0.61, xu + 30.55, y + 0.61)

    # join the gate bars of every row
    it_x = (slot_origin(0, 1)[0] + 30.58 + slot_origin(0, 2)[0] - 10.29) / 2
    bottom = slot_origin(0, 0)[1] - 2.39
    vwire(top, "met1", it_x, bottom, Y0 + 15 * UY + 1.0, 0.4)
    label(top, "IT", "met1", it_x, Y0 + 15 * UY + 0.6)

    # run the edge lines up to the bit buses, and tie every row to the VSS spine
    array_bottom, array_top = Y0 - 2.0, Y0 + 14 * UY + 2.0
    for net in EDGE:
        vwire(top, "met1", EDGE[net], array_bottom, BUS_Y.get(net, array_top) + 0.3, 0.4)
    for row in range(-1, 14):
        via(top, SPINE["VSS"], Y0 + (row + 1) * UY + TRACK["VSS"], "met2", "met3")


# ---------------------------------------------------------------- steering logic
# Standard-cell style: pfets above, nfets below, one gate net a column. Three
# met2 channels: nfet drains (bottom), gates (middle), pfet drains (top).
PSMALL, NSMALL, NSWITCH = "impscf_ota_pfet_w0p84_l0p15", "impscf_ota_nfet_w0p42_l0p15", "impscf_ota_nfet_w1_l0p5"
LX0, LY0 = 50.0, 97.0
PITCH = 2.0
N_ROW, P_ROW, VDD_RAIL = 6.2, 12.0, 17.9
BOTTOM = {"N": 1.0, "UP": 1.55, "DOWN": 2.1, "VDD": 2.65, "BN": 3.2, "GUP": 3.75, "GDOWN": 4.3, "GDUMP": 4.85, "SN": 5.4}
MIDDLE = {"B": 7.6, "S": 8.15, "SN": 8.7, "BN": 9.25, "GUP": 9.8, "GDOWN": 10.35, "GDUMP": 10.9}
UPPER = {"BN": 13.3, "GUP": 13.85, "GDOWN": 14.4, "GDUMP": 14.95, "MIDU": 15.5, "MIDD": 16.05, "MIDP": 16.6, "SN": 17.15}
BUS_Y = {"N0": 93.8, "N1": 93.3, "N2": 92.8, "N3": 92.3, "N4": 91.8, "NE": 91.3}
GLOBAL = {"UP", "DOWN", "VDD", "S", "SN"}

# gate, pfet (left, right), nfet (left, right); a switch has no pfet
STEER = [
    ("B", ("VDD", "BN"), ("VSS", "BN")),
    ("SN", ("VDD", "MIDU"), ("VSS", "GUP")),
    ("BN", ("MIDU", "GUP"), ("GUP", "VSS")),
    ("S", ("VDD", "MIDD"), ("VSS", "GDOWN")),
    ("B", ("MIDD", "GDOWN"), ("GDOWN", "VSS")),
    ("GUP", ("VDD", "MIDP"), ("VSS", "GDUMP")),
    ("GDOWN", ("MIDP", "GDUMP"), ("GDUMP", "VSS")),
    ("GUP", None, ("N", "UP")),
    ("GDOWN", None, ("N", "DOWN")),
    ("GDUMP", None, ("N", "VDD")),
]
EXTRA = [
    ("S", ("VDD", "SN"), ("VSS", "SN")),
    ("SN", None, ("N", "DOWN")),
    ("S", None, ("N", "VDD")),
]
# met3 risers joining a net's pieces in the three channels
RISERS = {"BN": 2.0, "GUP": 6.0, "GDOWN": 10.0, "GDUMP": 14.0}
EXTRA_RISERS = {"SN": 2.0}


def logic_cell(x0, columns, risers, port, bus_net):
    """One steering cell; returns the x span of its global track pieces."""
    pieces = {}

    def connect(channel, net, x):
        pieces.setdefault((channel, net), []).append(x)

    for index, (gate, pfet, nfet) in enumerate(columns):
        x = x0 + 1.0 + index * PITCH
        y_n = LY0 + N_ROW
        y_p = LY0 + P_ROW
        kind = NSMALL if pfet else NSWITCH
        place(kind, x, y_n)
        bars, pads = strips(kind, x, y_n)
        for (sx, low, _), net in zip(bars, nfet):
            if net == "VSS":
                rect(top, "met1", sx - 0.115, LY0, sx + 0.115, low + 0.1)
            else:
                rect(top, "met1", sx - 0.115, LY0 + BOTTOM[net] - 0.2, sx + 0.115, low + 0.1)
                strip_via(top, sx, LY0 + BOTTOM[net])
                connect("bottom", net, sx)
        stub_top = LY0 + MIDDLE[gate] + 0.2
        if pfet:
            place(PSMALL, x, y_p)
            pbars, ppads = strips(PSMALL, x, y_p)
            stub_top = ppads[0][1]
            for (sx, _, high), net in zip(pbars, pfet):
                if net == "VDD":
                    rect(top, "met1", sx - 0.115, high - 0.1, sx + 0.115, LY0 + VDD_RAIL)
                else:
                    rect(top, "met1", sx - 0.115, high - 0.1, sx + 0.115, LY0 + UPPER[net] + 0.2)
                    strip_via(top, sx, LY0 + UPPER[net])
                    connect("upper", net, sx)
        rect(top, "met1", x - 0.13, pads[0][1], x + 0.13, stub_top)
        strip_via(top, x, LY0 + MIDDLE[gate])
        connect("middle", gate, x)

    # join each net's pieces within a channel, and across channels by met3
    channels = {"bottom": BOTTOM, "middle": MIDDLE, "upper": UPPER}
    for net, offset in risers.items():
        xr = x0 + offset
        levels = [channel for channel in channels if (channel, net) in pieces]
        for channel in levels:
            connect(channel, net, xr)
            via(top, xr, LY0 + channels[channel][net], "met2", "met3")
        ys = [LY0 + channels[channel][net] for channel in levels]
        vwire(top, "met3", xr, min(ys) - 0.2, max(ys) + 0.2, 0.4)

    # take the bit node down to its bus
    xb = x0 + 2 * len(columns) + 0.2
    connect("bottom", "N", xb)
    via(top, xb, LY0 + BOTTOM["N"], "met2", "met3")
    vwire(top, "met3", xb, BUS_Y[bus_net] - 0.2, LY0 + BOTTOM["N"] + 0.2, 0.4)
    via(top, xb, BUS_Y[bus_net], "met2", "met3")
    hwire(top, "met2", xb - 0.2, EDGE[bus_net] + 0.2, BUS_Y[bus_net], 0.3)
    via(top, EDGE[bus_net], BUS_Y[bus_net], "met1", "met2")

    spans = {}
    for (channel, net), xs in pieces.items():
        if net in GLOBAL:
            spans.setdefault((channel, net), []).extend(xs)
            continue
        hwire(top, "met2", min(xs) - 0.16, max(xs) + 0.16, LY0 + channels[channel][net], 0.3)
        if net == "B":
            label(top, port, "met2", min(xs), LY0 + MIDDLE["B"], 0.26)
    return spans


def logic():
    print("placing the steering logic")
    spans = {}
    for bit in range(5):
        cell_spans = logic_cell(LX0 + bit * 21.0, STEER, RISERS, f"TRIM{bit}", f"N{bit}")
        for key, xs in cell_spans.items():
            spans.setdefault(key, []).extend(xs)
    cell_spans = logic_cell(LX0 + 105.0, EXTRA, EXTRA_RISERS, None, "NE")
    for key, xs in cell_spans.items():
        spans.setdefault(key, []).extend(xs)

    # draw the global tracks, the rails and the well
    channels = {"bottom": BOTTOM, "middle": MIDDLE, "upper": UPPER}
    right = {"UP": SPINE["X"], "DOWN": SPINE["D"], "VDD": SPINE["LOGIC_VDD"]}
    for (channel, net), xs in spans.items():
        y = LY0 + channels[channel][net]
        end = right.get(net, max(xs)) if channel == "bottom" else max(xs)
        hwire(top, "met2", min(xs) - 0.16, end + 0.2, y, 0.3)
        if net in right and channel == "bottom":
            via(top, right[net], y, "met2", "met3")
        if net == "S":
            label(top, "TRIM5", "met2", min(xs), y, 0.26)

    x_end = LX0 + 105.0 + 2 * len(EXTRA) + 1.0
    tap_strip(top, LX0 - 0.5, x_end + 1.0, LY0, "p")
    tap_strip(top, LX0 - 0.5, x_end + 1.0, LY0 + VDD_RAIL, "n")
    rect(top, "met1", x_end + 1.0, LY0 + VDD_RAIL - 0.24, SPINE["LOGIC_VDD"] + 0.3, LY0 + VDD_RAIL + 0.24)
    rect(top, "nwell", LX0 - 1.0, LY0 + P_ROW - 1.0, x_end + 1.5, LY0 + VDD_RAIL + 0.6)
    via(top, SPINE["LOGIC_VDD"], LY0 + VDD_RAIL, "met1", "met3")

    # join the VSS rail to the core's
    jog = x_end + 1.5
    rect(top, "met1", x_end + 0.8, LY0 - 0.24, jog + 0.2, LY0 + 0.24)
    rect(top, "met1", jog - 0.2, CY0 - 0.24, jog + 0.2, LY0 + 0.24)
    rect(top, "met1", jog - 0.2, CY0 - 0.24, CX0, CY0 + 0.24)


# ---------------------------------------------------------------- OTA core
# Every matched group is common-centroid by its coordinates. A side of seven
# fingers cannot split evenly over two rows, so the row that holds the odd share
# sits half a pitch over and has a dummy at its centre. The IB mirror's single
# reference can only sit on the centroid of its 15 neighbours with two inner
# dummies in the row.
CX0, CY0 = 174.0, 95.0
NMIR, NPAIR, PLOAD = "impscf_ota_nfet_w5_l2", "impscf_ota_nfet_w7p5_l1", "impscf_ota_pfet_w5_l2"
RES, RZ = "impscf_ota_res_w0p35_l22p5", "impscf_ota_res_w1p41_l24p4"
MIRROR = "d6T6T6T6TB6T6ddT6T6d"
MIRROR_PITCH = 2.9
PAIR_UPPER = "dABBAABBAd"
PAIR_LOWER = "dABBdAABd"
Y_RES, Y_N2 = 15.0, 31.9

# pfet load and second stage in three rows: pattern, centre, mirrored, VDD rail, D and X gate tracks
LOAD_X, LOAD_PITCH = CX0 + 28.0, 3.2
LOAD_ROWS = [
    ("d5354553545d", 41.2, True, 37.7, (44.6, 45.2)),
    ("d53454d35345d", 48.6, False, 52.3, (44.6, 45.2)),
    ("d5453554535d", 56.0, True, 52.3, (59.4, 60.0)),
]
RAILS = (37.7, 52.3, 60.8)
X_RZ = CX0 - 3.5
IB_X = CX0 + 1.6 + MIRROR.rindex("6") * MIRROR_PITCH

# input pair left of the X and D spines: tap rail, lower row, gate channel, upper row, tap rail
PX0, PY0 = 138.0, 117.0
PAIR_PITCH, PAIR_ROWS = 2.6, 10.2
PAIR_TAIL_X, PAIR_VSS_X = 165.0, 164.2
PAIR_TRACKS = {"lower": {"TAIL": -2.5, "D": -1.5, "X": -0.5}, "upper": {"TAIL": 2.5, "X": 1.5, "D": 0.5}}
PAIR_GATES = {"INN": 4.8, "INP": 5.4}


def spine_via(net, y, layer="met2"):
    via(top, SPINE[net], y, layer, "met3")


def pair():
    print("placing the input pair")
    placements.group("pair", PAIR_PITCH, PAIR_ROWS)
    y_lower = PY0 + 4.8
    y_upper = y_lower + PAIR_ROWS
    tap_y = {"lower": PY0, "upper": y_upper + 4.8}
    gates = {"INN": [], "INP": []}
    rows = (("lower", PAIR_LOWER, y_lower, False, PAIR_PITCH / 2), ("upper", PAIR_UPPER, y_upper, True, 0.0))
    for row, pattern, y_row, mirror, shift in rows:
        tracks = {net: y_row + offset for net, offset in PAIR_TRACKS[row].items()}
        xs = []
        for index, kind in enumerate(pattern):
            x = PX0 + PAIR_PITCH / 2 + shift + index * PAIR_PITCH
            xs.append(x)
            place(NPAIR, x, y_row, mirror)
            bars, pads = strips(NPAIR, x, y_row, mirror)
            (source, s0, s1), (drain, _, _) = bars

            # tie dummies to the row's tap rail
            if kind == "d":
                short(NPAIR, x, y_row, mirror)
                edge = s1 if mirror else s0
                rect(top, "met1", x - 0.76, edge, x + 0.76, tap_y[row])
                continue

            placements.add("pair", "M1" if kind == "A" else "M2", x, y_row)
            strip_via(top, source, tracks["TAIL"])
            strip_via(top, drain, tracks["D" if kind == "A" else "X"])

            # Run every gate stub across the whole channel, so that each finger
            # carries the same stub and crosses both gate tracks.
            net = "INN" if kind == "A" else "INP"
            px, py = pads[0]
            ys = [y_lower + offset for offset in PAIR_GATES.values()]
            rect(top, "met1", px - 0.13, min(py, min(ys) - 0.16), px + 0.13, max(py, max(ys) + 0.16))
            strip_via(top, px, y_lower + PAIR_GATES[net])
            gates[net].append(px)

        # run the row's drain tracks past both spines and its tail track to the riser
        for net in ("D", "X"):
            hwire(top, "met2", xs[0] - 0.8, SPINE["D"] + 0.2, tracks[net], 0.3)
            spine_via(net, tracks[net])
        hwire(top, "met2", xs[0] - 0.8, PAIR_TAIL_X + 0.2, tracks["TAIL"], 0.3)
        via(top, PAIR_TAIL_X, tracks["TAIL"], "met2", "met3")
        tap_strip(top, PX0, PAIR_VSS_X + 0.2, tap_y[row], "p")

    # run the gate tracks out to the ports on the left
    right = max(max(xs) for xs in gates.values()) + 0.16
    for net, offset in PAIR_GATES.items():
        hwire(top, "met2", PX0 - 1.2, right, y_lower + offset, 0.3)
        label(top, net, "met2", PX0 - 1.0, y_lower + offset, 0.26)

    # join the tail tracks on met3 and the tap rails on met1
    vwire(top, "met3", PAIR_TAIL_X, tap_y["lower"] + 2.3, y_upper + 2.7, 0.4)
    vwire(top, "met1", PAIR_VSS_X, tap_y["lower"], tap_y["upper"], 0.4)


def core():
    print("placing the OTA core")
    x_end = CX0 + 18 * 3.2
    spans = {}

    def track(net, y, x):
        spans.setdefault((net, y), []).append(x)

    # place the IB mirror with its degeneration resistors
    y_n2 = CY0 + Y_N2
    placements.group("mirror", MIRROR_PITCH, MIRROR_PITCH)
    placements.group("load", LOAD_PITCH, LOAD_ROWS[1][1] - LOAD_ROWS[0][1])
    bar_xs = []
    dummy_xs = []
    for index, kind in enumerate(MIRROR):
        x = CX0 + 1.6 + index * MIRROR_PITCH
        place(NMIR, x, y_n2)
        (source, s0, _), (drain, _, d1) = strips(NMIR, x, y_n2)[0]
        if kind == "d":
            short(NMIR, x, y_n2)
            strip_via(top, drain, y_n2 + 0.5)
            track("VSS", y_n2 + 0.5, drain)
            dummy_xs.append(x)
            continue
        bar_xs.append(x)
        placements.add("mirror", {"B": "MB", "T": "MT", "6": "M6"}[kind], x, y_n2)
        place(RES, source, CY0 + Y_RES)
        rect(top, "met1", source - 0.125, CY0 + Y_RES + 12.0, source + 0.125, s0 + 0.1)
        rect(top, "met1", source - 0.125, CY0, source + 0.125, CY0 + Y_RES - 12.0)
        if kind == "B":
            rect(top, "met1", drain - 0.115, d1 - 0.1, drain + 0.115, y_n2 + 2.7)
        else:
            net = "TAIL" if kind == "T" else "OUT"
            y = y_n2 + (-1.5 if kind == "T" else -0.5)
            strip_via(top, drain, y)
            track(net, y, drain)
    rect(top, "nsdm", CX0 + 1.6 - 1.415, y_n2 - 2.78, CX0 + 1.6 + (len(MIRROR) - 1) * MIRROR_PITCH + 1.415, y_n2 + 2.47)

    # Join the gate pads on met1, and bridge the inner dummies on met2, because
    # their shorted pads sit on the bar's line.
    ib_y = y_n2 + 2.62
    inner = [x for x in dummy_xs if min(bar_xs) < x < max(bar_xs)]
    pieces = [[bar_xs[0]]]
    for x in bar_xs[1:]:
        if any(pieces[-1][-1] < d < x for d in inner):
            pieces.append([])
        pieces[-1].append(x)
    for piece in pieces:
        rect(top, "met1", piece[0] - 0.98, ib_y - 0.115, piece[-1] + 0.98, ib_y + 0.115)
    for left, right in zip(pieces, pieces[1:]):
        strip_via(top, left[-1], ib_y)
        strip_via(top, right[0], ib_y)
        hwire(top, "met2", left[-1] - 0.16, right[0] + 0.16, ib_y, 0.3)
    via(top, IB_X, ib_y, "met1", "met4")
    label(top, "IB", "met1", min(bar_xs), ib_y, 0.2)

    # place the nulling resistor, X at the top and CZ at the bottom
    place(RZ, X_RZ, CY0 + Y_RES + 0.6)
    rz_top, rz_bottom = CY0 + Y_RES + 0.6 + 13.2, CY0 + Y_RES + 0.6 - 13.2
    via(top, X_RZ, rz_top, "met1", "met2")
    hwire(top, "met2", SPINE["X"], X_RZ, rz_top, 0.4)
    spine_via("X", rz_top)
    via(top, X_RZ, rz_bottom, "met1", "met4")

    # place the input pair in common centroid
    pair()
    track("TAIL", y_n2 - 1.5, PAIR_TAIL_X)
    via(top, PAIR_TAIL_X, y_n2 - 1.5, "met2", "met3")
    rect(top, "met1", PAIR_VSS_X - 0.2, y_n2 + 3.36, CX0, y_n2 + 3.84)

    # Place the pfet load and second stage in three rows. The lower two face one
    # gate channel and the top row has its own channel above it.
    for pattern, y_row, mirror, rail, gate_ys in LOAD_ROWS:
        y_row, rail = CY0 + y_row, CY0 + rail
        gate_y = {"D": CY0 + gate_ys[0], "X": CY0 + gate_ys[1]}
        xs = [LOAD_X + (index - (len(pattern) - 1) / 2) * LOAD_PITCH for index in range(len(pattern))]
        bottom_edge, top_edge = (-2.805, 2.445) if mirror else (-2.445, 2.805)
        rect(top, "psdm", xs[0] - 1.415, y_row + bottom_edge, xs[-1] + 1.415, y_row + top_edge)
        drains, gates = [], []
        for x, kind in zip(xs, pattern):
            place(PLOAD, x, y_row, mirror)
            bars, pads = strips(PLOAD, x, y_row, mirror)
            (source, s0, s1), (drain, _, _) = bars
            toward_rail = (rail, s0 + 0.1) if mirror else (s1 - 0.1, rail)
            rect(top, "met1", source - 0.115, toward_rail[0], source + 0.115, toward_rail[1])
            if kind == "d":
                short(PLOAD, x, y_row, mirror)
                continue
            placements.add("load", "M" + kind, x, y_row)
            net = {"3": "D", "4": "X", "5": "OUT"}[kind]
            y = y_row + {"D": -1.5, "X": -0.5, "OUT": 0.5}[net]
            strip_via(top, drain, y)
            track(net, y, drain)
            drains.append(drain)
            gate = "X" if kind == "5" else "D"
            px, py = pads[0]
            rect(top, "met1", px - 0.13, min(py, gate_y[gate] - 0.16), px + 0.13, max(py, gate_y[gate] + 0.16))
            strip_via(top, px, gate_y[gate])
            track(gate, gate_y[gate], px)
            gates.append(px)

        # give the row's D and X drain tracks, and its D and X gate tracks, the same span
        for net in ("D", "X"):
            track(net, y_row + {"D": -1.5, "X": -0.5}[net], max(drains))
            track(net, gate_y[net], max(gates))

    # run every track to its spine, D and X from the same x
    for (net, y), xs in spans.items():
        left = SPINE["X"] - 0.2 if net in ("D", "X") else min(min(xs) - 0.16, SPINE[net] - 0.2)
        hwire(top, "met2", left, max(max(xs) + 0.16, SPINE[net] + 0.2), y, 0.3)
        spine_via(net, y)

    # draw the rails, taps and well
    x_tap = x_end + 3.5
    for rail in (CY0, y_n2 + 3.6):
        tap_strip(top, CX0, SPINE["VSS"] + 0.3, rail, "p")
        spine_via("VSS", rail, "met1")
    for rail in (CY0 + y for y in RAILS):
        tap_strip(top, CX0, x_tap, rail, "n")
        rect(top, "met1", x_tap, rail - 0.24, SPINE["VDD"] + 0.3, rail + 0.24)
        via(top, SPINE["VDD"], rail, "met1", "met3")
    lower_rail = CY0 + RAILS[0]
    rect(top, "met1", SPINE["LOGIC_VDD"] - 0.3, lower_rail - 0.24, CX0, lower_rail + 0.24)
    via(top, SPINE["LOGIC_VDD"], lower_rail, "met1", "met3")
    rect(top, "nwell", CX0 - 0.6, CY0 + RAILS[0] - 0.6, x_tap + 0.6, CY0 + RAILS[-1] + 0.6)

    # draw the spine columns
    low = {"OUT": MIM_Y0 + MIM_PITCH_Y + 16.0, "VSS": Y0 + TRACK["VSS"] - 0.3, "TAIL": CY0 + 30.0, "VDD": CY0 + RAILS[0] - 0.2,
           "D": LY0 + BOTTOM["DOWN"] - 0.2, "X": LY0 + BOTTOM["UP"] - 0.2, "LOGIC_VDD": LY0 + BOTTOM["VDD"] - 0.2}
    high = {net: CY0 + RAILS[-1] + 0.2 for net in SPINE}
    high["LOGIC_VDD"] = CY0 + RAILS[0] + 0.2
    for net, x in SPINE.items():
        vwire(top, "met3", x, low[net], high[net], 0.4)
    for net in ("OUT", "VDD", "VSS"):
        label(top, net, "met3", SPINE[net], high[net] - 0.3, 0.3)


# ---------------------------------------------------------------- capacitors
# Lower row: the six decoupling units; upper row: the four Miller units. Both
# sit over the DAC array. No met3 joins two plates, since met3 within 1.34 um
# of a MIM that is not its own plate breaks capm.11: bottom plates join through
# the met4 strip on each unit's right side, top plates through tabs into the
# gap between the rows.
MIM_PITCH_X, MIM_PITCH_Y = 31.6, 32.0
MIM_X0, MIM_Y0 = 17.6, 26.0


def capacitors():
    print("placing the capacitors")
    upper = MIM_Y0 + MIM_PITCH_Y
    for column in range(6):
        place("impscf_ota_mim_w28p5", MIM_X0 + column * MIM_PITCH_X, MIM_Y0)
    for column in range(4):
        place("impscf_ota_mim_w27p22", MIM_X0 + column * MIM_PITCH_X, upper)
    last_cb = MIM_X0 + 5 * MIM_PITCH_X
    last_cc = MIM_X0 + 3 * MIM_PITCH_X

    # join the decoupling bottoms to VSS below the lower row
    vss_y = MIM_Y0 - 16.0
    for column in range(6):
        x = MIM_X0 + column * MIM_PITCH_X
        rect(top, "met4", x + 14.68, vss_y, x + 15.16, MIM_Y0 - 14.0)
    rect(top, "met4", MIM_X0 + 14.68, vss_y - 0.4, SPINE["VSS"] + 0.2, vss_y + 0.4)
    via(top, SPINE["VSS"], vss_y, "met3", "met4")

    # join the Miller bottoms to OUT above the upper row
    out_y = upper + 16.5
    for column in range(4):
        x = MIM_X0 + column * MIM_PITCH_X
        rect(top, "met4", x + 14.04, upper + 13.5, x + 14.52, out_y + 0.4)
    rect(top, "met4", MIM_X0 + 14.04, out_y - 0.4, last_cc + 16.0, out_y + 0.4)
    via(top, last_cc + 15.6, out_y, "met3", "met4")
    rect(top, "met3", last_cc + 15.3, out_y - 0.5, SPINE["OUT"] + 0.2, out_y + 0.5)

    # take the decoupling tops to IB round the right of the core
    cb_bus = MIM_Y0 + 15.2
    for column in range(6):
        x = MIM_X0 + column * MIM_PITCH_X
        rect(top, "met4", x - 5.0, MIM_Y0 + 13.5, x + 5.0, cb_bus + 0.3)
    lane = SPINE["VDD"] + 1.5
    ib_x = IB_X
    ib_y = CY0 + Y_N2 + 2.62
    rect(top, "met4", MIM_X0 - 5.0, cb_bus - 0.3, lane + 1.0, cb_bus + 0.3)
    rect(top, "met4", lane - 1.0, cb_bus - 0.3, lane + 1.0, ib_y + 1.0)
    rect(top, "met4", ib_x - 0.3, ib_y - 1.0, lane + 1.0, ib_y + 1.0)

    # take the Miller tops to the lower end of the nulling resistor
    cc_bus = upper - 15.0
    for column in range(4):
        x = MIM_X0 + column * MIM_PITCH_X
        rect(top, "met4", x - 5.0, cc_bus - 0.3, x + 5.0, upper - 13.0)
    rz_bottom = CY0 + Y_RES + 0.6 - 13.2
    rect(top, "met4", MIM_X0 - 5.0, cc_bus - 0.3, X_RZ + 1.0, cc_bus + 0.3)
    rect(top, "met4", X_RZ - 1.0, cc_bus - 0.3, X_RZ + 1.0, rz_bottom + 0.3)


def main():
    dac_array()
    logic()
    core()
    capacitors()
    library = gdstk.Library("impscf_ota")
    library.add(top, *top.dependencies(True))
    out = ROOT / "build" / "gds" / "impscf_ota.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    print(f"wrote {out.relative_to(ROOT)}")
    placements.write(out.with_suffix(".placement.json"))


if __name__ == "__main__":
    main()
