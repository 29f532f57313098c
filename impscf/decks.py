"""Channel decks for the command benches and the make targets."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

from impscf import spice

ROOT = spice.ROOT
LEAF_CELLS = ("impscf_bias", "impscf_clkgen", "impscf_ota", "impscf_sc")
PERIOD_S = 1 / 256e3
CLOCK_DELAY_S = 1e-6
VCM_V = 0.9


@dataclass
class Setup:
    """Header text, cell netlist text and the folder to run in."""
    header: str
    netlist: str
    folder: Path
    corner: str
    seed: int | None = None
    source: str = "schematic"

    def at(self, vdd=None, temp=None):
        """The same setup with the supply or temperature changed (mismatch draw unchanged)."""
        header = self.header
        if vdd is not None:
            header, count = re.subn(r"^\.param vdd=.*$", f".param vdd={vdd}", header, flags=re.M)
            if count != 1:
                raise ValueError("the header sets vdd other than by one .param vdd line")
        if temp is not None:
            header, count = re.subn(r"^\.temp .*$", f".temp {temp}", header, flags=re.M)
            if count != 1:
                raise ValueError("the header sets the temperature other than by one .temp line")
        return Setup(header, self.netlist, self.folder, self.corner, self.seed, self.source)


def netlist_source(netlist):
    """Say which leaf cells of a signoff cell netlist are extracted and which are schematic."""
    extracted, schematic = [], []
    for match in re.finditer(r"^\* (\w+)(, extracted by [\w ]+)?[ \t]*$", netlist, re.M):
        if match[1] in LEAF_CELLS and match[1] not in extracted + schematic:
            (extracted if match[2] else schematic).append(match[1])
    if not extracted and not schematic:
        raise ValueError("the cell netlist names none of the channel's cells")
    parts = []
    if extracted:
        parts.append(f"extracted layout of {', '.join(extracted)}")
    if schematic:
        parts.append(f"schematic of {', '.join(schematic)}")
    return " and ".join(parts)


def from_environment():
    """The setup that signoff hands a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError(f"not run by signoff: {', '.join(missing)} unset")
    seed = os.environ.get("SIGNOFF_SEED") or None
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return Setup(Path(os.environ["SIGNOFF_HEADER"]).read_text(), netlist, Path(os.environ["SIGNOFF_DIR"]),
                 os.environ.get("SIGNOFF_CORNER", "?"), int(seed) if seed else None, netlist_source(netlist))


DRAWN_CELLS = ("impscf_bias", "impscf_clkgen", "impscf_ota", "impscf_sc")
EXTRACTED = ROOT / "build" / "extracted"

# the bias with its core fingers merged back into the schematic's instances (make gds)
EXTRACTED_FILES = {"impscf_bias": "impscf_bias_merged.spice"}


def from_corner(corner, folder, seed=None, extracted=False):
    """A setup built here from the kit and the committed cells, or with the drawn cells' extraction."""
    from impscf.benchrun import leaf_cell
    parts = []
    for name in LEAF_CELLS:
        if extracted and name in DRAWN_CELLS:
            path = EXTRACTED / EXTRACTED_FILES.get(name, f"{name}.spice")
            if not path.is_file():
                raise FileNotFoundError(f"{path} is missing; run make gds")
            text = path.read_text()
            if not re.match(rf"\* {name}, extracted by \w+\n", text):
                raise ValueError(f"{path} does not begin as an extraction of {name}")
            parts.append(text)
        else:
            parts.append(f"* {name}\n" + leaf_cell(name))
    netlist = "".join(parts)
    return Setup(spice.header(corner, seed), netlist, Path(folder), str(corner), seed, netlist_source(netlist))


def trim_sources(code):
    lines = []
    for bit in range(6):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines.append(f"VT{bit} trim{bit} 0 {level}")
    return "\n".join(lines)


# wire loads of the macro on the nets between the cells
WIRES = ("XWIRES xdut.vx vout vin xdut.ib xdut.it xdut.p1 xdut.p1b xdut.p1d xdut.p1db xdut.p2 xdut.p2b xdut.p2d "
         "xdut.p2db vss impscf_wires")

ACCURATE_RELTOL = 1e-4
SEARCH_RELTOL = 1e-3


def channel(setup, vin="VINSRC vin_src 0 0.9", code=32, initial=None, title="impscf channel",
            reltol=ACCURATE_RELTOL, trim=None):
    """Whole channel with its bench sources; no analysis. trim replaces the TRIM pin sources."""
    initial = initial or {}
    levels = {"vout": VCM_V, "xdut.vx": VCM_V, "xdut.xsc.b": VCM_V, "xdut.xsc.a2": VCM_V, "xdut.xsc.a3": VCM_V}
    levels.update(initial)
    ic = " ".join(f"v({node})={value}" for node, value in levels.items())
    return f"""* {title}
{setup.header}
{setup.netlist}
.include {ROOT / 'cells' / 'impscf.spice'}
.include {ROOT / 'cells' / 'impscf_wires.spice'}
VDD vdd 0 {{vdd}}
VSS vss 0 0
VCMSRC vcm_src 0 {VCM_V}
RCM vcm_src vcm 1k
VCLK clk_src 0 PULSE(0 {{vdd}} {CLOCK_DELAY_S} 2n 2n {PERIOD_S / 2 - 2e-9} {PERIOD_S})
RCLK clk_src clk 500
{vin}
RIN vin_src vin 10k
{trim or trim_sources(code)}
XDUT vdd vss vin vcm vout clk trim5 trim4 trim3 trim2 trim1 trim0 impscf
CLOAD vout 0 2p
{WIRES}
.ic {ic}
.options klu reltol={reltol:g}
"""


def sampled_transient(setup, vin, stop_s, title, data_file):
    """The channel with a VIN source, run to stop_s, with VOUT and VIN written to data_file."""
    return channel(setup, vin=vin, title=title) + f"""
.control
save v(vout) v(vin)
tran 20n {stop_s:.9e} 0 50n
wrdata {data_file} v(vout) v(vin)
.endc
.end
"""
