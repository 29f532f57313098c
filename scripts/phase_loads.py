#!/usr/bin/env python3
# Phase loads of impscf_sc
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from impscf import channel, spice  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted" / "impscf_sc.spice"
EXTRACT_COMMAND = "python3 layout/impscf_sc.py && signoff extract signoff/core.toml impscf_sc"
OUTPUT = ROOT / "build" / "phaseloads"
PHASES = ["P1", "P1B", "P1D", "P1DB", "P2", "P2B", "P2D", "P2DB"]
SLOT = 100e-9
EDGE = 1e-9


def off_level(phase):
    return "vdd" if phase.endswith("B") else "0"


def deck(folder):
    """Each phase in its own slot swings once to its on level and back, every other phase off."""
    sources = []
    for index, phase in enumerate(PHASES):
        start = (index + 0.2) * SLOT
        low, high = ("{vdd}", "0") if phase.endswith("B") else ("0", "{vdd}")
        sources.append(f"V{phase} {phase} 0 PWL(0 {low} {start:.4g} {low} {start + EDGE:.4g} {high} "
                       f"{start + SLOT / 2:.4g} {high} {start + SLOT / 2 + EDGE:.4g} {low})")
    currents = " ".join(f"i(V{phase})" for phase in PHASES)
    return f"""impscf_sc phase loads
{spice.header(spice.Corner("tt", 1.8, 27))}
.include {EXTRACTED}
Vdd vdd 0 {{vdd}}
Vmid mid 0 0.9
{chr(10).join(sources)}
Xsc mid mid mid mid {' '.join(PHASES)} vdd 0 impscf_sc
.tran 0.05n {len(PHASES) * SLOT:.4g} 0 0.2n
.control
run
wrdata {folder}/currents.txt {currents}
.endc
.end
"""


def swing_charge(time, current, start, stop):
    """Charge that flows out of a source's positive pin between two instants."""
    time = np.asarray(time, float)
    current = np.asarray(current, float)
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 10:
        raise ValueError(f"too few points between {start:.4g} and {stop:.4g} s")
    return -np.trapezoid(current[keep], time[keep])


def main():
    if not EXTRACTED.is_file():
        print(f"missing {EXTRACTED.relative_to(ROOT)}; run {EXTRACT_COMMAND}", file=sys.stderr)
        return 1
    OUTPUT.mkdir(parents=True, exist_ok=True)
    print("simulating one swing of each phase on the extracted impscf_sc (tt, 1.8 V, 27 C)", flush=True)
    spice.run(deck(OUTPUT), OUTPUT, keep="phaseloads.sp")
    time, currents = channel.read_wrdata(OUTPUT / "currents.txt", len(PHASES))
    print(f"{'phase':6s} {'load fF':>8s}")
    for index, (phase, current) in enumerate(zip(PHASES, currents)):
        start = (index + 0.2) * SLOT - EDGE
        charge = swing_charge(time, current, start, start + SLOT / 2)
        sign = -1 if phase.endswith("B") else 1
        print(f"{phase:6s} {sign * charge / 1.8 * 1e15:8.2f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
