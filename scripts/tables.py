#!/usr/bin/env python3
"""Device and switch tables."""

import argparse
import csv
import itertools
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from impscf import spice  # noqa: E402

OUTPUT = ROOT / "build" / "tables"
PARALLEL = 2

CORNERS = {
    "tt_27C_1v80": spice.Corner("tt", 1.8, 27),
    "ss_m40C_1v62": spice.Corner("ss", 1.62, -40),
    "ff_85C_1v98": spice.Corner("ff", 1.98, 85),
}
SWITCH_CORNERS = ("tt_27C_1v80", "ss_m40C_1v62")

# gm/ID sweep
DEVICES = {
    "nfet_01v8": ("n", (0.15, 0.18, 0.25, 0.5, 1.0, 2.0, 4.0)),
    "pfet_01v8": ("p", (0.15, 0.18, 0.25, 0.5, 1.0, 2.0, 4.0)),
    "nfet_01v8_lvt": ("n", (0.15, 0.35, 0.5, 1.0, 2.0, 4.0)),
    "pfet_01v8_lvt": ("p", (0.35, 0.5, 1.0, 2.0, 4.0)),
}
GMID_WIDTH = 1.0
GMID_VDS = 0.9
VGS_STEP = 0.02

# switch candidates
# pfet_01v8_lvt is not modelled below L = 0.35 um
SWITCH_LENGTH = {"nfet_01v8": 0.15, "pfet_01v8": 0.15, "nfet_01v8_lvt": 0.35, "pfet_01v8_lvt": 0.35}
SWITCH_WIDTHS = (0.42, 1.0, 2.0, 4.0, 8.0)
SWITCH_LOAD = 200e-15  # reference load of the tau column
VTERM = (0.5, 1.3, 0.05)
FAMILIES = {
    "nmos": ("nfet_01v8", None),
    "pmos": (None, "pfet_01v8"),
    "tg": ("nfet_01v8", "pfet_01v8"),
    "nmos_lvt": ("nfet_01v8_lvt", None),
    "pmos_lvt": (None, "pfet_01v8_lvt"),
    "tg_lvt": ("nfet_01v8_lvt", "pfet_01v8_lvt"),
}

GMID_COLUMNS = ("l_um", "vgs_v", "vds_v", "id_a_per_um", "gm_id_per_v", "gds_s_per_um", "gm_gds", "ft_hz")
SWITCH_COLUMNS = ("switch", "family", "nfet", "wn_um", "ln_um", "pfet", "wp_um", "lp_um",
                  "vterm_v", "vdd_v", "ron_ohm", "tau_200ff_s", "cgate_f")


def junctions(width):
    """Drain and source areas for a single-finger device with 0.29 um diffusions."""
    return f"ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def instance_path(name, device):
    return f"@m.{name}.msky130_fd_pr__{device}"


def read_columns(path):
    """Read a wrdata file written with a single scale and vector names."""
    if not path.exists():
        raise RuntimeError(f"missing simulation output {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [[float(value) for value in line.split()] for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise RuntimeError(f"garbled simulation output {path}")
    columns = {name: [row[i] for row in rows] for i, name in enumerate(names)}
    for name, values in columns.items():
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise RuntimeError(f"non-finite values in {name} of {path}")
    return columns


# gm/ID tables

def gmid_deck(device, corner):
    polarity, lengths = DEVICES[device]
    lines = [f"* gm/ID sweep of {device}", spice.header(corner)]

    # Drive the p devices from reversed sources so that one sweep serves both types.
    if polarity == "n":
        lines += [f"Vd d 0 {GMID_VDS}", "Vg g 0 0"]
    else:
        lines += [f"Vd 0 d {GMID_VDS}", "Vg 0 g 0"]
    saves = []
    for index, length in enumerate(lengths):
        name = f"x{index}"
        lines.append(f"X{index} d g 0 0 sky130_fd_pr__{device} w={GMID_WIDTH} l={length} {junctions(GMID_WIDTH)}")
        saves += [f"{instance_path(name, device)}[{item}]" for item in ("id", "gm", "gds", "cgg")]
    lines += [".save " + " ".join(saves),
              ".control",
              "set wr_singlescale", "set wr_vecnames",
              f"dc Vg 0 1.8 {VGS_STEP}",
              "wrdata gmid.txt " + " ".join(saves),
              ".endc", ".end", ""]
    return "\n".join(lines)


def gmid_table(device, corner_name, workdir):
    corner = CORNERS[corner_name]
    spice.run(gmid_deck(device, corner), workdir=workdir)
    columns = read_columns(workdir / "gmid.txt")
    scale = columns[next(iter(columns))]
    rows = []
    for index, length in enumerate(DEVICES[device][1]):
        path = instance_path(f"x{index}", device)
        for point, vgs in enumerate(scale):
            current = abs(columns[f"{path}[id]"][point]) / GMID_WIDTH
            gm = abs(columns[f"{path}[gm]"][point])
            gds = abs(columns[f"{path}[gds]"][point])
            cgg = abs(columns[f"{path}[cgg]"][point])
            if vgs <= 0 or current <= 0:
                continue
            rows.append((length, round(abs(vgs), 4), GMID_VDS, current, gm / (current * GMID_WIDTH), gds / GMID_WIDTH,
                         gm / gds if gds > 0 else float("inf"), gm / (2 * math.pi * cgg) if cgg > 0 else 0.0))
    if len(rows) < len(DEVICES[device][1]) * 50:
        raise RuntimeError(f"too few points in the gm/ID sweep of {device} at {corner_name}")
    path = OUTPUT / f"gmid_{device}_{corner_name}.csv"
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(GMID_COLUMNS)
        for row in rows:
            writer.writerow([f"{value:.6g}" for value in row])
    return path


# switch tables

def switch_candidates():
    for family, (nfet, pfet) in FAMILIES.items():
        if nfet and pfet:
            pairs = [(wn, wp) for wn, wp in itertools.product(SWITCH_WIDTHS, SWITCH_WIDTHS) if wn <= wp <= 4 * wn]
        elif nfet:
            pairs = [(width, 0.0) for width in SWITCH_WIDTHS]
        else:
            pairs = [(0.0, width) for width in SWITCH_WIDTHS]
        for wn, wp in pairs:
            label = f"{family}_n{wn:g}_p{wp:g}".replace(".", "p")
            yield label, family, nfet, wn, pfet, wp


def switch_deck(corner):
    lines = [f"* switch on-resistance at {corner}", spice.header(corner),
             "Vsupply vdd 0 {vdd}", "Vterm t 0 0.9"]
    saves = []
    for index, (label, family, nfet, wn, pfet, wp) in enumerate(switch_candidates()):
        lines.append(f"* {label}")
        lines.append(f"Vsense{index} d{index} t 1m")
        saves.append(f"i(Vsense{index})")
        if nfet:
            lines.append(f"Xn{index} d{index} vdd t 0 sky130_fd_pr__{nfet} w={wn} l={SWITCH_LENGTH[nfet]} {junctions(wn)}")
            saves.append(f"{instance_path(f'xn{index}', nfet)}[cgg]")
        if pfet:
            lines.append(f"Xp{index} d{index} 0 t vdd sky130_fd_pr__{pfet} w={wp} l={SWITCH_LENGTH[pfet]} {junctions(wp)}")
            saves.append(f"{instance_path(f'xp{index}', pfet)}[cgg]")
    start, stop, step = VTERM
    lines += [".save " + " ".join(saves),
              ".control",
              "set wr_singlescale", "set wr_vecnames",
              f"dc Vterm {start} {stop} {step}",
              "wrdata switch.txt " + " ".join(saves),
              ".endc", ".end", ""]
    return "\n".join(lines)


def switch_table(corner_name, workdir):
    corner = CORNERS[corner_name]
    spice.run(switch_deck(corner), workdir=workdir)
    columns = read_columns(workdir / "switch.txt")
    scale = columns[next(iter(columns))]
    rows = []
    for index, (label, family, nfet, wn, pfet, wp) in enumerate(switch_candidates()):
        current = columns[f"i(Vsense{index})"]
        for point, vterm in enumerate(scale):
            conductance = abs(current[point]) / 1e-3
            ron = 1.0 / conductance if conductance > 0 else float("inf")
            cgate = 0.0
            if nfet:
                cgate += abs(columns[f"{instance_path(f'xn{index}', nfet)}[cgg]"][point])
            if pfet:
                cgate += abs(columns[f"{instance_path(f'xp{index}', pfet)}[cgg]"][point])
            rows.append((label, family, nfet or "", wn, SWITCH_LENGTH.get(nfet, 0.0), pfet or "", wp,
                         SWITCH_LENGTH.get(pfet, 0.0), round(vterm, 4), corner.vdd, ron, ron * SWITCH_LOAD, cgate))
    path = OUTPUT / f"switch_{corner_name}.csv"
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(SWITCH_COLUMNS)
        for row in rows:
            writer.writerow([value if isinstance(value, str) else f"{value:.6g}" for value in row])
    return path


def read_switch_table(path):
    """Rows of a switch table as dictionaries with numbers converted."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"missing switch table {path}; run make tables")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(SWITCH_COLUMNS) - set(rows[0]):
        raise ValueError(f"switch table {path} is empty or lacks columns")
    text = {"switch", "family", "nfet", "pfet"}
    try:
        return [{key: value if key in text else float(value) for key, value in row.items()} for row in rows]
    except (TypeError, ValueError) as error:
        raise ValueError(f"unparsed value in {path}: {error}") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", type=Path, default=OUTPUT / "decks")
    parser.add_argument("--only", choices=("gmid", "switch"), help="build one kind of table")
    args = parser.parse_args()
    OUTPUT.mkdir(parents=True, exist_ok=True)

    # Collect jobs
    jobs = []
    if args.only in (None, "gmid"):
        for corner_name in CORNERS:
            for device in DEVICES:
                jobs.append((f"gm/ID {device} {corner_name}", gmid_table, (device, corner_name),
                             args.workdir / f"gmid_{device}_{corner_name}"))
    if args.only in (None, "switch"):
        for corner_name in SWITCH_CORNERS:
            jobs.append((f"switch {corner_name}", switch_table, (corner_name,), args.workdir / f"switch_{corner_name}"))

    # Run two at a time
    failures = 0
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = [(label, pool.submit(function, *arguments, workdir)) for label, function, arguments, workdir in jobs]
        for count, (label, future) in enumerate(futures, 1):
            try:
                path = future.result()
                print(f"[{count}/{len(jobs)}] {label}: wrote {path.relative_to(ROOT)}", flush=True)
            except Exception as error:  # report every failed job before exiting
                failures += 1
                print(f"[{count}/{len(jobs)}] {label}: FAILED: {error}", flush=True)
    if failures:
        print(f"{failures} of {len(jobs)} table runs failed", file=sys.stderr)
        return 1
    print(f"{len(jobs)} tables in {OUTPUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
