#!/usr/bin/env python3
# Crossings of the supply and temperature ranges
import csv
import hashlib
import json
import os
import re
import resource
import signal
import statistics
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from impscf import decks  # noqa: E402
CONFIG = "crossings/impscf_crossings.toml"
OUT = ROOT / "build" / "crossings"
SLOTS = max(1, min(int(os.environ.get("CROSSINGS_SLOTS", "2")), os.cpu_count() or 1))

CROSSINGS = [
    "ss_85C_1v62", "ff_m40C_1v98", "ff_85C_1v62", "sf_m40C_1v62", "sf_85C_1v98",
    "fs_m40C_1v62", "fs_85C_1v98", "ss_lowrc_m40C_1v62", "ff_highrc_85C_1v98",
]
HOT_CORNERS = ["ff_85C_1v98", "ss_85C_1v62"]
SLOW_RAMPS_US = [10000, 3000, 1000]
QUICK_BENCHES = ["loop1", "loop2", "refloop", "startup"]


@dataclass
class Job:
    bench: str
    corner: str
    options: list = field(default_factory=list)
    cores: int = 1
    label: str = ""
    expected: int = 1
    returncode: int | None = None
    stopped: bool = False
    seconds: float = 0.0
    started: float = 0.0
    process: subprocess.Popen | None = None

    @property
    def name(self):
        return f"{self.bench}_{self.corner}{self.label}"

    @property
    def folder(self):
        return OUT / self.name

    def command(self):
        return ["signoff", "sim", CONFIG, self.bench, "--corner", self.corner,
                "--out", str(self.folder.relative_to(ROOT)), "-j", str(self.cores), *self.options]


def plan():
    """Jobs in the order they start; the long single runs go first to keep both slots busy."""
    jobs = [Job("startup_slow", corner, ["--at", f"ramp_us={ramp}"], label=f"_ramp{ramp}us")
            for ramp in SLOW_RAMPS_US for corner in HOT_CORNERS]
    jobs += [Job(bench, corner, expected=2 if bench == "startup" else 1)
             for corner in CROSSINGS for bench in QUICK_BENCHES]
    jobs += [Job("brownout", corner) for corner in HOT_CORNERS]
    jobs += [Job("step", corner, ["--samples", "0"], expected=2) for corner in CROSSINGS]
    jobs += [Job("trimrange", "ss_m40C_1v62", cores=2, label="_mismatch", expected=18)]
    jobs += [Job("step", "tt_27C_1v80", cores=2, label="_mismatch", expected=22)]
    return jobs


# limits of the configuration's rows
def load_rows():
    with open(ROOT / CONFIG, "rb") as handle:
        return {row["name"]: row for row in tomllib.load(handle)["spec"]}


def netlist_source():
    """Which cells the configuration simulates from their extraction and which from the schematic."""
    with open(ROOT / CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    cells = config["library"]["cells"]
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    unknown = [name for name in drawn if name not in cells]
    if unknown:
        raise SystemExit(f"error: {CONFIG} gives a layout to cells it does not list: {', '.join(unknown)}")
    undrawn = [name for name in cells if name not in drawn]
    parts = []
    if drawn:
        parts.append(f"the extracted layout of {', '.join(drawn)}")
    if undrawn:
        parts.append(f"the schematic of {', '.join(undrawn)}")
    return " and ".join(parts)


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f">= {row['min']:g}"
    return f"<= {row['max']:g}"


def meets(row, value):
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


def margin(row, value):
    return min(value - row.get("min", -float("inf")), row.get("max", float("inf")) - value)


# start and collect runs
def start(job):
    job.folder.parent.mkdir(parents=True, exist_ok=True)
    log = open(OUT / f"{job.name}.log", "w")
    job.started = time.monotonic()
    job.process = subprocess.Popen(job.command(), cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                   start_new_session=True)
    log.close()


def run_all(jobs):
    waiting = list(jobs)
    running = {}
    done = 0
    while waiting or running:
        while waiting and sum(j.cores for j in running.values()) + waiting[0].cores <= SLOTS:
            job = waiting.pop(0)
            start(job)
            running[job.process.pid] = job
            print(f"[{now()}] start {job.name}: {' '.join(job.command())}", flush=True)
        pid, status = os.wait()
        job = running.pop(pid, None)
        if job is None:
            continue
        job.returncode = os.waitstatus_to_exitcode(status)
        job.seconds = time.monotonic() - job.started
        job.process.returncode = job.returncode
        done += 1
        summary = "; ".join(line for line in log_lines(job) if line.startswith("row "))
        print(f"[{now()}] {done}/{len(jobs)} {job.name} exit {job.returncode} after {job.seconds:.0f} s: {summary}",
              flush=True)


def now():
    return datetime.now(timezone.utc).strftime("%H:%M:%S")


def log_lines(job):
    path = OUT / f"{job.name}.log"
    return path.read_text(errors="replace").splitlines() if path.exists() else []


# read the figures that signoff left
def figures(job):
    path = job.folder / "spec" / "values.csv"
    if not path.exists():
        return []
    with open(path, newline="") as handle:
        return [entry for entry in csv.DictReader(handle) if entry.get("value") not in (None, "")]


def failure_reason(job):
    lines = log_lines(job)
    reasons = [line for line in lines if re.search(r"no value|not measured|error|had not finished", line, re.I)]
    if reasons:
        return reasons[0][:200]
    if job.returncode not in (0, None):
        return f"signoff exited with {job.returncode}"
    return "no figure was printed"


def table_lines(jobs, rows):
    lines = ["| Bench | Corner | Figure | Value | Limit | Status | Netlist |", "|---|---|---|---|---|---|---|"]
    samples = {}
    failures = []
    for job in jobs:
        found = figures(job)
        for entry in found:
            row = rows[entry["row"]]
            where = entry["where"].split()
            corner, condition = where[0], " ".join(where[1:])
            figure = row["figure"].split(".", 1)[1] + (f" ({condition})" if condition else "")
            value = float(entry["value"])
            status = "met" if meets(row, value) else "missed"
            lines.append(f"| {job.bench} | {corner} | {figure} | {value:.6g} {entry['unit']} | {limit_text(row)} | "
                         f"{status} | {entry['netlist']} |")
            if row.get("samples"):
                samples.setdefault(entry["row"], []).append(value)
            if status == "missed":
                failures.append(f"{job.name}: {figure} = {value:.6g} {entry['unit']} misses {limit_text(row)}")
        if job.returncode is None:
            state = "stopped before the end" if job.stopped else "not run"
            lines.append(f"| {job.bench} | {job.corner} | {len(found)} of {job.expected} figures | | | {state} | |")
            failures.append(f"{job.name}: {state}")
        elif len(found) < job.expected or job.returncode != 0:
            reason = failure_reason(job)
            lines.append(f"| {job.bench} | {job.corner} | {len(found)} of {job.expected} figures | | | "
                         f"failed: {reason.replace('|', '/')} | |")
            failures.append(f"{job.name}: {reason}")
    return lines, samples, failures


def spread_lines(samples, rows):
    lines = []
    for name, values in samples.items():
        row = rows[name]
        if len(values) < 2:
            continue
        worst = min(values, key=lambda value: margin(row, value))
        lines.append(f"| {name} | {len(values)} | {statistics.mean(values):.6g} | {statistics.stdev(values):.4g} | "
                     f"{worst:.6g} | {limit_text(row)} |")
    if not lines:
        return []
    return ["| Row | Samples | Mean | Sigma | Worst | Limit |", "|---|---|---|---|---|---|"] + lines


def clock_of(stamp):
    return datetime.fromtimestamp(stamp, timezone.utc).strftime("%H:%M:%S")


def run_lines(jobs):
    """When each job ran, and which cells its netlist took from their extraction."""
    lines = ["| Run | Started | Finished | Exit | Netlist |", "|---|---|---|---|---|"]
    for job in jobs:
        files = [path for path in (job.folder / "spec").rglob("*") if path.is_file()] if job.folder.exists() else []
        if not files:
            lines.append(f"| {job.name} | | | not run | |")
            continue
        stamps = [path.stat().st_mtime for path in files]
        states = set()
        for netlist in (job.folder / "spec").rglob("cells.spice"):
            try:
                states.add(decks.netlist_source(netlist.read_text(errors="replace")))
            except ValueError as error:
                states.add(f"unreadable: {error}")
        state = "; ".join(sorted(states)) or "not included"
        exit_text = "stopped" if job.stopped else str(job.returncode)
        lines.append(f"| {job.name} | {clock_of(min(stamps))} | {clock_of(max(stamps))} | {exit_text} | {state} |")
    return lines


def cell_digests():
    return {path.name: hashlib.sha256(path.read_bytes()).hexdigest()[:12]
            for path in sorted((ROOT / "cells").glob("*.spice"))}


def write_report(jobs, rows, started_at, cells_before, cells_after, wall, cpu):
    (OUT / "record.json").write_text(json.dumps({
        "started_at": started_at, "cells": cells_before, "cells_end": cells_after, "wall_s": wall, "cpu_s": cpu,
        "exits": {job.name: job.returncode for job in jobs}, "stopped": [job.name for job in jobs if job.stopped]}))
    lines, samples, failures = table_lines(jobs, rows)
    changed = [name for name in cells_before if cells_after.get(name) != cells_before[name]]
    text = ["# impscf crossings", "",
            f"Every figure is from {netlist_source()} (cells/*.spice and build/extracted as they stood when each "
            f"run started), simulated by `signoff sim {CONFIG}` one bench and one corner a run. The Runs table "
            f"gives the time of each run. The run started at "
            f"{started_at} UTC and took {wall / 60:.1f} min of wall time and {cpu / 60:.1f} min of CPU time.", ""]
    if changed:
        text += [f"Note that these cell files changed while the run went on, so some runs saw the old and some the "
                 f"new netlist: {', '.join(changed)}.", ""]
    text += ["## Results", ""] + lines + [""]
    spread = spread_lines(samples, rows)
    if spread:
        text += ["## Mismatch spread", ""] + spread + [""]
    text += ["## Misses and failures", ""]
    text += [f"- {line}" for line in failures] or ["None."]
    text += ["", "## Runs", ""] + run_lines(jobs)
    text += ["", "## Cell netlists", "", "| Cell | SHA-256 at start | SHA-256 at end |", "|---|---|---|"]
    text += [f"| {name} | {digest} | {cells_after.get(name, 'gone')} |" for name, digest in cells_before.items()]
    report = "\n".join(text) + "\n"
    (OUT / "results.md").write_text(report)
    return report, failures


def tabulate_again(jobs, rows):
    """Rebuild the table from the folders and the record of the last run."""
    record = json.loads((OUT / "record.json").read_text())
    for job in jobs:
        job.returncode = record["exits"].get(job.name)
        job.stopped = job.name in record["stopped"]
    report, failures = write_report(jobs, rows, record["started_at"], record["cells"], record["cells_end"],
                                    record["wall_s"], record["cpu_s"])
    print(report, flush=True)
    return 1 if failures else 0


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    rows = load_rows()
    jobs = plan()
    if sys.argv[1:] == ["--table"]:
        return tabulate_again(jobs, rows)
    if sys.argv[1:]:
        print("usage: crossings.py [--table]", file=sys.stderr)
        return 2
    started_at = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M")
    cells_before = cell_digests()
    print(f"{len(jobs)} signoff runs of {CONFIG}, {SLOTS} at once, on {netlist_source()}", flush=True)

    # run every job, then tabulate even after an interrupt
    signal.signal(signal.SIGTERM, signal.default_int_handler)
    began = time.monotonic()
    try:
        run_all(jobs)
    except KeyboardInterrupt:
        print("interrupted; the table lists what finished", flush=True)
        for job in jobs:
            if job.process and job.returncode is None:
                os.killpg(job.process.pid, signal.SIGTERM)
                job.process.wait()
                job.stopped = True
    wall = time.monotonic() - began
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    report, failures = write_report(jobs, rows, started_at, cells_before, cell_digests(), wall,
                                    usage.ru_utime + usage.ru_stime)
    print(report, flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
