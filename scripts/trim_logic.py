#!/usr/bin/env python3
# Trim controller benches: Verilator self-check and Icarus reset test
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "trim_ctrl.sv"
SELF_CHECK = ROOT / "rtl" / "tb" / "trim_ctrl_tb.sv"
RESET_TEST = ROOT / "rtl" / "tb" / "trim_ctrl_reset_tb.sv"
VERILATOR = "/usr/local/bin/verilator"
IVERILOG = "/usr/local/bin/iverilog"
VVP = "/usr/local/bin/vvp"


class BenchError(RuntimeError):
    pass


def figure(text, name):
    """The one integer printed as 'name = N'; anything else is an error."""
    values = re.findall(rf"^{re.escape(name)} = (.*)$", text, flags=re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(values)}")
    if not re.fullmatch(r"\d+", values[0].strip()):
        raise BenchError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def run(command, folder, log_name):
    """Run a tool in folder, echo its output as it comes and keep it in a log."""
    print("$ " + " ".join(str(part) for part in command), flush=True)
    lines = []
    with open(folder / log_name, "w") as log:
        process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            lines.append(line)
        process.wait()
    if process.returncode != 0:
        sys.stdout.write("".join(lines[-40:]))
        raise BenchError(f"{Path(command[0]).name} exited with {process.returncode}")
    return "".join(lines)


def self_check(folder):
    build = folder / "verilator"
    run([VERILATOR, "--binary", "--timing", "-j", "1", "-Wall", "--timescale", "1ns/1ps",
         "--top-module", "trim_ctrl_tb", "-Mdir", str(build), str(RTL), str(SELF_CHECK)],
        folder, "build.log")
    output = run([str(build / "Vtrim_ctrl_tb")], folder, "sim.log")
    sys.stdout.write(output)
    return figure(output, "failures")


def reset_test(folder):
    image = folder / "reset.vvp"
    run([IVERILOG, "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
         str(RESET_TEST), str(RTL)], folder, "build.log")
    output = run([VVP, "-n", str(image)], folder, "sim.log")
    sys.stdout.write(output)
    return figure(output, "unknown_outputs")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["sim", "reset"])
    parser.add_argument("--out", default=None,
                        help="run folder (default: $SIGNOFF_DIR, else build/logic/BENCH)")
    args = parser.parse_args()

    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / args.bench)
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # check the sources before any tool runs
    for path in (RTL, SELF_CHECK if args.bench == "sim" else RESET_TEST):
        if not path.is_file():
            raise SystemExit(f"error: missing {path}")

    try:
        count = self_check(folder) if args.bench == "sim" else reset_test(folder)
    except (BenchError, OSError) as error:
        raise SystemExit(f"error: {error}")
    print(f"{args.bench} bench finished in {folder}, count {count}")


if __name__ == "__main__":
    main()
