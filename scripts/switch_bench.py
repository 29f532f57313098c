#!/usr/bin/env python3
"""Switch Ron times C bench."""

import argparse
import math
import re
import resource
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from impscf import spice  # noqa: E402
from tables import read_columns  # noqa: E402

CELL = spice.CELLS / "impscf_sc.spice"
SUBCKT = "impscf_sc"
EXTRACTED = ROOT / "build" / "extracted" / "impscf_sc.spice"
EXTRACT_COMMAND = "python3 layout/impscf_sc.py && signoff extract signoff/core.toml impscf_sc"
OUTPUT = ROOT / "build" / "switches"
BUDGET = 20e-9
SEEDS = tuple(range(1, 11))
PARALLEL = 2

# Hold the capacitors at their high corner everywhere, because the budget is on Ron times C.
CORNERS = {
    "ss_m40C_1v62": spice.Corner("ss", 1.62, -40, "high"),
    "ff_85C_1v62": spice.Corner("ff", 1.62, 85, "high"),
    "ss_85C_1v62": spice.Corner("ss", 1.62, 85, "high"),
}
VTERM = (0.5, 1.3, 0.025)
SENSE = 1e-3
AC_FREQUENCY = 1e6

SWITCH_NAMES = ("S1", "S2", "S3", "S4", "S5", "S6")
COPIES = {"S4": "S3", "S5": "S1", "S6": "S2"}
MIM = "sky130_fd_pr__cap_mim_m3_1"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)
MOS = re.compile(r"^sky130_fd_pr__([np])fet_\w+$")


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    polarity: str
    drain: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    junctions: str

    @property
    def size(self):
        return (self.model, self.w, self.l)


@dataclass(frozen=True)
class Capacitor:
    name: str
    nodes: tuple
    value: float = 0.0
    mim: tuple = ()


@dataclass(frozen=True)
class Cell:
    ports: tuple
    switches: dict
    dummies: dict
    capacitors: tuple


def parse_value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise BenchError(f"unparsed value {text!r}")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def subckt_body(text, name):
    """Ports and joined instance lines of one subcircuit."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"continuation without a line: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    start = next((i for i, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", name.lower()]), None)
    if start is None:
        raise BenchError(f"no .subckt {name}")
    end = next((i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise BenchError(f"no .ends for {name}")
    return tuple(lines[start].split()[2:]), lines[start + 1:end]


def parameters(fields, line):
    values = {}
    for field in fields:
        if "=" not in field:
            raise BenchError(f"unparsed field {field!r} in: {line}")
        key, value = field.split("=", 1)
        values[key.lower()] = value
    return values


def read_cell(text, name=SUBCKT):
    """Switch transistors, dummies and capacitors of the switched-capacitor cell."""
    ports, lines = subckt_body(text, name)
    switches, dummies, capacitors = {}, {}, []
    for line in lines:
        fields = line.split()
        instance = fields[0]
        kind = instance[0].upper()
        if kind == "C":
            if len(fields) < 4:
                raise BenchError(f"unparsed capacitor: {line}")
            capacitors.append(Capacitor(instance, tuple(fields[1:3]), value=parse_value(fields[3])))
            continue
        if kind != "X":
            raise BenchError(f"unexpected element: {line}")
        if len(fields) > 3 and fields[3] == MIM:
            values = parameters(fields[4:], line)
            if "w" not in values or "l" not in values:
                raise BenchError(f"capacitor without w and l: {line}")
            capacitors.append(Capacitor(instance, tuple(fields[1:3]),
                                        mim=(parse_value(values["w"]), parse_value(values["l"]))))
            continue
        if len(fields) < 6 or not MOS.match(fields[5]):
            raise BenchError(f"unexpected instance: {line}")
        values = parameters(fields[6:], line)
        missing = [key for key in ("w", "l", "ad", "as", "pd", "ps") if key not in values]
        if missing:
            raise BenchError(f"{instance} lacks {', '.join(missing)}")
        match = re.match(r"^X([SD])(\d)([NP])$", instance, re.I)
        if not match:
            raise BenchError(f"transistor {instance} is neither a switch nor a dummy")
        polarity = MOS.match(fields[5])[1]
        if polarity != match[3].lower():
            raise BenchError(f"{instance} is a {polarity}fet")
        device = Transistor(instance, polarity, fields[1], fields[3], fields[4], fields[5],
                            parse_value(values["w"]), parse_value(values["l"]),
                            " ".join(f"{key}={values[key]}" for key in ("ad", "as", "pd", "ps")))
        group = switches if match[1].upper() == "S" else dummies
        group.setdefault(f"{match[1].upper()}{match[2]}", {})[polarity] = device
    missing = [name for name in SWITCH_NAMES if name not in switches]
    if missing:
        raise BenchError(f"no devices for {', '.join(missing)} in {name}")
    return Cell(ports, switches, dummies, tuple(capacitors))


def read_extraction(text, nodes, name=SUBCKT):
    """MIM devices and wiring capacitors of the extracted cell."""
    title = f"* {name}, extracted by Magic"
    if not text.lstrip().startswith(title):
        raise BenchError(f"not a Magic extraction of {name} (no {title!r} line)")
    _, lines = subckt_body(text, name)
    capacitors = []
    for line in lines:
        fields = line.split()
        kind = fields[0][0].upper()
        if kind == "C":
            if len(fields) < 4:
                raise BenchError(f"unparsed capacitor: {line}")
            capacitors.append(Capacitor(fields[0], tuple(fields[1:3]), value=parse_value(fields[3])))
        elif kind == "X" and len(fields) > 3 and fields[3] == MIM:
            values = parameters(fields[4:], line)
            if "w" not in values or "l" not in values:
                raise BenchError(f"capacitor without w and l: {line}")
            capacitors.append(Capacitor(fields[0], tuple(fields[1:3]),
                                        mim=(parse_value(values["w"]), parse_value(values["l"]))))
        elif not (kind == "X" and len(fields) > 5 and MOS.match(fields[5])):
            raise BenchError(f"unexpected element in the extraction: {line}")

    # Fail on a load node that the layout does not carry
    nets = {node for capacitor in capacitors for node in capacitor.nodes}
    missing = sorted(node for node in nodes if node not in nets)
    if missing:
        raise BenchError(f"the extraction has no capacitor on {', '.join(missing)}")
    return tuple(capacitors)


def load_parts(capacitors, node):
    """MIM units and wiring capacitance on a node."""
    touching = [capacitor for capacitor in capacitors
                if node in capacitor.nodes and capacitor.nodes[0] != capacitor.nodes[1]]
    units = sum(1 for capacitor in touching if capacitor.mim)
    return units, sum(capacitor.value for capacitor in touching if not capacitor.mim)


def load_node(cell, switch):
    """The switch terminal that is internal to the cell."""
    terminals = set()
    for device in cell.switches[switch].values():
        terminals |= {device.drain, device.source}
    if len(terminals) != 2:
        raise BenchError(f"{switch} devices do not share their two terminals: {sorted(terminals)}")
    internal = [node for node in terminals if node not in cell.ports]
    if len(internal) != 1:
        raise BenchError(f"{switch} must join one port to one internal node, not {sorted(terminals)}")
    return internal[0]


def node_capacitance(cell, node, units):
    """Every capacitor on node, with MIM instances at their simulated value."""
    total = 0.0
    for capacitor in cell.capacitors:
        if node in capacitor.nodes and capacitor.nodes[0] != capacitor.nodes[1]:
            if capacitor.mim:
                if capacitor.mim not in units:
                    raise BenchError(f"no simulated value for a {capacitor.mim} MIM unit")
                total += units[capacitor.mim]
            else:
                total += capacitor.value
    if total <= 0:
        raise BenchError(f"no capacitance on {node}")
    return total


def matching_problems(cell):
    """Breaks of the sizing rules that the injection cancellation relies on."""
    problems = []
    for copy, original in COPIES.items():
        for polarity in ("n", "p"):
            mine = cell.switches[copy].get(polarity)
            theirs = cell.switches[original].get(polarity)
            if (mine and mine.size) != (theirs and theirs.size):
                problems.append(f"{copy} {polarity}fet differs from {original}")
    dummies = cell.dummies.get("D3", {})
    for polarity in ("n", "p"):
        dummy = dummies.get(polarity)
        switch = cell.switches["S3"].get(polarity)
        if switch and not dummy:
            problems.append(f"S3 {polarity}fet has no dummy")
        elif dummy and not (switch and dummy.model == switch.model and math.isclose(dummy.l, switch.l)
                            and math.isclose(2 * dummy.w, switch.w)):
            problems.append(f"D3 {polarity}fet is not half of S3")
    return problems


def ron_curve(columns, vector):
    """Terminal voltage and Ron from a swept sense current."""
    if vector not in columns:
        raise BenchError(f"missing vector {vector}")
    scale = columns[next(iter(columns))]
    curve = []
    for vterm, current in zip(scale, columns[vector]):
        if not math.isfinite(current):
            raise BenchError(f"non-finite current in {vector}")
        curve.append((vterm, SENSE / abs(current) if current else math.inf))
    if len(curve) < 2:
        raise BenchError(f"too few points in {vector}")
    return curve


def worst(records):
    """Record with the highest Ron times C."""
    if not records:
        raise BenchError("nothing measured")
    return max(records, key=lambda record: record["tau"])


def three_sigma(records):
    """Mean plus three standard deviations of the per-seed worst Ron times C."""
    per_seed = {}
    for record in records:
        if record["seed"] is not None:
            per_seed[record["seed"]] = max(per_seed.get(record["seed"], 0.0), record["tau"])
    if len(per_seed) < 3:
        raise BenchError("too few seeds for a spread")
    values = list(per_seed.values())
    return statistics.mean(values) + 3 * statistics.stdev(values)


def deck(cell, corner, seed):
    lines = [f"* switch Ron at {corner}, seed {seed or 'nominal'}", spice.header(corner, seed),
             "Vsupply vdd 0 {vdd}", "Vterm t 0 0.9"]
    bulks = {"VSS": "0", "VDD": "vdd"}
    vectors = []

    # Switches, gates on, one sense source each
    for switch in SWITCH_NAMES:
        lines.append(f"Vsense{switch} s{switch} t {SENSE:g}")
        vectors.append(f"i(Vsense{switch})")
        for polarity, device in sorted(cell.switches[switch].items()):
            if device.bulk not in bulks:
                raise BenchError(f"{device.name} bulk {device.bulk} is neither VSS nor VDD")
            gate = "vdd" if polarity == "n" else "0"
            lines.append(f"{device.name} s{switch} {gate} t {bulks[device.bulk]} {device.model} "
                         f"w={device.w:g} l={device.l:g} {device.junctions}")

    # One MIM unit of each size, read by an AC current
    units = sorted({capacitor.mim for capacitor in cell.capacitors if capacitor.mim})
    for index, (width, length) in enumerate(units):
        lines += [f"Vunit{index} u{index} 0 dc 0 ac 1", f"Xunit{index} u{index} 0 {MIM} w={width:g} l={length:g}"]
    start, stop, step = VTERM
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc Vterm {start} {stop} {step}", "wrdata ron.txt " + " ".join(vectors),
              f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}"]
    for index in range(len(units)):
        lines += [f"let unit{index}_f = abs(i(Vunit{index}))/(2*pi*{AC_FREQUENCY:g})", f"print unit{index}_f"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), units


def measure(cell, corner_name, seed, workdir):
    """Ron curves and node loads of every switch at one corner and seed."""
    text, units = deck(cell, CORNERS[corner_name], seed)
    figures, _ = spice.run(text, workdir=workdir)
    values = {}
    for index, unit in enumerate(units):
        value = figures.get(f"unit{index}_f")
        if value is None or not 10e-15 < value < 10e-12:
            raise BenchError(f"MIM unit {unit} not measured in {workdir}")
        values[unit] = value
    columns = read_columns(workdir / "ron.txt")
    records = {}
    for switch in SWITCH_NAMES:
        load = node_capacitance(cell, load_node(cell, switch), values)
        records[switch] = [{"switch": switch, "corner": corner_name, "seed": seed, "vterm": vterm,
                            "ron": ron, "load": load, "tau": ron * load}
                           for vterm, ron in ron_curve(columns, f"i(Vsense{switch})")]
    return records


def identical_curves(records, cell):
    """Pairs of equal-sized switches whose curves match exactly, which a seeded run must not give."""
    pairs = []
    for copy, original in COPIES.items():
        sizes = [{p: d.size for p, d in cell.switches[name].items()} for name in (copy, original)]
        if sizes[0] == sizes[1] and [r["ron"] for r in records[copy]] == [r["ron"] for r in records[original]]:
            pairs.append((copy, original))
    return pairs


def size_label(cell, switch, polarity):
    device = cell.switches[switch].get(polarity)
    return f"{device.w:g}/{device.l:g}" if device else "-"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", type=Path, default=CELL)
    parser.add_argument("--extracted", type=Path, default=EXTRACTED)
    parser.add_argument("--workdir", type=Path, default=OUTPUT)
    args = parser.parse_args()
    started = time.time()

    # Read the switches as drawn in the cell
    try:
        cell = read_cell(args.cell.read_text())
        nodes = {switch: load_node(cell, switch) for switch in SWITCH_NAMES}
    except (OSError, BenchError) as error:
        print(f"cannot read the switches: {error}", file=sys.stderr)
        return 2
    print(f"switches from {args.cell.name}:")
    for switch in SWITCH_NAMES:
        print(f"  {switch}: nfet {size_label(cell, switch, 'n')}, pfet {size_label(cell, switch, 'p')} um, "
              f"load node {nodes[switch]}")

    # Replace the schematic's capacitors by the extracted ones
    if not args.extracted.is_file():
        print(f"no extracted netlist at {args.extracted}; make it with: {EXTRACT_COMMAND}", file=sys.stderr)
        return 2
    try:
        cell = replace(cell, capacitors=read_extraction(args.extracted.read_text(), set(nodes.values())))
    except (OSError, BenchError) as error:
        print(f"cannot read the loads from {args.extracted}: {error}", file=sys.stderr)
        return 2
    load_nodes = sorted(set(nodes.values()))
    shown = args.extracted.relative_to(ROOT) if args.extracted.is_relative_to(ROOT) else args.extracted
    print(f"loads from the extracted layout {shown}, Ron from the schematic devices of {args.cell.name}:")
    for node in load_nodes:
        units, wiring = load_parts(cell.capacitors, node)
        print(f"  {node}: {units} MIM units at the kit's value for each corner, "
              f"plus {wiring * 1e15:.1f} fF of extracted wiring and plate capacitance")
    problems = matching_problems(cell)
    for problem in problems:
        print(f"  sizing rule broken: {problem}")

    # Sweep every corner, nominal and with mismatch
    jobs = [(corner_name, seed) for corner_name in CORNERS for seed in (None, *SEEDS)]
    print(f"{len(jobs)} runs: {', '.join(CORNERS)}, nominal and seeds {SEEDS[0]}..{SEEDS[-1]}, "
          f"terminal {VTERM[0]:g} to {VTERM[1]:g} V", flush=True)
    results = {}
    failures = 0
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = [(job, pool.submit(measure, cell, *job, args.workdir / f"{job[0]}_{job[1] or 'nominal'}"))
                   for job in jobs]
        for count, ((corner_name, seed), future) in enumerate(futures, 1):
            label = f"{corner_name} {'seed ' + str(seed) if seed else 'nominal'}"
            try:
                records = future.result()
            except (BenchError, spice.SimulationError, RuntimeError, OSError) as error:
                failures += 1
                print(f"[{count}/{len(jobs)}] {label}: FAILED: {error}", flush=True)
                continue
            if seed and identical_curves(records, cell):
                failures += 1
                print(f"[{count}/{len(jobs)}] {label}: FAILED: equal-sized switches gave identical Ron, "
                      "so no mismatch was drawn", flush=True)
                continue
            results[(corner_name, seed)] = records
            slowest = worst([worst(curve) for curve in records.values()])
            print(f"[{count}/{len(jobs)}] {label}: slowest {slowest['switch']} "
                  f"{slowest['tau'] * 1e9:.2f} ns at {slowest['vterm']:.3f} V", flush=True)
    if failures:
        print(f"{failures} of {len(jobs)} runs could not be measured", file=sys.stderr)
        return 2

    # Report the worst point of each switch
    print(f"\nworst Ron*C over {VTERM[0]:g} to {VTERM[1]:g} V, every corner and seed, budget {BUDGET * 1e9:g} ns "
          "(3 sigma: mean plus three deviations of the seeds at the worst corner)")
    print(f"Ron from the schematic devices of {args.cell.name}, C from the extracted layout {shown}")
    print(f"{'switch':6}  {'nfet W/L':9}  {'pfet W/L':9}  {'nominal ns':>10}  {'C fF':>6}  {'worst V':>7}  "
          f"{'Ron kohm':>8}  {'Ron*C ns':>8}  {'corner':13}  {'seed':>4}  {'3 sigma ns':>10}  result")
    missed = []
    figures = []
    for switch in SWITCH_NAMES:
        nominal = worst([record for (corner_name, seed), records in results.items() if seed is None
                         for record in records[switch]])
        point = worst([record for records in results.values() for record in records[switch]])
        spread = three_sigma([record for (corner_name, seed), records in results.items()
                              if corner_name == point["corner"] for record in records[switch]])
        verdict = "met" if point["tau"] <= BUDGET else "MISSED"
        if point["tau"] > BUDGET:
            missed.append(switch)
        print(f"{switch:6}  {size_label(cell, switch, 'n'):9}  {size_label(cell, switch, 'p'):9}  "
              f"{nominal['tau'] * 1e9:10.2f}  {point['load'] * 1e15:6.1f}  {point['vterm']:7.3f}  "
              f"{point['ron'] / 1e3:8.2f}  {point['tau'] * 1e9:8.2f}  {point['corner']:13}  "
              f"{point['seed'] or '-':>4}  {spread * 1e9:10.2f}  {verdict}")
        figures.append(f"{switch.lower()}_ron_c_ns = {point['tau'] * 1e9:.4g}")

    # Report the load of each node at every corner
    print("\nnode loads from the extracted layout, nominal runs, fF "
          "(MIM units at the kit's value for the corner, wiring as extracted and not scaled with the corner)")
    print(f"{'node':6}  {'MIM units':>9}  {'wiring':>7}  " + "  ".join(f"{name:>13}" for name in CORNERS))
    for node in load_nodes:
        switch = next(name for name in SWITCH_NAMES if nodes[name] == node)
        units, wiring = load_parts(cell.capacitors, node)
        loads = [results[(corner_name, None)][switch][0]["load"] for corner_name in CORNERS]
        print(f"{node:6}  {units:9}  {wiring * 1e15:7.1f}  " + "  ".join(f"{load * 1e15:13.1f}" for load in loads))
    print("\n".join(figures))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU {usage.ru_utime + usage.ru_stime:.1f} s, wall {time.time() - started:.1f} s")
    if problems:
        print(f"{len(problems)} sizing rules broken", file=sys.stderr)
    if missed:
        print(f"{', '.join(missed)} over the {BUDGET * 1e9:g} ns budget", file=sys.stderr)
    return 1 if problems or missed else 0


if __name__ == "__main__":
    sys.exit(main())
