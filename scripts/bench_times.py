#!/usr/bin/env python3
# Wall time of each bench run in a signoff run folder
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


# signoff writes these when it queues a run, which may be long before the run starts
QUEUED_FILES = ("cells.spice", "header.spice")


def run_seconds(folder):
    """Seconds from the run's start to the last file that it wrote.

    A deck run starts at its first command file. A command bench's samples are all
    prepared when the first of them starts, so a waiting sample would count its wait;
    its start is taken from the first file that the command itself wrote, in the run
    folder or below it.
    """
    commands = list(folder.glob("*.log.cmd"))
    if not commands:
        raise ValueError(f"{folder}: no *.log.cmd, so the run's start is unknown")
    files = [path for path in folder.rglob("*") if path.is_file()]
    start = min(path.stat().st_mtime for path in commands)
    if (folder / "command.log.cmd").is_file():
        own = [path.stat().st_mtime for path in files if path.parent != folder or
               (path.name not in QUEUED_FILES and path.name != "command.log" and not path.name.endswith(".log.cmd"))]
        if own:
            start = max(start, min(own))
    return max(path.stat().st_mtime for path in files) - start


def corner_of(name, corners):
    """The corner that a run folder's name begins with (samples and parameters follow it)."""
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner or name.startswith(corner + "_"):
            return corner
    return "other"


def table(spec_folder, corners):
    times = defaultdict(lambda: [0.0, 0])
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            key = (bench.name, corner_of(run.name, corners))
            times[key][0] += run_seconds(run)
            times[key][1] += 1
    return times


def span_seconds(folder):
    """Seconds from the first to the last file written anywhere below a folder."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if not times:
        raise ValueError(f"{folder}: no files, so its span is unknown")
    return max(times) - min(times)


def fault_runs(faults, corners):
    """Run seconds of every fault rerun below a faults folder, by fault, bench and corner.

    A rerun is any folder that holds a command file, and its bench is the folder above it,
    wherever signoff puts the fault's copy of the project.
    """
    times = defaultdict(lambda: [0.0, 0])
    for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
        # skip the fault's own patch, build and run logs, whose span holds every rerun
        commands = sorted(command for command in fault.rglob("*.log.cmd") if command.parent != fault)
        if not commands:
            raise ValueError(f"{fault}: no *.log.cmd below it, so the fault's reruns are unknown")
        for command in commands:
            run = command.parent
            if command != min(run.glob("*.log.cmd")):
                continue
            key = (fault.name, run.parent.name, corner_of(run.name, corners))
            times[key][0] += run_seconds(run)
            times[key][1] += 1
    return times


if __name__ == "__main__":
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "impscf" / "spec"
    corners = ("tt_27C_1v80", "ss_m40C_1v62", "ff_85C_1v98", "other")
    if not folder.is_dir():
        raise SystemExit(f"error: no run folder {folder}")
    times = table(folder, corners)
    if not times:
        raise SystemExit(f"error: no bench runs under {folder}")
    print(f"seconds of each single-threaded bench run under {folder}, close to its CPU time when no more runs "
          "than cores share the machine")
    print(f"{'bench':12s}" + "".join(f"{corner:>18s}" for corner in corners) + f"{'runs':>6s}")
    for bench in sorted({bench for bench, _ in times}):
        cells = [times.get((bench, corner)) for corner in corners]
        row = "".join(f"{cell[0]:18.0f}" if cell else f"{'-':>18s}" for cell in cells)
        print(f"{bench:12s}{row}{sum(cell[1] for cell in cells if cell):6d}")
    total = sum(value[0] for value in times.values())
    print(f"total {total:.0f} s in {sum(value[1] for value in times.values())} runs")

    # sum the fault reruns of every configuration, which run after its benches
    for faults in sorted(folder.parent.parent.glob("*/faults")):
        try:
            reruns = fault_runs(faults, corners)
        except ValueError as error:
            raise SystemExit(f"error: {error}")
        if not reruns:
            raise SystemExit(f"error: no fault reruns under {faults}")
        print(f"fault reruns of {faults.parent.name}:")
        for (fault, bench, corner), (seconds, count) in sorted(reruns.items()):
            print(f"  {fault} {bench} {corner}: {seconds:.0f} s in {count} runs")
        rerun_total = sum(value[0] for value in reruns.values())
        print(f"fault reruns of {faults.parent.name}: {rerun_total:.0f} s summed over "
              f"{sum(value[1] for value in reruns.values())} runs, {span_seconds(faults):.0f} s of wall time")
        if faults.parent == folder.parent:
            total += rerun_total
    print(f"bench runs and fault reruns: {total:.0f} s")
