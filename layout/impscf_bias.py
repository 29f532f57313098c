# impscf_bias layout

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))

import primitives  # noqa: E402
from primitives import ROOT, Placements, hwire, label, make_devices, rect, square, strip_via, tap_strip, via, vwire  # noqa: E402

# Keep the bias devices apart from the other cells', because the scripts may run at once.
primitives.DEVICE_DIR = ROOT / "build" / "gds" / "devices_bias"

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
GATE_UP = {"guard": 0, "topc": 1, "botc": 0}
RINGED = {"guard": 1, "topc": 0, "botc": 1}
DEVICES = {
    "impscf_bias_nfet_w7p5_l1": (NFET, {"w": 7.5, "l": 1, **GATE_UP}),
    "impscf_bias_nfet_w4_l1": (NFET, {"w": 4, "l": 1, **GATE_UP}),
    "impscf_bias_nfet_w2_l1": (NFET, {"w": 2, "l": 1, **GATE_UP}),
    "impscf_bias_nfet_w1_l1": (NFET, {"w": 1, "l": 1, **GATE_UP}),
    "impscf_bias_pfet_w5_l2": (PFET, {"w": 5, "l": 2, **RINGED}),
    "impscf_bias_pfet_w16_l2": (PFET, {"w": 16, "l": 2, **RINGED}),
    "impscf_bias_pfet_w2_l2": (PFET, {"w": 2, "l": 2, **RINGED}),
    "impscf_bias_res_w0p35_l43": ("sky130_fd_pr__res_high_po_0p35", {"w": 0.35, "l": 43, "guard": 0}),
}
NCORE, PCORE, PVTOI = "impscf_bias_nfet_w7p5_l1", "impscf_bias_pfet_w5_l2", "impscf_bias_pfet_w16_l2"
UNIT = "impscf_bias_res_w0p35_l43"

# cell outline and rails
WIDTH, HEIGHT = 123.0, 124.4
VDD_RAIL_X = 0.6
VSS_RAIL_Y = 0.75
VSS_STRAP_X = 122.0

# resistor unit, whose met1 heads end 23.55 um off its centre
HEAD_OUT = 23.55
RES_PITCH = 0.9
RES_IMPLANT = (0.285, 23.69)

# degeneration array: VDD and VSS tracks under it, VSS line over it
RES_Y = 100.0
VDD_B, VSS_B = RES_Y - 24.1, RES_Y - 24.7
TOP_VSS = RES_Y + 24.0

# horizontal met2 tracks in the channel between the nfet region and the pfet row
CHANNEL = {"RS": 51.5, "VN": 52.1, "VP": 52.7, "FB": 53.3, "GATE": 53.9, "IB": 54.5, "IT": 55.1, "VDD": 55.7}

# risers from the lower region to the channel
CORE_RISER = {"RS": 32.5, "VN": 33.5, "VP": 34.5}
VP_RISER_X = 40.2
KICK_RISER_X = 43.7
GATE_RISER_X = 55.7
VDD_RISER_X = 59.9
FB_RISER_X = 62.9
KICK_Y = 41.0

top = gdstk.Cell("impscf_bias")
dev = make_devices(DEVICES, "impscf_bias_devices")
placements = Placements("impscf_bias")
spans = {}


def place(name, x, y):
    top.add(gdstk.Reference(dev[name].cell, (x, y)))
    device = dev[name]
    bars = [(x + sx, y + y0, y + y1) for sx, y0, y1 in device.strips]
    pads = [(x + px, y + py) for px, py, _ in device.pads]
    return bars, pads


def short(name, x, y):
    """Covers a dummy's strips and pad with met1, so that its terminals are one net."""
    device = dev[name]
    x0 = min(s[0] for s in device.strips) - 0.115
    x1 = max(s[0] for s in device.strips) + 0.115
    ys = [s[1] for s in device.strips] + [s[2] for s in device.strips]
    ys += [b[2][0][1] for b in device.pads] + [b[2][1][1] for b in device.pads]
    rect(top, "met1", x + x0, y + min(ys), x + x1, y + max(ys))


def channel(net, x):
    spans.setdefault(net, []).append(x)


def implant(x0, x1, y):
    """Merges the p+ implant of a row of resistor units, whose own shapes sit closer than psdm.1 allows."""
    half_x, half_y = RES_IMPLANT
    rect(top, "psdm", x0 - half_x, y - half_y, x1 + half_x, y + half_y)


def dummy_unit(x, bottom_head, top_head):
    """Ties both heads of a spare resistor unit to the VSS track below and the VSS line above."""
    rect(top, "met1", x - 0.125, VSS_B - 0.16, x + 0.125, bottom_head + 0.1)
    strip_via(top, x, VSS_B)
    rect(top, "met1", x - 0.125, top_head - 0.1, x + 0.125, TOP_VSS)


def tie_source_to_ring(name, x, y, strip_x):
    """Joins a ringed pfet's source strip to its guard ring on li, so that the bulk is the source."""
    device = dev[name]
    ring_top = max(p.bounding_box()[1][1] for p in device.cell.get_polygons(layer=67, datatype=20))
    strip_top = max(s[2] for s in device.strips)
    rect(top, "li", strip_x - 0.085, y + strip_top - 0.2, strip_x + 0.085, y + ring_top)


# ---------------------------------------------------------------- nfet core
# 5 rows of 13 fingers with a dummy at each row end. The six diode fingers (A)
# sit in point-symmetric pairs about the centre finger, so both sides share
# the array's centre.
CORE_PATTERN = [
    "BBBBBBABBBBBB",
    "BBBABBBBBABBB",
    "BBBBBBBBBBBBB",
    "BBBABBBBBABBB",
    "BBBBBBABBBBBB",
]
CORE_X0, CORE_PITCH = 3.5, 2.0
CORE_Y0, CORE_ROW = 5.5, 9.5


def nfet_core():
    print("placing the nfet core")
    placements.group("core", CORE_PITCH, CORE_ROW)
    right = CORE_X0 + 14 * CORE_PITCH
    for row, pattern in enumerate(CORE_PATTERN):
        y = CORE_Y0 + row * CORE_ROW
        tap_y = y - 4.75
        kinds = "d" + pattern + "d"
        for column, kind in enumerate(kinds):
            x = CORE_X0 + column * CORE_PITCH
            (source, s0, _), (drain, _, d1) = place(NCORE, x, y)[0]

            # tie dummies to the tap below
            if kind == "d":
                short(NCORE, x, y)
                rect(top, "met1", x - 0.76, tap_y, x + 0.76, y - 3.8)
                continue

            placements.add("core", "MN1" if kind == "A" else "MN2", x, y)
            if kind == "A":
                rect(top, "met1", source - 0.115, tap_y, source + 0.115, s0 + 0.1)
                rect(top, "met1", drain - 0.115, d1 - 0.1, drain + 0.115, y + 3.985)
            else:
                strip_via(top, source, y + 1.0)
                strip_via(top, drain, y - 1.0)

        # join the gates, and take them, VP and RS to their risers
        first, last = CORE_X0 + CORE_PITCH, CORE_X0 + 13 * CORE_PITCH
        rect(top, "met1", first - 0.48, y + 3.755, last + 0.48, y + 3.985)
        strip_via(top, last, y + 3.87)
        hwire(top, "met2", last - 0.16, CORE_RISER["VN"] + 0.2, y + 3.87, 0.3)
        via(top, CORE_RISER["VN"], y + 3.87, "met2", "met3")
        for net, offset in (("VP", -1.0), ("RS", 1.0)):
            hwire(top, "met2", first - 0.8, CORE_RISER[net] + 0.2, y + offset, 0.3)
            via(top, CORE_RISER[net], y + offset, "met2", "met3")
        rect(top, "nsdm", CORE_X0 - 0.915, y - 4.03, right + 0.915, y + 3.72)
        if row > 0:
            tap_strip(top, 1.9, right + 1.2, tap_y, "p")

    # join the tap rails to the bottom rail
    vwire(top, "met1", 2.1, VSS_RAIL_Y, CORE_Y0 + 4 * CORE_ROW - 4.5, 0.4)

    # run the risers up to the channel
    for net, x in CORE_RISER.items():
        low = CORE_Y0 + {"VN": 3.87, "VP": -1.0, "RS": 1.0}[net] - 0.25
        vwire(top, "met3", x, low, CHANNEL[net] + 0.25, 0.4)
        via(top, x, CHANNEL[net], "met2", "met3")
        channel(net, x)


# ---------------------------------------------------------------- amplifier and start-up
# Small nfets stand on the bottom rail with their sources dropped to it. Each
# drain leaves on a met2 stub to a met3 riser, each gate on met1 straight up,
# and both meet the net's met2 line above the row.
DIFF_BOTTOM = 1.6
LINE = {"MIR": 11.0, "FB": 12.2, "VCM": 12.8, "VN": 13.4, "KICK": 14.0, "VDD": 23.0}

# origin of each small nfet above the bottom of its diffusion
SMALL = {
    "impscf_bias_nfet_w1_l1": 0.655,
    "impscf_bias_nfet_w2_l1": 1.155,
    "impscf_bias_nfet_w4_l1": 2.155,
    "impscf_bias_nfet_w7p5_l1": 3.905,
}
AMP_P_Y = 20.0
GATE_TRACK_Y = 2.5


def small_nfet(name, x):
    y = DIFF_BOTTOM + SMALL[name]
    (left, _, _), (right, _, _) = place(name, x, y)[0]
    return left, right, y + dev[name].pads[0][1]


def drop(x):
    rect(top, "met1", x - 0.115, VSS_RAIL_Y, x + 0.115, DIFF_BOTTOM + 0.1)


def gate_up(x, pad_y, net):
    rect(top, "met1", x - 0.13, pad_y, x + 0.13, LINE[net] + 0.16)
    strip_via(top, x, LINE[net])


def stub(x_strip, y, x_riser):
    strip_via(top, x_strip, y)
    hwire(top, "met2", min(x_strip, x_riser) - 0.16, max(x_strip, x_riser) + 0.16, y, 0.3)
    via(top, x_riser, y, "met2", "met3")


def amplifier():
    print("placing the V-to-I amplifier and the start-up")
    lines = {net: [] for net in LINE}

    # place the start-up, MS1 pulling VP down while KICK is high and MS2 emptying KICK
    ms1, ms2 = 38.5, 42.0
    left, right, pad_y = small_nfet("impscf_bias_nfet_w1_l1", ms1)
    drop(left)
    stub(right, DIFF_BOTTOM + 0.5, VP_RISER_X)
    vwire(top, "met3", VP_RISER_X, DIFF_BOTTOM + 0.3, CHANNEL["VP"] + 0.25, 0.4)
    via(top, VP_RISER_X, CHANNEL["VP"], "met2", "met3")
    channel("VP", VP_RISER_X)
    gate_up(ms1, pad_y, "KICK")
    lines["KICK"].append(ms1)

    left, right, pad_y = small_nfet("impscf_bias_nfet_w2_l1", ms2)
    drop(left)
    stub(right, DIFF_BOTTOM + 1.0, KICK_RISER_X)
    gate_up(ms2, pad_y, "VN")
    lines["VN"].append(ms2)
    lines["KICK"].append(KICK_RISER_X)
    vwire(top, "met3", KICK_RISER_X, DIFF_BOTTOM + 0.8, KICK_Y + 0.3, 0.4)
    via(top, KICK_RISER_X, LINE["KICK"], "met2", "met3")
    via(top, KICK_RISER_X, KICK_Y, "met3", "met4")

    # place the input pair and its tail
    m1, mt, m2 = 47.0, 50.5, 54.0
    left, right, pad_y = small_nfet("impscf_bias_nfet_w4_l1", m1)
    stub(left, DIFF_BOTTOM + 3.0, 45.3)
    vwire(top, "met3", 45.3, DIFF_BOTTOM + 2.8, LINE["MIR"] + 0.25, 0.4)
    via(top, 45.3, LINE["MIR"], "met2", "met3")
    lines["MIR"].append(45.3)
    tail = [right]
    strip_via(top, right, DIFF_BOTTOM + 1.0)
    gate_up(m1, pad_y, "FB")
    lines["FB"].append(m1)

    left, right, pad_y = small_nfet("impscf_bias_nfet_w7p5_l1", mt)
    drop(right)
    strip_via(top, left, DIFF_BOTTOM + 1.0)
    tail.append(left)
    gate_up(mt, pad_y, "VN")
    lines["VN"].append(mt)

    left, right, pad_y = small_nfet("impscf_bias_nfet_w4_l1", m2)
    strip_via(top, left, DIFF_BOTTOM + 1.0)
    tail.append(left)
    stub(right, DIFF_BOTTOM + 3.0, GATE_RISER_X)
    gate_up(m2, pad_y, "VCM")
    lines["VCM"].append(m2)
    hwire(top, "met2", min(tail) - 0.16, max(tail) + 0.16, DIFF_BOTTOM + 1.0, 0.3)

    # place the pfet mirror, each device in its own ring tied to VDD through its source
    m3, m4 = 49.0, 55.0
    for x, drain_to in ((m3, 46.2), (m4, GATE_RISER_X)):
        bars, pads = place("impscf_bias_pfet_w2_l2", x, AMP_P_Y)
        (drain, _, _), (source, _, s1) = bars
        tie_source_to_ring("impscf_bias_pfet_w2_l2", x, AMP_P_Y, source)
        rect(top, "met1", source - 0.115, s1 - 0.1, source + 0.115, LINE["VDD"] + 0.16)
        strip_via(top, source, LINE["VDD"])
        lines["VDD"].append(source)
        stub(drain, AMP_P_Y + 0.2, drain_to)
        px, py = pads[0]
        rect(top, "met1", px - 0.13, LINE["MIR"] - 0.16, px + 0.13, py)
        strip_via(top, px, LINE["MIR"])
        lines["MIR"].append(px)
    vwire(top, "met3", 46.2, LINE["MIR"] - 0.25, AMP_P_Y + 0.45, 0.4)
    via(top, 46.2, LINE["MIR"], "met2", "met3")

    # run GATE and VDD to the channel
    vwire(top, "met3", GATE_RISER_X, GATE_TRACK_Y - 0.25, CHANNEL["GATE"] + 0.25, 0.4)
    via(top, GATE_RISER_X, CHANNEL["GATE"], "met2", "met3")
    channel("GATE", GATE_RISER_X)
    lines["VDD"].append(VDD_RISER_X)
    vwire(top, "met3", VDD_RISER_X, LINE["VDD"] - 0.25, CHANNEL["VDD"] + 0.25, 0.4)
    via(top, VDD_RISER_X, LINE["VDD"], "met2", "met3")
    via(top, VDD_RISER_X, CHANNEL["VDD"], "met2", "met3")
    channel("VDD", VDD_RISER_X)

    # join VN to the core's riser and FB to the array's, and run VCM to its port
    lines["VN"].append(CORE_RISER["VN"])
    via(top, CORE_RISER["VN"], LINE["VN"], "met2", "met3")
    lines["FB"].append(FB_RISER_X)
    via(top, FB_RISER_X, LINE["FB"], "met2", "met3")
    lines["VCM"].append(WIDTH - 0.2)
    for net, xs in lines.items():
        hwire(top, "met2", min(xs) - 0.2, max(xs) + 0.2, LINE[net], 0.3)
    label(top, "VCM", "met2", WIDTH - 0.3, LINE["VCM"], 0.26)


# ---------------------------------------------------------------- R_B, R_T and RM array
# One row of 17 units: dummies at the ends, R_T on every odd slot, R_B and RM
# between them. The pattern is its own mirror image, so R_B, R_T and RM share
# the row's centre. Series links jump the units between them on met2 tracks
# over the heads.
MAIN_PATTERN = "dTBTMTBTMTBTMTBTd"
MAIN_X0, MAIN_Y = FB_RISER_X - RES_PITCH, 26.5
BOTTOM_TRACK = {"link": 3.4, "rm": 4.0, "fb": 4.6}
TOP_TRACK = {"link": 48.4, "rm": 49.0, "rs": 49.6}


def main_array():
    print("placing the R_B, R_T and RM array")
    placements.group("resistors", RES_PITCH, RES_PITCH)
    member = {"T": "RT", "B": "RB", "M": "RM"}
    xs = {kind: [] for kind in "dTBM"}
    for index, kind in enumerate(MAIN_PATTERN):
        x = MAIN_X0 + index * RES_PITCH
        place(UNIT, x, MAIN_Y)
        xs[kind].append(x)
        if kind != "d":
            placements.add("resistors", member[kind], x, MAIN_Y)
    implant(MAIN_X0, MAIN_X0 + (len(MAIN_PATTERN) - 1) * RES_PITCH, MAIN_Y)
    bottom_head = MAIN_Y - HEAD_OUT
    top_head = MAIN_Y + HEAD_OUT

    def down_to_rail(x):
        rect(top, "met1", x - 0.125, VSS_RAIL_Y, x + 0.125, bottom_head + 0.1)

    def link(x0, x1, y):
        strip_via(top, x0, y)
        strip_via(top, x1, y)
        hwire(top, "met2", x0 - 0.16, x1 + 0.16, y, 0.3)

    # tie R_B to VSS below and to RS on its own track above
    for x in xs["B"]:
        down_to_rail(x)
        strip_via(top, x, TOP_TRACK["rs"])
    hwire(top, "met2", xs["B"][0] - 0.16, xs["B"][-1] + 0.16, TOP_TRACK["rs"], 0.3)
    vwire(top, "met2", xs["B"][0], TOP_TRACK["rs"], CHANNEL["RS"] + 0.15, 0.3)
    channel("RS", xs["B"][0])

    # chain R_T from FB at the first foot to VSS at the last, links alternating top and bottom
    t = xs["T"]
    via(top, t[0], BOTTOM_TRACK["fb"], "met1", "met3")
    for index in range(7):
        y = TOP_TRACK["link"] if index % 2 == 0 else BOTTOM_TRACK["link"]
        link(t[index], t[index + 1], y)
    down_to_rail(t[-1])

    # chain RM from GATE at the first foot to CM at the last head
    m = xs["M"]
    rect(top, "met1", m[0] - 0.125, GATE_TRACK_Y - 0.16, m[0] + 0.125, bottom_head + 0.1)
    strip_via(top, m[0], GATE_TRACK_Y)
    hwire(top, "met2", GATE_RISER_X - 0.2, m[0] + 0.16, GATE_TRACK_Y, 0.3)
    via(top, GATE_RISER_X, GATE_TRACK_Y, "met2", "met3")
    link(m[0], m[1], TOP_TRACK["rm"])
    link(m[1], m[2], BOTTOM_TRACK["rm"])
    via(top, m[2], TOP_TRACK["link"], "met1", "met4")

    # tie the dummies to VSS at both ends, the top ends down beside the row
    for x, side in zip(xs["d"], (-1, 1)):
        down_to_rail(x)
        outside = x + side * RES_PITCH
        rect(top, "met1", min(x, outside) - 0.2, top_head - 0.3, max(x, outside) + 0.2, top_head)
        vwire(top, "met1", outside, VSS_RAIL_Y, top_head, 0.4)

    # run FB over the row to the channel
    vwire(top, "met3", FB_RISER_X, BOTTOM_TRACK["fb"] - 0.25, CHANNEL["FB"] + 0.25, 0.4)
    via(top, FB_RISER_X, CHANNEL["FB"], "met2", "met3")
    channel("FB", FB_RISER_X)
    return m[2], top_head


# ---------------------------------------------------------------- MIM capacitors
# Drawn as impscf_sc draws its units: met3 bottom plate with a 0.2 um rim, capm,
# and a met4 top plate joined by a via3 grid.
RIM, TOP_INSET, VIA3_INSET = 0.2, 0.195, 0.36
CS_X0, CS_Y0, CS_SIZE = 1.6, 36.0, 10.0
CM_X0, CM_Y0, CM_SIZE = 81.0, 13.0, 27.0


def mim(x0, y0, size):
    rect(top, "met3", x0 - RIM, y0 - RIM, x0 + size + RIM, y0 + size + RIM)
    rect(top, "capm", x0, y0, x0 + size, y0 + size)
    rect(top, "met4", x0 + TOP_INSET, y0 + TOP_INSET, x0 + size - TOP_INSET, y0 + size - TOP_INSET)
    count = int((size - 2 * VIA3_INSET + 0.2) / 0.4)
    for i in range(count):
        for j in range(count):
            square(top, "via3", x0 + VIA3_INSET + 0.1 + 0.4 * i, y0 + VIA3_INSET + 0.1 + 0.4 * j, 0.2)


def capacitors(cm_head):
    print("placing the MIM capacitors")

    # join CS's bottom plate to the VDD rail, and take its KICK plate on met4 to the start-up riser
    mim(CS_X0, CS_Y0, CS_SIZE)
    rect(top, "met3", VDD_RAIL_X, CS_Y0 - RIM, CS_X0, CS_Y0 + CS_SIZE + RIM)
    hwire(top, "met4", CS_X0 + CS_SIZE - 1.0, KICK_RISER_X + 0.3, KICK_Y, 0.6)

    # take CM's bottom plate to the FB riser on met3, and its top plate to the last RM head on met4
    mim(CM_X0, CM_Y0, CM_SIZE)
    hwire(top, "met3", FB_RISER_X - 0.2, CM_X0, CM_Y0 + CM_SIZE / 2, 0.6)
    cm_x, _ = cm_head
    hwire(top, "met4", cm_x - 0.3, CM_X0 + 3.0, TOP_TRACK["link"], 0.6)
    vwire(top, "met4", CM_X0 + 2.7, CM_Y0 + CM_SIZE - 1.0, TOP_TRACK["link"] + 0.3, 0.6)


# ---------------------------------------------------------------- pfet row and degeneration array
# Each pfet stands under six resistor slots. A degenerated finger uses all six
# (VDD at slot 0, source at slot 5), a V-to-I finger the last four; unused slots
# are dummies on VSS. The pfets sit under slot 5 with their sources up, so the
# chain's last foot drops straight onto the source strip.
# A, B and C are MP1, MP2 and MB, D and I are MD and MIT, d and e dummies of each size.
PFET_PATTERN = "dABACBABBABCABAdDDIDDe"
PFET_X0, PFET_PITCH = 2.0, 6 * RES_PITCH
SOURCE_TOP = 73.7
PFET_MEMBER = {"A": "MP1", "B": "MP2", "C": "MB", "D": "MD", "I": "MIT"}
PFET_DRAIN = {"A": "VN", "B": "VP", "C": "IB", "D": "FB", "I": "IT"}


def pfet_row():
    print("placing the pfet row and its degeneration array")
    placements.group("mirror", PFET_PITCH, PFET_PITCH)
    placements.group("vtoi", PFET_PITCH, PFET_PITCH)
    bottom_head = RES_Y - HEAD_OUT
    top_head = RES_Y + HEAD_OUT
    for column, kind in enumerate(PFET_PATTERN):
        base = PFET_X0 + column * PFET_PITCH
        slots = [base + RES_PITCH * (index + 0.5) for index in range(6)]
        for x in slots:
            place(UNIT, x, RES_Y)

        # place the pfet with its source strip under slot 5
        tall = kind in "DIe"
        name = PVTOI if tall else PCORE
        x = slots[5] - 1.145
        y = SOURCE_TOP - (8.18 if tall else 2.68)
        bars, pads = place(name, x, y)
        (drain, _, _), (source, _, _) = bars
        tie_source_to_ring(name, x, y, source)

        # tie a dummy pfet to VDD through its drain strip, and its six units to VSS
        if kind in "de":
            short(name, x, y)
            rect(top, "met1", drain - 0.115, SOURCE_TOP - 0.1, drain + 0.115, VDD_B + 0.16)
            strip_via(top, drain, VDD_B)
            for unit in slots:
                dummy_unit(unit, bottom_head, top_head)
            continue

        group = "vtoi" if tall else "mirror"
        placements.add(group, PFET_MEMBER[kind], x, y)

        # drop the chain's last foot onto the source strip
        rect(top, "met1", source - 0.115, SOURCE_TOP - 0.1, source + 0.115, bottom_head + 0.1)

        # chain the units from VDD to the source, links alternating top and bottom
        chain = slots[2:] if tall else slots
        for unit in slots[:2] if tall else []:
            dummy_unit(unit, bottom_head, top_head)
        rect(top, "met1", chain[0] - 0.125, VDD_B - 0.16, chain[0] + 0.125, bottom_head + 0.1)
        strip_via(top, chain[0], VDD_B)
        for index in range(len(chain) - 1):
            if index % 2 == 0:
                rect(top, "met1", chain[index] - 0.125, top_head - 0.35, chain[index + 1] + 0.125, top_head)
            else:
                rect(top, "met1", chain[index] - 0.125, bottom_head, chain[index + 1] + 0.125, bottom_head + 0.35)

        # take the drain to its track on a met3 riser left of the well, and the gate straight down on met1
        net = PFET_DRAIN[kind]
        riser = base + 1.2
        stub(drain, y, riser)
        vwire(top, "met3", riser, CHANNEL[net] - 0.25, y + 0.25, 0.4)
        via(top, riser, CHANNEL[net], "met2", "met3")
        channel(net, riser)
        px, py = pads[0]
        gate = "GATE" if tall else "VP"
        rect(top, "met1", px - 0.13, CHANNEL[gate] - 0.16, px + 0.13, py)
        strip_via(top, px, CHANNEL[gate])
        channel(gate, px)

    # VDD and VSS tracks under the array, the VSS line over it
    last = PFET_X0 + len(PFET_PATTERN) * PFET_PITCH
    implant(PFET_X0 + RES_PITCH / 2, last - RES_PITCH / 2, RES_Y)
    hwire(top, "met2", VDD_RAIL_X, last, VDD_B, 0.3)
    via(top, VDD_RAIL_X, VDD_B, "met2", "met3")
    hwire(top, "met2", PFET_X0, VSS_STRAP_X + 0.2, VSS_B, 0.3)
    via(top, VSS_STRAP_X, VSS_B, "met2", "met3")
    rect(top, "met1", PFET_X0, TOP_VSS - 0.2, VSS_STRAP_X + 0.25, TOP_VSS + 0.2)
    via(top, VSS_STRAP_X, TOP_VSS, "met1", "met3")


# ---------------------------------------------------------------- channel, rails and ports
def rails_and_ports():
    print("drawing the channel, rails and ports")
    channel("VDD", VDD_RAIL_X)
    via(top, VDD_RAIL_X, CHANNEL["VDD"], "met2", "met3")
    channel("IB", WIDTH - 0.2)
    channel("IT", WIDTH - 0.2)
    for net, xs in spans.items():
        hwire(top, "met2", min(xs) - 0.2, max(xs) + 0.2, CHANNEL[net], 0.3)
    label(top, "IB", "met2", WIDTH - 0.3, CHANNEL["IB"], 0.26)
    label(top, "IT", "met2", WIDTH - 0.3, CHANNEL["IT"], 0.26)

    # run VDD down the left edge, and VSS along the bottom edge and up beside the right one
    vwire(top, "met3", VDD_RAIL_X, 0.0, HEIGHT, 1.2)
    label(top, "VDD", "met3", VDD_RAIL_X, HEIGHT - 1.0, 0.6)
    tap_strip(top, 1.9, VSS_STRAP_X + 0.5, VSS_RAIL_Y, "p")
    rect(top, "met1", 0.0, 0.0, WIDTH, VSS_RAIL_Y + 0.24)
    via(top, VSS_STRAP_X, VSS_RAIL_Y, "met1", "met3")
    vwire(top, "met3", VSS_STRAP_X, VSS_RAIL_Y - 0.25, TOP_VSS + 0.25, 0.6)
    label(top, "VSS", "met1", 10.0, VSS_RAIL_Y - 0.2, 0.4)

    # mark the outline that the macro places the cell by
    top.add(gdstk.rectangle((0.0, 0.0), (WIDTH, HEIGHT), layer=235, datatype=4))


def main():
    nfet_core()
    amplifier()
    cm_head = main_array()
    capacitors(cm_head)
    pfet_row()
    rails_and_ports()
    library = gdstk.Library("impscf_bias")
    library.add(top, *top.dependencies(True))
    out = ROOT / "build" / "gds" / "impscf_bias.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    print(f"wrote {out.relative_to(ROOT)}")
    placements.write(out.with_suffix(".placement.json"))


if __name__ == "__main__":
    main()
