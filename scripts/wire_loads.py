#!/usr/bin/env python3
# Wire loads of the macro's nets between cells
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
OUT = ROOT / "cells" / "impscf_wires.spice"

# each net between cells with its name inside every cell that it reaches
PHASES = ["P1", "P1B", "P1D", "P1DB", "P2", "P2B", "P2D", "P2DB"]
NETS = {
    "VX": {"impscf_ota": "INN", "impscf_sc": "VX"},
    "VOUT": {"impscf_ota": "OUT", "impscf_sc": "VOUT"},
    "VIN": {"impscf_sc": "VIN"},
    "IB": {"impscf_ota": "IB", "impscf_bias": "IB"},
    "IT": {"impscf_ota": "IT", "impscf_bias": "IT"},
    **{phase: {"impscf_sc": phase, "impscf_clkgen": phase} for phase in PHASES},
}
CELLS = ["impscf_bias", "impscf_clkgen", "impscf_ota", "impscf_sc"]

# Magic rounds each coupling, so a net that the macro leaves alone may read a few aF under its cells.
ROUNDING_F = 0.05e-15


class WireLoadError(ValueError):
    pass


def net_capacitance(text, name="netlist"):
    """Sum of every capacitor on each net of an extracted netlist, in farads, by lower-case net name."""
    totals = {}
    count = 0
    for line in text.splitlines():
        if not re.match(r"^c", line, re.I):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise WireLoadError(f"{name}: capacitor line without two nets and a value: {line!r}")
        try:
            value = float(fields[3])
        except ValueError as error:
            raise WireLoadError(f"{name}: capacitor value is no number: {line!r}") from error
        if not value >= 0:
            raise WireLoadError(f"{name}: negative or undefined capacitance: {line!r}")
        count += 1
        for net in {fields[1].lower(), fields[2].lower()}:
            totals[net] = totals.get(net, 0.0) + value
    if count == 0:
        raise WireLoadError(f"{name}: holds no capacitor")
    return totals


def wire_loads(macro, leaves):
    """Each net's capacitance in the macro less its share in the cells' own extractions."""
    loads = {}
    for net, names in NETS.items():
        if net.lower() not in macro:
            raise WireLoadError(f"the macro's extraction has no net {net}")
        inside = 0.0
        for cell, name in names.items():
            if cell not in leaves:
                raise WireLoadError(f"no extraction of {cell}")
            if name.lower() not in leaves[cell]:
                raise WireLoadError(f"the extraction of {cell} has no net {name}")
            inside += leaves[cell][name.lower()]
        load = macro[net.lower()] - inside
        if load < -ROUNDING_F:
            raise WireLoadError(f"{net} carries {-1e15 * load:.3f} fF less in the macro than in its cells")
        loads[net] = max(load, 0.0)
    return loads


def deck(loads, source):
    lines = ["* impscf wire loads between the cells",
             f"* Written by scripts/wire_loads.py from {source}.",
             "* Each value is the net's capacitance in the macro's extraction less its share in the",
             "* cells' own extractions, put to VSS. The channel's testbenches include this file; it",
             "* stays out of cells/impscf.spice, because LVS of the macro refuses ideal elements.",
             ".subckt impscf_wires " + " ".join(NETS) + " VSS"]
    for net, value in loads.items():
        lines.append(f"c{net.lower()} {net} VSS {1e15 * value:.2f}f")
    lines.append(".ends impscf_wires")
    return "\n".join(lines) + "\n"


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    return result.stdout.strip() + (" with uncommitted changes" if dirty else "")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--write", action="store_true", help="write cells/impscf_wires.spice")
    args = parser.parse_args()

    # read the extractions
    texts = {}
    for cell in ["impscf"] + CELLS:
        path = EXTRACTED / f"{cell}.spice"
        if not path.is_file():
            sys.exit(f"missing {path.relative_to(ROOT)}: run signoff extract first")
        texts[cell] = net_capacitance(path.read_text(), path.name)
    loads = wire_loads(texts["impscf"], {cell: texts[cell] for cell in CELLS})

    # report and write
    for net, value in loads.items():
        print(f"{net:5s} {1e15 * value:8.2f} fF")
    if args.write:
        source = (f"signoff extract signoff/impscf_macro.toml impscf\n* and signoff extract signoff/core.toml of the four cells, "
                  f"on commit {commit()}")
        OUT.write_text(deck(loads, source))
        print(f"wrote {OUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
