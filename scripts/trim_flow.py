#!/usr/bin/env python3
# trim_ctrl through the OpenROAD flow on sky130hd, then routed timing per corner
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow" / "trim_ctrl"
DESIGN = "trim_ctrl"
PLATFORM = "sky130hd"
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
CHECK_KINDS = ("setup", "hold", "recovery", "removal")


class FlowError(RuntimeError):
    pass


def route_violations(route_log, drc_report):
    """The detailed router's last violation count, which its DRC report must agree with."""
    counts = re.findall(r"Number of violations = (\d+)", route_log)
    if not counts:
        raise FlowError("the route log gives no violation count")
    final = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_report, flags=re.MULTILINE))
    if listed != final:
        raise FlowError(f"the route log ends at {final} violations but the DRC report lists {listed}")
    return final


def corner_slacks(text, corner):
    """Setup, hold, recovery and removal slack in ns that final_timing.tcl printed for one corner."""
    slacks = {}
    for kind in CHECK_KINDS:
        values = re.findall(rf"^corner {corner} {kind}_slack (\S+)$", text, flags=re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"{corner}: expected one {kind} slack, found {len(values)}")
        try:
            value = float(values[0])
        except ValueError:
            raise FlowError(f"{corner}: {kind} slack '{values[0]}' is not a number")
        # an unconstrained design reports an infinite slack
        if abs(value) > 1e6:
            raise FlowError(f"{corner}: {kind} slack {value} means no path was timed")
        slacks[kind] = value
    return slacks


def worst_slack(slacks, kind):
    """The least slack of one kind over the corners."""
    return min(corner[kind] for corner in slacks.values())


def run(command, folder, log_name, env):
    print("$ " + " ".join(str(part) for part in command), flush=True)
    with open(folder / log_name, "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = (folder / log_name).read_text().splitlines()[-30:]
        print("\n".join(tail))
        raise FlowError(f"{Path(command[0]).name} exited with {result.returncode}, see {folder / log_name}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=None,
                        help="run folder (default: $SIGNOFF_DIR, else build/logic/flow)")
    args = parser.parse_args()

    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "flow")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise SystemExit(f"error: {name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    lib_dir = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"

    # Clear the last run's stages, because make would otherwise keep its results.
    for name in FLOW_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)

    env = dict(os.environ, TMPDIR="/tmp", WORK_HOME=str(folder))
    started = time.monotonic()
    try:
        print("running the OpenROAD flow", flush=True)
        run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
             f"WORK_HOME={folder}"], folder, "flow.log", env)
        flow_seconds = time.monotonic() - started
        print(f"flow finished in {flow_seconds:.0f} s", flush=True)

        results = folder / "results" / PLATFORM / DESIGN / "base"
        reports = folder / "reports" / PLATFORM / DESIGN / "base"
        logs = folder / "logs" / PLATFORM / DESIGN / "base"
        for path in (results / "6_final.odb", results / "6_final.spef",
                     reports / "5_route_drc.rpt", logs / "5_2_route.log"):
            if not path.is_file():
                raise FlowError(f"the flow left no {path}")
        violations = route_violations((logs / "5_2_route.log").read_text(),
                                      (reports / "5_route_drc.rpt").read_text())

        # time the routed block with one corner loaded at a time
        slacks = {}
        for corner, liberty in LIBERTY.items():
            timing_env = dict(env, TIMING_CORNER=corner, TIMING_LIBERTY=str(lib_dir / liberty),
                              TIMING_ODB=str(results / "6_final.odb"),
                              TIMING_SDC=str(FLOW_DIR / "constraint.sdc"),
                              TIMING_SPEF=str(results / "6_final.spef"))
            log_name = f"timing_{corner}.log"
            run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1",
                 str(FLOW_DIR / "final_timing.tcl")], folder, log_name, timing_env)
            slacks[corner] = corner_slacks((folder / log_name).read_text(), corner)
            print(f"{corner} corner ({liberty}): "
                  + ", ".join(f"{kind} slack {slacks[corner][kind]:.3f} ns" for kind in CHECK_KINDS),
                  flush=True)
    except (FlowError, OSError) as error:
        raise SystemExit(f"error: {error}")

    print(f"route_violations = {violations}")
    for kind in CHECK_KINDS:
        print(f"{kind}_slack_ns = {worst_slack(slacks, kind):.3f}")
    print(f"wall time {time.monotonic() - started:.0f} s, flow alone {flow_seconds:.0f} s")
    sys.stdout.flush()


if __name__ == "__main__":
    main()
