#!/usr/bin/env python3
# Trim window over mismatch
import argparse
import hashlib
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from impscf import dacscale, spice

CONFIG = "crossings/impscf_trimwindow.toml"
OUT = ROOT / "build" / "trimwindow"
CORNERS = {"tt_27C_1v80": spice.Corner("tt", 1.8, 27.0), "ss_m40C_1v62": spice.Corner("ss", 1.62, -40.0),
           "ff_85C_1v98": spice.Corner("ff", 1.98, 85.0)}
DRAWS = 100
PICKS = 8
JOBS = 3
RANGE_MARGIN_MV = 12.5
STEP_MARGIN_MV = 0.48
RANGE_AGREEMENT = 0.02
STEP_AGREEMENT_MV = 0.010
SAME_DRAW_V = 1e-9

# Sample k of `signoff sim` without --seed carries `.option seed=k` in its header, so the
# draws here are signoff's samples 1 to DRAWS and the rows' six samples are the first six.
FIGURE = re.compile(r"^([A-Za-z_]\w*) = ([-+0-9.eE]+|nan|inf)\s*$")


class WindowError(RuntimeError):
    pass


def say(text):
    print(text, flush=True)


def signoff_header(corner_name, sample):
    """The header that signoff hands sample k of a corner, as its runs show it."""
    lines = spice.header(CORNERS[corner_name], sample).splitlines()
    text = []
    for line in lines:
        if line.startswith(".option seed="):
            line = f".option seed={sample} "
        elif line.startswith(".temp "):
            line = f".temp {CORNERS[corner_name].temp:g}"
        text.append(line)
    return f"* {corner_name} sample {sample}\n" + "\n".join(text) + "\n"


def read_log(text):
    """Figures, header digest and follower offsets that benches/dacscale.py or trimrange.py printed."""
    figures, digest, follower = {}, None, {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match[1]] = float(match[2])
        found = re.match(r"^header sha256 ([0-9a-f]{64})$", line.strip())
        if found:
            digest = found[1]
        code = re.match(r"^follower code (\d+): ([-+0-9.eE]+) mV$", line.strip())
        if code:
            follower[int(code[1])] = float(code[2]) * 1e-3
    return figures, digest, follower


# short bench through signoff


def run_dacscale(corner, draws, jobs):
    folder = OUT / f"dacscale_{corner}"
    command = ["signoff", "sim", CONFIG, "dacscale", "--corner", corner, "--samples", str(draws), "-j", str(jobs),
               "--out", str(folder.relative_to(ROOT))]
    say(f"{corner}: {' '.join(command)}")
    before = os.times()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    after = os.times()
    (OUT / f"dacscale_{corner}.log").write_text(result.stdout + result.stderr)

    # name the commit beside the draws for the model's trim population
    described = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if described.returncode == 0:
        (folder / "commit.txt").write_text(described.stdout)
    cpu = after.children_user + after.children_system - before.children_user - before.children_system
    say(f"{corner}: signoff exit {result.returncode}, {cpu:.0f} s CPU for {draws} draws")
    return cpu


def collect_dacscale(corner, draws):
    """Each sample's figures from its command log; a missing or unread sample fails."""
    rows = {}
    for sample in range(1, draws + 1):
        path = OUT / f"dacscale_{corner}" / "spec" / "dacscale" / f"{corner}_sample_{sample}" / "command.log"
        if not path.is_file():
            raise WindowError(f"{corner} sample {sample}: {path} is missing")
        figures, digest, follower = read_log(path.read_text(errors="replace"))
        missing = [name for name in ("range_down_mv", "range_up_mv", "step_max_mv", "span_mv", "offset_gain",
                                     "ngspice_cpu_s") if name not in figures]
        if missing or digest is None or len(follower) != len(dacscale.CODES):
            raise WindowError(f"{corner} sample {sample}: {path} lacks {', '.join(missing) or 'the header digest'}"
                              f" or gives {len(follower)} follower codes")
        rows[sample] = {"figures": figures, "digest": digest, "follower": follower, "folder": str(path.parent)}
    return rows


def least_range(figures):
    return min(figures["range_down_mv"], figures["range_up_mv"])


def pick(rows, count):
    """The draws of least range, largest step, least and largest span, smallest step, and the rest spread by span."""
    order = sorted(rows, key=lambda sample: rows[sample]["figures"]["span_mv"])
    chosen = [min(rows, key=lambda sample: least_range(rows[sample]["figures"])),
              max(rows, key=lambda sample: rows[sample]["figures"]["step_max_mv"]),
              order[0], order[-1], min(rows, key=lambda sample: rows[sample]["figures"]["step_max_mv"])]
    picked = list(dict.fromkeys(chosen))
    for fraction in (0.5, 0.25, 0.75, 0.125, 0.875, 0.375, 0.625):
        if len(picked) >= count:
            break
        sample = order[round(fraction * (len(order) - 1))]
        if sample not in picked:
            picked.append(sample)
    return picked[:count]


# trim-range bench and the same draw outside signoff


def run_script(script, corner, sample, folder_name, rows, keep=False):
    """A command bench run here with signoff's header for the sample; returns its figures and follower offsets.

    With keep, a finished run of the same header and cells in the folder is read instead of run again.
    """
    header = signoff_header(corner, sample)
    digest = hashlib.sha256(header.encode()).hexdigest()
    if digest != rows[sample]["digest"]:
        raise WindowError(f"{corner} sample {sample}: the header built here is not the one that signoff gave")
    folder = OUT / folder_name / f"{corner}_sample_{sample}"
    netlist = Path(rows[sample]["folder"]) / "cells.spice"
    if keep and all((folder / name).is_file() for name in ("header.spice", "cells.spice", "command.log")) \
            and (folder / "header.spice").read_text() == header \
            and (folder / "cells.spice").read_text() == netlist.read_text():
        figures, _, follower = read_log((folder / "command.log").read_text(errors="replace"))
        say(f"{corner} sample {sample}: {script} read from its last run in {folder}")
        return figures, follower, 0.0
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(netlist.read_text())
    (folder / "command.log").unlink(missing_ok=True)
    environment = {**os.environ, "SIGNOFF_HEADER": str(folder / "header.spice"),
                   "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                   "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner, "SIGNOFF_SEED": str(sample)}
    started = time.monotonic()
    result = subprocess.run(["python3", script], cwd=ROOT, env=environment, capture_output=True, text=True)
    (folder / "command.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise WindowError(f"{corner} sample {sample}: {script} exit {result.returncode}, see {folder / 'command.log'}")
    figures, _, follower = read_log(result.stdout)
    return figures, follower, time.monotonic() - started


def rerun(corner, sample, rows, keep=False):
    """trimrange on the draw, and the short bench again outside signoff to show that the draw is the same."""
    _, follower, _ = run_script("benches/dacscale.py", corner, sample, "dacscale_again", rows)
    difference = abs(follower[32] - rows[sample]["follower"][32])
    if difference > SAME_DRAW_V:
        raise WindowError(f"{corner} sample {sample}: code 32 reads {1e6 * difference:.3f} uV off signoff's run")
    say(f"{corner} sample {sample}: same draw outside signoff, code 32 within {1e9 * difference:.2f} nV")
    figures, _, seconds = run_script("benches/trimrange.py", corner, sample, "trimrange", rows, keep)
    missing = [name for name in ("range_down_mv", "range_up_mv", "step_max_mv") if name not in figures]
    if missing:
        raise WindowError(f"{corner} sample {sample}: trimrange printed no {', '.join(missing)}")
    say(f"{corner} sample {sample}: trimrange {figures['range_down_mv']:.4f} / {figures['range_up_mv']:.4f} mV, "
        f"step {figures['step_max_mv']:.4f} mV ({seconds:.0f} s)")
    return figures


# report


def agreement(short, long):
    down = abs(short["range_down_mv"] - long["range_down_mv"]) / long["range_down_mv"]
    up = abs(short["range_up_mv"] - long["range_up_mv"]) / long["range_up_mv"]
    step = abs(short["step_max_mv"] - long["step_max_mv"])
    return {"range_down": down, "range_up": up, "step_mv": step,
            "agrees": down <= RANGE_AGREEMENT and up <= RANGE_AGREEMENT and step <= STEP_AGREEMENT_MV}


def margins(figures):
    return {"range_mv": least_range(figures) - RANGE_MARGIN_MV, "step_mv": STEP_MARGIN_MV - figures["step_max_mv"]}


def corner_lines(corner, rows, long, cpu):
    lines = [f"## {corner}", ""]
    figures = {sample: row["figures"] for sample, row in rows.items()}
    spread = dacscale.scale_spread([figures[sample]["span_mv"] for sample in sorted(figures)])
    per_draw = sum(figure["ngspice_cpu_s"] for figure in figures.values()) / len(figures)
    run_cpu = f"{cpu:.0f} s CPU for the signoff run" if cpu is not None else "the signoff run read again"
    lines.append(f"Short bench over {len(rows)} draws (signoff samples 1 to {len(rows)}): scale sigma "
                 f"{100 * spread['sigma']:.2f} %, 1st to 99th percentile {100 * (spread['p01'] - 1):+.2f} % to "
                 f"{100 * (spread['p99'] - 1):+.2f} %, ngspice {per_draw:.1f} s CPU a draw, {run_cpu}.")
    lines += ["", "| Bench | Draws | Least range down | Least range up | Largest step | Least margin |",
              "|---|---|---|---|---|---|"]
    failing = []
    for name, table in (("dacscale", figures), ("trimrange", long)):
        if not table:
            continue
        worst = {key: min(margins(value)[key] for value in table.values()) for key in ("range_mv", "step_mv")}
        lines.append(f"| {name} | {len(table)} | {min(v['range_down_mv'] for v in table.values()):.3f} mV | "
                     f"{min(v['range_up_mv'] for v in table.values()):.3f} mV | "
                     f"{max(v['step_max_mv'] for v in table.values()):.4f} mV | "
                     f"range {worst['range_mv']:+.3f} mV, step {1e3 * worst['step_mv']:+.1f} uV |")
        for sample, value in sorted(table.items()):
            margin = margins(value)
            if margin["range_mv"] < 0 or margin["step_mv"] < 0:
                failing.append(f"{name} sample {sample}: range {value['range_down_mv']:.3f} / "
                               f"{value['range_up_mv']:.3f} mV, step {value['step_max_mv']:.4f} mV")
    lines += ["", f"Draws outside the margins (range >= {RANGE_MARGIN_MV} mV, step <= {STEP_MARGIN_MV} mV): "
              f"{len(failing)}", ""] + [f"- {line}" for line in failing]
    disagree = []
    if long:
        lines += ["", "| Sample | dacscale down / up / step | trimrange down / up / step | Range difference | "
                  "Step difference |", "|---|---|---|---|---|"]
        for sample, value in sorted(long.items()):
            short = figures[sample]
            match = agreement(short, value)
            if not match["agrees"]:
                disagree.append(sample)
            lines.append(f"| {sample} | {short['range_down_mv']:.3f} / {short['range_up_mv']:.3f} / "
                         f"{short['step_max_mv']:.4f} | {value['range_down_mv']:.3f} / {value['range_up_mv']:.3f} / "
                         f"{value['step_max_mv']:.4f} | {100 * max(match['range_down'], match['range_up']):.2f} % | "
                         f"{1e3 * match['step_mv']:.1f} uV |")
        lines += ["", f"Shared draws outside {100 * RANGE_AGREEMENT:g} % of the range or "
                  f"{1e3 * STEP_AGREEMENT_MV:g} uV of the step: {', '.join(map(str, disagree)) or 'none'}"]
    return lines + [""], failing, disagree, spread


def main():
    parser = argparse.ArgumentParser(description="Trim window over mismatch: the short bench and trimrange.")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--draws", default=str(DRAWS))
    parser.add_argument("--picks", default=str(PICKS))
    parser.add_argument("--jobs", default=str(JOBS))
    parser.add_argument("--reuse", action="store_true", help="read the short bench's last runs instead of rerunning")
    parser.add_argument("--keep", action="store_true",
                        help="read trimrange runs of the same header and cells instead of running them again")
    arguments = parser.parse_args()
    corners = arguments.corners.split(",")
    unknown = [corner for corner in corners if corner not in CORNERS]
    try:
        draws, picks, jobs = (int(arguments.draws), int(arguments.picks), int(arguments.jobs))
    except ValueError:
        print("error: --draws, --picks and --jobs must be whole numbers", file=sys.stderr)
        return 2
    if unknown or draws < picks or picks < 1 or not 1 <= jobs <= (os.cpu_count() or 1):
        print(f"error: corners from {', '.join(CORNERS)}, picks 1 to draws, 1 to {os.cpu_count()} jobs", file=sys.stderr)
        return 2
    OUT.mkdir(parents=True, exist_ok=True)
    report = ["# impscf trim window over mismatch", "",
              f"Every cell from its extraction (impscf_bias with its core fingers merged), `signoff sim {CONFIG} "
              f"dacscale` and benches/trimrange.py on the same draws. Margins: least range {RANGE_MARGIN_MV} mV, "
              f"largest step {STEP_MARGIN_MV} mV on every draw.", ""]
    record = {}
    problems = []
    try:
        for corner in corners:
            # short bench over every draw
            cpu = None if arguments.reuse else run_dacscale(corner, draws, jobs)
            rows = collect_dacscale(corner, draws)
            chosen = pick(rows, picks)
            say(f"{corner}: trimrange on samples {', '.join(map(str, chosen))}")

            # trimrange on the chosen draws
            with ThreadPoolExecutor(max_workers=jobs) as pool:
                results = dict(zip(chosen, pool.map(lambda sample: rerun(corner, sample, rows, arguments.keep), chosen)))
            lines, failing, disagree, spread = corner_lines(corner, rows, results, cpu)
            say("\n".join(lines))
            (OUT / f"results_{corner}.md").write_text("\n".join(report[:4] + lines) + "\n")
            report += lines
            problems += [f"{corner}: {line}" for line in failing]
            problems += [f"{corner} sample {sample}: benches disagree" for sample in disagree]
            record[corner] = {"chosen": chosen, "spread": spread, "trimrange": results,
                              "dacscale": {sample: row["figures"] for sample, row in rows.items()}}
    except WindowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    (OUT / "results.md").write_text("\n".join(report) + "\n")
    (OUT / "results.json").write_text(json.dumps(record, indent=1) + "\n")
    say(f"results in {OUT / 'results.md'}; {len(problems)} failing draws or disagreements")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
