# Layout primitives for SKY130

import json
import os
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
DEVICE_DIR = ROOT / "build" / "gds" / "devices"

LAYER = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "capm": (89, 44),
    "npc": (95, 20),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}

METALS = ["met1", "met2", "met3", "met4"]
VIAS = {"met1": "via1", "met2": "via2", "met3": "via3"}
VIA_SIZE = {"via1": 0.15, "via2": 0.2, "via3": 0.2}
PATCH = {"met1": 0.4, "met2": 0.4, "met3": 0.5, "met4": 0.4}


class Device:
    """A device cell read back from Magic, with its terminal metal."""

    def __init__(self, cell):
        self.cell = cell
        met1 = [p.bounding_box() for p in cell.get_polygons(layer=68, datatype=20)]
        tall = [b for b in met1 if (b[1][1] - b[0][1]) > (b[1][0] - b[0][0])]
        wide = [b for b in met1 if (b[1][1] - b[0][1]) <= (b[1][0] - b[0][0])]
        tall.sort(key=lambda b: b[0][0])
        wide.sort(key=lambda b: b[0][1])
        self.strips = [((b[0][0] + b[1][0]) / 2, b[0][1], b[1][1]) for b in tall]
        self.pads = [((b[0][0] + b[1][0]) / 2, (b[0][1] + b[1][1]) / 2, b) for b in wide]


def make_devices(specs, script="devices"):
    """Draws each device with Magic's sky130 procedures; specs maps a name to (procedure, parameters).

    Give every block its own script name and device names, since blocks may be built at the same time.
    """
    DEVICE_DIR.mkdir(parents=True, exist_ok=True)
    lines = []
    for name, (procedure, params) in specs.items():
        # Remove the last run's cell, which Magic would load and draw over, and
        # its GDS, so that a failed draw can't leave a stale one to be read.
        (DEVICE_DIR / f"{name}.mag").unlink(missing_ok=True)
        (DEVICE_DIR / f"{name}.gds").unlink(missing_ok=True)
        lines.append(f"load {name} -silent")
        lines.append(f"set p [sky130::{procedure}_defaults]")
        for key, value in params.items():
            lines.append(f"dict set p {key} {value}")
        lines.append(f"sky130::{procedure}_draw $p")
        lines.append(f"save {name}")
        lines.append(f"gds write {name}.gds")
    lines.append("quit -noprompt")
    (DEVICE_DIR / f"{script}.tcl").write_text("\n".join(lines) + "\n")
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    print(f"drawing {len(specs)} devices with Magic")
    subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), f"{script}.tcl"],
        cwd=DEVICE_DIR, check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL,
    )
    devices = {}
    for name in specs:
        library = gdstk.read_gds(str(DEVICE_DIR / f"{name}.gds"))
        devices[name] = Device(library.top_level()[0])
    return devices


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), *LAYER[layer]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def hwire(cell, layer, x0, x1, y, width=0.3):
    rect(cell, layer, x0, y - width / 2, x1, y + width / 2)


def vwire(cell, layer, x, y0, y1, width=0.3):
    rect(cell, layer, x - width / 2, y0, x + width / 2, y1)


def via(cell, x, y, bottom, top):
    """Stacks vias from one metal to another, with a landing patch on each metal."""
    low, high = METALS.index(bottom), METALS.index(top)
    for index in range(low, high + 1):
        square(cell, METALS[index], x, y, PATCH[METALS[index]])
    for index in range(low, high):
        name = VIAS[METALS[index]]
        square(cell, name, x, y, VIA_SIZE[name])


def strip_via(cell, x, y):
    """A via1 on a device's 0.23 um source or drain strip."""
    rect(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    square(cell, "via1", x, y, 0.15)
    rect(cell, "met2", x - 0.16, y - 0.15, x + 0.16, y + 0.15)


def tap_strip(cell, x0, x1, y, kind):
    """A substrate (p) or well (n) tap with a met1 rail, centred on y."""
    rect(cell, "tap", x0, y - 0.25, x1, y + 0.25)
    rect(cell, "psdm" if kind == "p" else "nsdm", x0 - 0.125, y - 0.375, x1 + 0.125, y + 0.375)
    rect(cell, "li", x0 + 0.05, y - 0.17, x1 - 0.05, y + 0.17)
    rect(cell, "met1", x0, y - 0.24, x1, y + 0.24)
    count = int((x1 - x0 - 0.4) // 0.5) + 1
    start = (x0 + x1) / 2 - (count - 1) * 0.25
    for index in range(count):
        square(cell, "licon", start + index * 0.5, y, 0.17)
        square(cell, "mcon", start + index * 0.5, y, 0.17)


def label(cell, text, layer, x, y, size=0.4):
    """A port label with its pin shape."""
    cell.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))
    cell.add(gdstk.rectangle((x - size / 2, y - size / 2), (x + size / 2, y + size / 2), *PIN[layer]))


class Placements:
    """Slot positions of a cell's matched groups, written beside its GDS for the centroid test."""

    def __init__(self, cell):
        self.cell = cell
        self.groups = {}

    def group(self, name, pitch_x, pitch_y):
        self.groups[name] = {"pitch": [pitch_x, pitch_y], "slots": {}}

    def add(self, group, member, x, y):
        self.groups[group]["slots"].setdefault(member, []).append([round(x, 4), round(y, 4)])

    def write(self, path):
        source = f"written by layout/{self.cell}.py"
        text = json.dumps({"source": source, "cell": self.cell, "groups": self.groups}, indent=1)
        Path(path).write_text(text + "\n")
        count = sum(len(slots) for group in self.groups.values() for slots in group["slots"].values())
        print(f"wrote {Path(path).name}, {count} slots in {len(self.groups)} matched groups")
