# impscf macro

import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))

from primitives import LABEL, LAYER, PIN, ROOT, hwire, rect, square, via, vwire  # noqa: E402

GDS = ROOT / "build" / "gds"
LEF = ROOT / "build" / "lef"

# Cell origins in the macro. impscf_bias sits over the left of impscf_ota and
# impscf_sc over its middle, turned a quarter left, so that VX, VOUT and its
# supplies leave its lower edge and the phase buses run up its right side.
OTA = (3.0, 3.0)
BIAS = (OTA[0], OTA[1] + 163.0)
SC_BOTTOM = 175.0
SC_VX_X = OTA[0] + 170.0
SC = (SC_VX_X + 39.58, SC_BOTTOM + 51.7)
CLKGEN_LEFT = SC[0] + 14.7

# channel between impscf_ota and the cells above it
RAIL_VDD = (OTA[1] + 154.0, OTA[1] + 157.0)
RAIL_VSS = (OTA[1] + 158.6, OTA[1] + 161.6)
VCM_Y = OTA[1] + 156.5
VOUT_Y = OTA[1] + 164.5

# VX crosses the channel above the rails, then drops onto INN
VX_CROSS_Y = OTA[1] + 167.5
VX_DROP_X = OTA[0] + 133.0

# IT, VCM and IB run down the lane between impscf_bias and impscf_sc
LANE = {"IT": OTA[0] + 125.645, "VCM": OTA[0] + 126.9, "IB": OTA[0] + 128.2}
IB_Y = OTA[1] + 120.0

WIDTH = OTA[0] + 262.2
HEIGHT = BIAS[1] + 124.4 + 3.0

# via4 and met5 sizes
VIA4, MET4_PAD, MET5_PAD = 0.8, 1.2, 1.6

top = gdstk.Cell("impscf")
pins = []


def ota(x, y):
    return OTA[0] + x, OTA[1] + y


def sc(x, y):
    """A point of impscf_sc in the macro."""
    return SC[0] - y, SC[1] + x


def power_via(x, y, bottom="met3"):
    """Via stack from met3 or met4 up to a met5 rail."""
    if bottom == "met3":
        square(top, "met3", x, y, 0.5)
        square(top, "via3", x, y, 0.2)
    rect(top, "met4", x - MET4_PAD / 2, y - MET4_PAD / 2, x + MET4_PAD / 2, y + MET4_PAD / 2)
    square(top, "via4", x, y, VIA4)
    rect(top, "met5", x - MET5_PAD / 2, y - MET5_PAD / 2, x + MET5_PAD / 2, y + MET5_PAD / 2)


def pin(net, layer, x0, y0, x1, y1, use="SIGNAL", direction="INPUT"):
    """A pin at the macro's edge: metal, pin shape and label, remembered for the LEF."""
    rect(top, layer, x0, y0, x1, y1)
    top.add(gdstk.rectangle((x0, y0), (x1, y1), *PIN[layer]))
    top.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=LABEL[layer][0], texttype=LABEL[layer][1]))
    pins.append({"net": net, "layer": layer, "box": (x0, y0, x1, y1), "use": use, "direction": direction})


def read_cell(name):
    path = GDS / f"{name}.gds"
    if not path.exists():
        raise SystemExit(f"build/gds/{name}.gds is missing; run make gds first")
    library = gdstk.read_gds(str(path))
    cells = [cell for cell in library.top_level() if cell.name == name]
    if len(cells) != 1:
        raise SystemExit(f"{path.name} holds no top cell named {name}")
    return cells[0]


# ---------------------------------------------------------------- cells
class Placed:
    """A cell placed in the macro by a quarter turn and an optional flip of y, as in GDS."""

    def __init__(self, name, origin, turns=0, flip=False):
        self.cell = read_cell(name)
        self.name, self.origin, self.turns, self.flip = name, origin, turns, flip
        top.add(gdstk.Reference(self.cell, origin, rotation=turns * math.pi / 2, x_reflection=flip))
        print(f"placed {name} at ({origin[0]:.2f}, {origin[1]:.2f})")

    def point(self, x, y):
        if self.flip:
            y = -y
        for _ in range(self.turns % 4):
            x, y = -y, x
        return self.origin[0] + x, self.origin[1] + y

    def column(self, layer, x):
        """The tallest shape of a layer in the cell's own top level that covers x, as (x0, x1, top)."""
        shapes = [shape.bounding_box() for shape in self.cell.get_polygons(depth=0, layer=LAYER[layer][0],
                                                                            datatype=LAYER[layer][1])]
        shapes = [box for box in shapes if box[0][0] <= x <= box[1][0]]
        if not shapes:
            raise SystemExit(f"{self.name} has no {layer} at x = {x}")
        (x0, _), (x1, y1) = max(shapes, key=lambda box: box[1][1] - box[0][1])
        return x0, x1, y1

    def label(self, net):
        found = [label for label in self.cell.labels if label.text == net]
        if len(found) != 1:
            raise SystemExit(f"{self.name} has {len(found)} labels {net}, not one")
        return found[0].origin

    def port(self, net):
        return self.point(*self.label(net))


def place_cells():
    Placed("impscf_ota", OTA)
    Placed("impscf_sc", SC, turns=1)

    bias = read_cell("impscf_bias")
    (_, _), (right, _) = bias.bounding_box()
    if BIAS[0] + right > LANE["IT"] - 1.0:
        raise SystemExit(f"impscf_bias is {right:.1f} um wide and no longer fits left of its lane")
    placed = {"bias": Placed("impscf_bias", BIAS)}

    # turn impscf_clkgen a quarter left, so that its phase pins face the array's buses
    clkgen = read_cell("impscf_clkgen")
    (_, _), (_, height) = clkgen.bounding_box()
    placed["clkgen"] = Placed("impscf_clkgen", (CLKGEN_LEFT + height, SC[1]), turns=1)
    return placed


# ---------------------------------------------------------------- supplies
def supplies():
    for rail in (RAIL_VDD, RAIL_VSS):
        rect(top, "met5", 0.0, rail[0], WIDTH, rail[1])
    vdd_y, vss_y = sum(RAIL_VDD) / 2, sum(RAIL_VSS) / 2
    for net, rail in (("VDD", RAIL_VDD), ("VSS", RAIL_VSS)):
        pin(net, "met5", 0.0, rail[0], 2.0, rail[1], use="POWER" if net == "VDD" else "GROUND", direction="INOUT")
        pin(net, "met5", WIDTH - 2.0, rail[0], WIDTH, rail[1], use="POWER" if net == "VDD" else "GROUND",
            direction="INOUT")

    # run the OTA's spines up to the rails
    for net, x, y in (("VDD", 243.5, vdd_y), ("VSS", 237.5, vss_y)):
        xs, _ = ota(x, 0.0)
        vwire(top, "met3", xs, ota(0.0, 155.0)[1], y, 0.4)
        power_via(xs, y)

    # drop the array's supply strips to the rails on met4
    for net, strip, y in (("VDD", (-6.25, -5.7), vdd_y), ("VSS", (-8.5, -6.75), vss_y)):
        x, _ = sc(0.0, sum(strip) / 2)
        edge = SC_BOTTOM + 0.4
        square(top, "via3", x, edge, 0.2)
        square(top, "met4", x, edge, 0.4)
        vwire(top, "met4", x, y, edge + 0.2, 0.6)
        power_via(x, y, "met4")


# ---------------------------------------------------------------- summing node
def met4_path(points, width=0.6):
    """A met4 wire through a list of corners, each leg horizontal or vertical."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 == x1:
            vwire(top, "met4", x0, min(y0, y1) - width / 2, max(y0, y1) + width / 2, width)
        else:
            hwire(top, "met4", min(x0, x1) - width / 2, max(x0, x1) + width / 2, y0, width)


def summing_node():
    inn_y = ota(0.0, 126.6)[1]
    route = [(SC_VX_X, SC_BOTTOM + 0.5), (SC_VX_X, VX_CROSS_Y), (VX_DROP_X, VX_CROSS_Y), (VX_DROP_X, inn_y - 0.2)]

    # run VX down, across the channel and down again to INN on met4
    met4_path(route)
    via(top, VX_DROP_X, inn_y, "met2", "met4")
    hwire(top, "met2", VX_DROP_X, ota(137.1, 0.0)[0], inn_y, 0.3)

    # guard VX with VSS on both sides
    top_y, end_y = SC_BOTTOM - 0.5, inn_y + 1.0
    for side in (-1, 1):
        offset = side * 1.8
        guard = [(SC_VX_X + offset, top_y), (SC_VX_X + offset, VX_CROSS_Y - offset),
                 (VX_DROP_X + offset, VX_CROSS_Y - offset), (VX_DROP_X + offset, end_y)]
        met4_path(guard)
        power_via(VX_DROP_X + offset, sum(RAIL_VSS) / 2, "met4")
    print("VX routed between VSS guards")


# ---------------------------------------------------------------- signals
def signals():
    # take VCM from the array's bus to INP and the right edge
    vcm_x, vcm_top = sc(-37.37, -3.0)
    rect(top, "met1", vcm_x - 0.15, VCM_Y - 0.2, vcm_x + 0.15, vcm_top + 0.3)
    via(top, vcm_x, VCM_Y, "met1", "met2")
    inp_x, inp_y = ota(136.8, 127.2)
    riser = VX_DROP_X + 2.6
    hwire(top, "met2", LANE["VCM"] - 0.2, WIDTH, VCM_Y, 0.3)
    via(top, riser, VCM_Y, "met2", "met3")
    vwire(top, "met3", riser, inp_y, VCM_Y, 0.4)
    via(top, riser, inp_y, "met2", "met3")
    hwire(top, "met2", riser, inp_x + 0.3, inp_y, 0.3)
    pin("VCM", "met2", WIDTH - 2.0, VCM_Y - 0.15, WIDTH, VCM_Y + 0.15)

    # take VOUT from the OUT spine to the array and the right edge
    out_x, _ = ota(236.0, 0.0)
    vwire(top, "met3", out_x, ota(0.0, 155.0)[1], VOUT_Y + 0.3, 0.4)
    port_x, _ = sc(0.0, 18.94)
    vwire(top, "met3", port_x, VOUT_Y - 0.3, SC_BOTTOM + 0.4, 0.6)
    hwire(top, "met3", port_x - 0.3, WIDTH, VOUT_Y, 0.6)
    pin("VOUT", "met3", WIDTH - 2.0, VOUT_Y - 0.3, WIDTH, VOUT_Y + 0.3, direction="OUTPUT")

    # take VIN off the array's bus through the switch row
    vin_x, vin_y = sc(-43.0, -2.2)
    via(top, vin_x, vin_y, "met1", "met2")
    hwire(top, "met2", vin_x, WIDTH, vin_y, 0.3)
    pin("VIN", "met2", WIDTH - 2.0, vin_y - 0.15, WIDTH, vin_y + 0.15)


# ---------------------------------------------------------------- bias
def bias(cell):
    vdd_y, vss_y = sum(RAIL_VDD) / 2, sum(RAIL_VSS) / 2

    # run VCM down the lane onto the channel's VCM wire
    x, y = cell.port("VCM")
    lane = LANE["VCM"]
    hwire(top, "met2", x - 0.2, lane, y, 0.3)
    via(top, lane, y, "met2", "met3")
    vwire(top, "met3", lane, VCM_Y, y, 0.4)
    via(top, lane, VCM_Y, "met2", "met3")

    # Take IT and IB under the TRIM4 wire on met3, because it crosses the lane on met4.
    trim_low, trim_high = ota(0.0, 121.8)[1], ota(0.0, 125.2)[1]

    # run IT down the lane onto the DAC
    x, y = cell.port("IT")
    lane = LANE["IT"]
    hwire(top, "met2", x - 0.2, lane, y, 0.3)
    via(top, lane, y, "met2", "met4")
    vwire(top, "met4", lane, trim_high, y, 0.4)
    via(top, lane, trim_high, "met3", "met4")
    vwire(top, "met3", lane, trim_low, trim_high, 0.4)
    via(top, lane, trim_low, "met3", "met4")
    dac_x, dac_y = ota(125.645, 91.6)
    via(top, dac_x, dac_y, "met1", "met4")
    vwire(top, "met4", dac_x, dac_y, trim_low, 0.4)

    # run IB down the lane and over the OTA to its IB column
    x, y = cell.port("IB")
    lane = LANE["IB"]
    hwire(top, "met2", x - 0.2, lane, y, 0.3)
    via(top, lane, y, "met2", "met4")
    vwire(top, "met4", lane, trim_high, y, 0.6)
    via(top, lane, trim_high, "met3", "met4")
    vwire(top, "met3", lane, IB_Y, trim_high, 0.4)
    via(top, lane, IB_Y, "met3", "met4")
    hwire(top, "met4", lane - 0.3, ota(246.0, 0.0)[0], IB_Y, 0.6)

    # run the bias's VDD and VSS columns down to the rails
    for x, rail in ((cell.label("VDD")[0], vdd_y), (122.0, vss_y)):
        x0, x1, _ = cell.column("met3", x)
        left, _ = cell.point(x0, 0.0)
        right, bottom = cell.point(x1, 0.0)
        rect(top, "met3", left, rail - 0.3, right, bottom + 1.0)
        power_via((left + right) / 2, rail)


# ---------------------------------------------------------------- clock generator
PHASE_ROW = {"P1": -9.0, "P1B": -9.7, "P1D": -10.4, "P1DB": -11.1, "P2D": -11.8, "P2DB": -12.5, "P2": -9.0,
             "P2B": -9.7}


def clkgen(cell):
    vdd_y, vss_y = sum(RAIL_VDD) / 2, sum(RAIL_VSS) / 2

    # Drop each phase onto its bus with a narrow met3 pad, which keeps 0.3 um from the array's
    # VSS strip beside the P1 and P2 buses.
    for net, row in PHASE_ROW.items():
        x, y = cell.port(net)
        bus, _ = sc(0.0, row)
        hwire(top, "met3", bus - 0.165, x + 0.2, y, 0.33)
        square(top, "via2", bus, y, 0.2)
        rect(top, "met2", bus - 0.15, y - 0.25, bus + 0.15, y + 0.25)

    # take CLK to the right edge
    x, y = cell.port("CLK")
    hwire(top, "met3", x - 0.2, WIDTH, y, 0.4)
    pin("CLK", "met3", WIDTH - 2.0, y - 0.2, WIDTH, y + 0.2)

    # extend the cell's rails past its end, then drop them to the macro's rails
    for net, rail_y, rail in (("VDD", 9.34, vdd_y), ("VSS", 17.74, vss_y)):
        x, y0 = cell.point(-20.9, rail_y)
        end = y0 - 2.4
        rect(top, "met1", x - 0.24, end - 0.3, x + 0.24, y0 + 0.5)
        via(top, x, end, "met1", "met4")
        vwire(top, "met4", x, rail, end + 0.2, 0.6)
        power_via(x, rail, "met4")


# ---------------------------------------------------------------- trim code
# Each bit's B track (TRIM5's S track) is picked up by a met3 riser between the
# steering cell's own risers, and runs out to the left edge on met4.
TRIM_TRACKS = {"TRIM0": (54.0, 104.6), "TRIM1": (75.0, 104.6), "TRIM2": (96.0, 104.6), "TRIM3": (117.0, 104.6),
               "TRIM4": (138.0, 104.6), "TRIM5": (62.0, 105.15)}
TRIM_ORDER = ["TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "TRIM5"]


def trim():
    for index, net in enumerate(TRIM_ORDER):
        x, y = ota(*TRIM_TRACKS[net])
        jog = ota(0.0, 117.5 + 1.5 * index)[1]
        via(top, x, y, "met2", "met3")
        vwire(top, "met3", x, y, jog, 0.4)
        via(top, x, jog, "met3", "met4")
        hwire(top, "met4", 0.0, x, jog, 0.4)
        pin(net, "met4", 0.0, jog - 0.2, 2.0, jog + 0.2)


# ---------------------------------------------------------------- abstract
LEF_LAYERS = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4", "met5": "met5"}
KEEPOUT = 0.5


def rectangles(box, holes):
    """Splits a box less some rectangles into rectangles, slab by slab in y."""
    x0, y0, x1, y1 = box
    cuts = sorted({y0, y1, *(y for hole in holes for y in (hole[1], hole[3]) if y0 < y < y1)})
    slabs = []
    for low, high in zip(cuts, cuts[1:]):
        blocked = sorted((hole[0], hole[2]) for hole in holes if hole[1] < high and hole[3] > low)
        spans, start = [], x0
        for left, right in blocked:
            if left > start:
                spans.append((start, left))
            start = max(start, right)
        if start < x1:
            spans.append((start, x1))
        slabs.append((low, high, spans))

    # join slabs with the same spans
    merged = []
    for low, high, spans in slabs:
        if merged and merged[-1][2] == spans and merged[-1][1] == low:
            merged[-1] = (merged[-1][0], high, spans)
        else:
            merged.append((low, high, spans))
    return [(left, low, right, high) for low, high, spans in merged for left, right in spans]


def keepout(box):
    """The strip of a pin that the obstruction leaves open: the pin itself and its sides along the edge."""
    x0, y0, x1, y1 = box
    if x0 <= 0.0 or x1 >= WIDTH:
        return (x0, y0 - KEEPOUT, x1, y1 + KEEPOUT)
    return (x0 - KEEPOUT, y0, x1 + KEEPOUT, y1)


def write_lef(path):
    used = {layer for layer in LEF_LAYERS if top.get_polygons(layer=LAYER[layer][0], datatype=LAYER[layer][1])}
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", "MACRO impscf",
             "  CLASS BLOCK ;", "  FOREIGN impscf 0 0 ;", "  ORIGIN 0 0 ;", f"  SIZE {WIDTH:.3f} BY {HEIGHT:.3f} ;"]
    for net in dict.fromkeys(entry["net"] for entry in pins):
        entries = [entry for entry in pins if entry["net"] == net]
        lines += [f"  PIN {net}", f"    DIRECTION {entries[0]['direction']} ;", f"    USE {entries[0]['use']} ;"]
        for entry in entries:
            x0, y0, x1, y1 = entry["box"]
            lines += ["    PORT", f"      LAYER {LEF_LAYERS[entry['layer']]} ;",
                      f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;", "    END"]
        lines.append(f"  END {net}")
    lines.append("  OBS")
    for layer in LEF_LAYERS:
        if layer not in used:
            continue
        holes = [keepout(entry["box"]) for entry in pins if entry["layer"] == layer]
        lines.append(f"    LAYER {LEF_LAYERS[layer]} ;")
        for x0, y0, x1, y1 in rectangles((0.0, 0.0, WIDTH, HEIGHT), holes):
            lines.append(f"      RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;")
    lines += ["  END", "END impscf", "", "END LIBRARY"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path.relative_to(ROOT)}, {len(pins)} pin shapes of {len(set(e['net'] for e in pins))} pins")


def main():
    placed = place_cells()
    supplies()
    bias(placed["bias"])
    clkgen(placed["clkgen"])
    summing_node()
    signals()
    trim()
    library = gdstk.Library("impscf", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    out = GDS / "impscf.gds"
    library.write_gds(str(out))
    print(f"wrote {out.relative_to(ROOT)}, {WIDTH:.1f} x {HEIGHT:.1f} um")
    write_lef(LEF / "impscf.lef")


if __name__ == "__main__":
    main()
