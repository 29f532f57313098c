# impscf_clkgen layout

import math
import re
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))

import primitives  # noqa: E402
from primitives import ROOT, Placements, label, make_devices, rect, square, strip_via, tap_strip, via, vwire  # noqa: E402

# Keep the clock generator's devices apart from the other cells', because the scripts may run at once.
primitives.DEVICE_DIR = ROOT / "build" / "gds" / "devices_clkgen"

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
NO_CONTACT = {"guard": 0, "topc": 0, "botc": 0}
DEVICES = {
    "impscf_clkgen_nfet_w0p5": (NFET, {"w": 0.5, "l": 0.15, **NO_CONTACT}),
    "impscf_clkgen_nfet_w1": (NFET, {"w": 1, "l": 0.15, **NO_CONTACT}),
    "impscf_clkgen_pfet_w1": (PFET, {"w": 1, "l": 0.15, **NO_CONTACT}),
    "impscf_clkgen_pfet_w2": (PFET, {"w": 2, "l": 0.15, **NO_CONTACT}),
    "impscf_clkgen_pfet_w0p42_l2": (PFET, {"w": 0.42, "l": 2, **NO_CONTACT}),
    "impscf_clkgen_nfet_w0p42_l8": (NFET, {"w": 0.42, "l": 8, **NO_CONTACT}),
}
WIDTH = {name: params["w"] for name, (_, params) in DEVICES.items()}

# Rows from the bottom: MIM strip, lower row (delay inverters), shared VDD rail, upper row (gates)
MIM_CAP, MIM_RIM, MIM_Y0 = 4.0, 0.2, 0.2
VSS_LOWER, VDD_RAIL, VSS_UPPER = 5.6, 9.34, 17.74
LOWER_N_BOTTOM, LOWER_P_BOTTOM = 6.3, 8.22
LOWER_TRACKS = [7.22, 7.72]
UPPER_P_TOP, UPPER_N_BOTTOM = 12.04, 16.04
TRACKS = [12.54 + 0.5 * index for index in range(7)]
TOP = 18.2
HALF_WIDTH = 21.2
RAIL_END = 20.9
VSS_STRAP = 20.6

# Upper row, right side, from the axis out: the column's u, pfet, nfet, input net, output net.
# Side 1 is drawn at x = -u. "s" stands for the side's number and "o" for the other side's.
GATE_PITCH = 1.5
HEAD_OFFSET = 0.6
UPPER = [
    (1.0, "pfet_w1", "nfet_w0p5", None, None),
    (2.5, "pfet_w2", "nfet_w0p5", None, "Ns"),
    (4.0, "pfet_w2", "nfet_w0p5", "PoD", "Ns"),
    (5.5, "pfet_w1", "nfet_w0p5", "Ds", "Es"),
    (7.0, "pfet_w1", "nfet_w0p5", "Gs", "Ls"),
    (8.5, "pfet_w1", "nfet_w0p5", "Ls", "ABDs"),
    (10.0, "pfet_w1", "nfet_w0p5", "ABDs", "ATDs"),
    (11.5, "pfet_w2", "nfet_w1", "ATDs", "PsDB"),
    (13.0, "pfet_w2", "nfet_w1", "ABDs", "PsD"),
    (14.5, "pfet_w1", "nfet_w0p5", "Es", "ABs"),
    (16.0, "pfet_w1", "nfet_w0p5", "ABs", "ATs"),
    (17.5, "pfet_w2", "nfet_w1", "ATs", "PsB"),
    (19.0, "pfet_w2", "nfet_w1", "ABs", "Ps"),
]
NOR_A, NOR_B = 1, 2

# Schematic stage of each upper column, and the instance that each side's copy is
STAGES = ["buffer", "nor", "nor", "delay_early", "delay_late"] + ["pair_late"] * 4 + ["pair_early"] * 4
INSTANCES = {"buffer": "Xin{}", "nor": "Xn{}", "delay_early": "Xd{}", "delay_late": "Xd{}d",
             "pair_early": "Xp{}", "pair_late": "Xp{}d"}

# Buffer on the axis: inverter 1 on side 1 and inverter 2 on side 2
BUFFER = {1: ("CLK", "CLKB"), 2: ("CLKB", "CLKA")}
NOR_CLOCK = {1: "CLKB", 2: "CLKA"}

# Track of each net in the upper channel
TRACK_OF = {"CLKB": 0, "CLKA": 0, "Ls": 0, "ATDs": 0, "ATs": 0, "Ns": 1, "ABDs": 1, "ABs": 1,
            "Ds": 2, "Es": 2, "Gs": 3, "CLK": 3, "P1D": 4, "P2D": 5}
PIN_TRACK = 6

# Lower row: stage, centre, input net and its head, output net, track of each
DELAYS = [("delay_early", 5.85, "Ns", 6.0, 1, "Ds", 0), ("delay_late", 15.45, "Es", 15.0, 0, "Gs", 1)]

# Risers on met3 between the two channels: u, net, lower track, upper net
RISERS = [(3.2, "Ds", 0), (4.22, "Ns", 1), (11.8, "Gs", 1), (12.8, "Es", 0)]
MIM_NODES = {"Ds": (3.2, 0, 5.85, "delay_early"), "Gs": (11.8, 1, 15.45, "delay_late")}

top = gdstk.Cell("impscf_clkgen")
placements = Placements("impscf_clkgen")
for stage in INSTANCES:
    placements.group(stage, GATE_PITCH, VDD_RAIL - VSS_LOWER)
device = {name.replace("impscf_clkgen_", ""): value
          for name, value in make_devices(DEVICES, "impscf_clkgen_devices").items()}


def track_of(net):
    if net in TRACK_OF:
        return TRACK_OF[net]
    return TRACK_OF[re.sub(r"[12]", "s", net, count=1)]


def net_name(template, side):
    other = 2 if side == 1 else 1
    return template.replace("s", str(side)).replace("o", str(other)) if template else None


def place(name, x, y, side, stage):
    """Places a device, turned over about the axis on side 1, and lists it under its stage."""
    placements.add(stage, INSTANCES[stage].format(side), x, y)
    if side == 1:
        top.add(gdstk.Reference(device[name].cell, (x, y), rotation=math.pi, x_reflection=True))
    else:
        top.add(gdstk.Reference(device[name].cell, (x, y)))


def head(x, y):
    """Poly contact of a gate, with its via to met2."""
    rect(top, "poly", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    square(top, "licon", x, y, 0.17)
    rect(top, "npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect(top, "li", x - 0.165, y - 0.085, x + 0.165, y + 0.085)
    square(top, "mcon", x, y, 0.17)
    square(top, "met1", x, y, 0.32)
    square(top, "via1", x, y, 0.15)
    square(top, "met2", x, y, 0.32)


# Points on each met2 track, by net, joined at the end
upper_points = {}
lower_points = {}


def upper_point(net, x, track=None):
    index = track_of(net) if track is None else track
    upper_points.setdefault((index, net), []).append(x)


def lower_point(net, x, index):
    lower_points.setdefault((index, net), []).append(x)


# Upper row
def upper_column(side, index, u, pname, nname, net_in, net_out):
    sign = -1 if side == 1 else 1
    x = sign * u
    p_width, n_width = WIDTH["impscf_clkgen_" + pname], WIDTH["impscf_clkgen_" + nname]
    p_y = UPPER_P_TOP - p_width / 2
    n_y = UPPER_N_BOTTOM + n_width / 2
    place(pname, x, p_y, side, STAGES[index])
    place(nname, x, n_y, side, STAGES[index])
    source, drain = x - sign * 0.22, x + sign * 0.22

    # join the gates across the channel and contact them toward the axis
    hx = x - sign * HEAD_OFFSET
    y = TRACKS[track_of(net_in)]
    rect(top, "poly", x - 0.075, UPPER_P_TOP, x + 0.075, UPPER_N_BOTTOM)
    rect(top, "poly", min(hx, x), y - 0.165, max(hx, x), y + 0.165)
    head(hx, y)
    upper_point(net_in, hx)

    # tie the sources to the rails; the second NOR pfet hangs off the first
    rect(top, "met1", source - 0.115, UPPER_N_BOTTOM + n_width - 0.1, source + 0.115, VSS_UPPER)
    if index != NOR_B:
        rect(top, "met1", source - 0.115, VDD_RAIL, source + 0.115, UPPER_P_TOP - p_width + 0.1)
    if index == NOR_A:
        mid_y = UPPER_P_TOP - 1.6
        rect(top, "met1", drain - sign * 0.115, mid_y - 0.15, x + sign * (GATE_PITCH - 0.105), mid_y + 0.15)

    # join the drains across the channel, except the first NOR pfet's
    bottom = UPPER_P_TOP - 0.1 if index != NOR_A else TRACKS[track_of(net_out)] - 0.16
    rect(top, "met1", drain - 0.115, bottom, drain + 0.115, UPPER_N_BOTTOM + 0.1)
    if net_out in ("P1D", "P2D"):
        y = TRACKS[track_of(net_out)]
        strip_via(top, drain, y)
        via(top, drain, y, "met2", "met3")
        upper_point(net_out, drain)
        return drain, y
    if net_out.startswith("P"):
        y = TRACKS[PIN_TRACK]
        strip_via(top, drain, y)
        via(top, drain, y, "met2", "met3")
        return drain, y
    strip_via(top, drain, TRACKS[track_of(net_out)])
    upper_point(net_out, drain)
    return None


def upper_row(side):
    pins = {}
    for index, (u, pname, nname, net_in, net_out) in enumerate(UPPER):
        if index == 0:
            net_in, net_out = BUFFER[side]
        elif index == NOR_A:
            net_in, net_out = NOR_CLOCK[side], net_name(net_out, side)
        else:
            net_in, net_out = net_name(net_in, side), net_name(net_out, side)
        end = upper_column(side, index, u, pname, nname, net_in, net_out)
        if end:
            pins[net_out] = end
    return pins


# Lower row
def delay_stage(side, stage, centre, net_in, head_u, in_track, net_out, out_track):
    sign = -1 if side == 1 else 1
    x = sign * centre
    n_y = LOWER_N_BOTTOM + 0.21
    p_y = LOWER_P_BOTTOM + 0.21
    place("nfet_w0p42_l8", x, n_y, side, stage)
    place("pfet_w0p42_l2", x, p_y, side, stage)

    # bridge the gates and contact them
    rect(top, "poly", x - 1.0, LOWER_N_BOTTOM + 0.42, x + 1.0, LOWER_P_BOTTOM)
    head(sign * head_u, LOWER_TRACKS[in_track])
    lower_point(net_in, sign * head_u, in_track)

    # sources to the rails, outward
    n_source, p_source = x + sign * 4.145, x + sign * 1.145
    rect(top, "met1", n_source - 0.115, VSS_LOWER, n_source + 0.115, LOWER_N_BOTTOM + 0.1)
    rect(top, "met1", p_source - 0.115, LOWER_P_BOTTOM + 0.32, p_source + 0.115, VDD_RAIL)

    # drains, toward the axis, to the output track
    y = LOWER_TRACKS[out_track]
    n_drain, p_drain = x - sign * 4.145, x - sign * 1.145
    rect(top, "met1", n_drain - 0.115, LOWER_N_BOTTOM + 0.32, n_drain + 0.115, y)
    rect(top, "met1", p_drain - 0.115, y, p_drain + 0.115, LOWER_P_BOTTOM + 0.1)
    for drain in (n_drain, p_drain):
        strip_via(top, drain, y)
        lower_point(net_out, drain, out_track)


# MIM loads
def mim(side, centre):
    sign = -1 if side == 1 else 1
    x0 = sign * centre - MIM_CAP / 2
    y0 = MIM_Y0
    rect(top, "met3", x0 - MIM_RIM, y0 - MIM_RIM, x0 + MIM_CAP + MIM_RIM, y0 + MIM_CAP + MIM_RIM)
    rect(top, "capm", x0, y0, x0 + MIM_CAP, y0 + MIM_CAP)
    rect(top, "met4", x0 + 0.195, y0 + 0.195, x0 + MIM_CAP - 0.195, y0 + MIM_CAP - 0.195)
    count = int((MIM_CAP - 2 * 0.36 + 0.2) / 0.4)
    start = (MIM_CAP - (count - 1) * 0.4) / 2
    for i in range(count):
        for j in range(count):
            square(top, "via3", x0 + start + 0.4 * i, y0 + start + 0.4 * j, 0.2)

    # bottom plate to the lower VSS rail
    xc = sign * centre
    rect(top, "met3", xc - 0.3, y0 + MIM_CAP, xc + 0.3, VSS_LOWER)
    via(top, xc, VSS_LOWER, "met1", "met3")
    return xc, y0 + MIM_CAP / 2


def side_cell(side):
    sign = -1 if side == 1 else 1
    print(f"placing side {side}")
    pins = upper_row(side)
    for stage, centre, net_in, head_u, in_track, net_out, out_track in DELAYS:
        delay_stage(side, stage, centre, net_name(net_in, side), head_u, in_track, net_name(net_out, side), out_track)

    # risers between the channels
    for u, template, lower_track in RISERS:
        net = net_name(template, side)
        x = sign * u
        y_low, y_high = LOWER_TRACKS[lower_track], TRACKS[TRACK_OF[template]]
        via(top, x, y_low, "met2", "met3")
        via(top, x, y_high, "met2", "met3")
        vwire(top, "met3", x, y_low, y_high, 0.3)
        lower_point(net, x, lower_track)
        upper_point(net, x, TRACK_OF[template])

    # delay nodes down to their MIM top plates on met4
    for template, (u, lower_track, centre, stage) in MIM_NODES.items():
        x = sign * u
        y = LOWER_TRACKS[lower_track]
        xc, yc = mim(side, centre)
        placements.add(stage, INSTANCES[stage].format(side), xc, yc)
        via(top, x, y, "met3", "met4")
        vwire(top, "met4", x, yc - 0.2, y, 0.4)
        rect(top, "met4", min(x, xc) - 0.2, yc - 0.2, max(x, xc), yc + 0.2)

    # output pins up to the top edge
    for net, (x, y) in pins.items():
        vwire(top, "met3", x, y, TOP, 0.3)
        label(top, net, "met3", x, TOP - 0.25, 0.3)
    return pins


# Draw both sides and the axis
pins = {}
for side in (1, 2):
    pins.update(side_cell(side))

# clock input up the axis to the buffer
clk_track = TRACKS[TRACK_OF["CLK"]]
vwire(top, "met3", 0.0, 0.0, clk_track, 0.3)
via(top, 0.0, clk_track, "met2", "met3")
upper_point("CLK", 0.0)

# Fill between the riser's pad and the head's, whose edges would leave a met2 notch
clk_head = -(UPPER[0][0] - HEAD_OFFSET)
rect(top, "met2", clk_head - 0.16, clk_track - 0.2, 0.2, clk_track + 0.2)
label(top, "CLK", "met3", 0.0, 0.25, 0.3)

# join the points of each net on its track
for points, tracks in ((upper_points, TRACKS), (lower_points, LOWER_TRACKS)):
    for (index, net), xs in points.items():
        rect(top, "met2", min(xs) - 0.16, tracks[index] - 0.15, max(xs) + 0.16, tracks[index] + 0.15)
print(f"joined {len(upper_points)} upper and {len(lower_points)} lower track pieces")

# Rails, well and the VSS straps at both ends
for y, kind in ((VSS_LOWER, "p"), (VDD_RAIL, "n"), (VSS_UPPER, "p")):
    tap_strip(top, -RAIL_END, RAIL_END, y, kind)
rect(top, "nwell", -HALF_WIDTH, LOWER_P_BOTTOM - 0.3, HALF_WIDTH, UPPER_P_TOP + 0.35)
for x in (-VSS_STRAP, VSS_STRAP):
    via(top, x, VSS_LOWER, "met1", "met2")
    via(top, x, VSS_UPPER, "met1", "met2")
    vwire(top, "met2", x, VSS_LOWER, VSS_UPPER, 0.4)
label(top, "VDD", "met1", -RAIL_END + 0.3, VDD_RAIL, 0.3)
label(top, "VSS", "met1", -RAIL_END + 0.3, VSS_UPPER, 0.3)

# Write the cell
out = ROOT / "build" / "gds" / "impscf_clkgen.gds"
out.parent.mkdir(parents=True, exist_ok=True)
library = gdstk.Library("impscf_clkgen", unit=1e-6, precision=1e-9)
library.add(top, *top.dependencies(True))
library.write_gds(str(out))
print(f"wrote {out.relative_to(ROOT)}")
placements.write(out.with_suffix(".placement.json"))
for net, (x, y) in sorted(pins.items(), key=lambda item: item[1][0]):
    print(f"  {net:5s} x = {x:7.2f}")
