#!/usr/bin/env python3
# Clock generator timing bench
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from impscf import channel, clock, spice  # noqa: E402

PERIOD = 1 / 256e3
PHASES = ["p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db"]
GAP_MIN = 3e-9
LEAD_MIN = 1e-9
EDGE_MAX = 2e-9
CURRENT_MAX = 10e-6
CORNERS = [
    spice.Corner("tt", 1.8, 27),
    spice.Corner("ss", 1.62, -40),
    spice.Corner("ff", 1.98, 85),
    spice.Corner("ff", 1.62, 85),
    spice.Corner("ss", 1.62, 85),
    spice.Corner("ff", 1.98, -40),
    spice.Corner("ff", 1.62, -40),
]


def deck(corner, folder):
    wires = "".join(f"cwire_{name} {name} 0 20f\n" for name in PHASES)
    return f"""impscf_clkgen loaded by impscf_sc
{spice.header(corner)}
{spice.cell_includes(["impscf_clkgen", "impscf_sc"])}
Vdd vdd 0 {{vdd}}
Vclk clk_src 0 pulse(0 {{vdd}} 1u 2n 2n {{0.5/256k - 2n}} {{1/256k}})
Rclk clk_src clk 500
Vhold hold 0 0.9
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 impscf_clkgen
xsc hold hold hold hold p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 impscf_sc
{wires}
.tran 0.5n {{1u + 3/256k}}
.control
run
wrdata {folder}/phases.txt {' '.join(f'v({name})' for name in PHASES)} i(Vdd)
.endc
.end
"""


def measure(corner, folder):
    spice.run(deck(corner, folder), folder, keep="clock.sp")
    time, waves = channel.read_wrdata(folder / "phases.txt", len(PHASES) + 1)
    phase = dict(zip(PHASES, waves))
    side1 = [phase[name] for name in ("p1", "p1d")] + [corner.vdd - phase[name] for name in ("p1b", "p1db")]
    side2 = [phase[name] for name in ("p2", "p2d")] + [corner.vdd - phase[name] for name in ("p2b", "p2db")]

    # drop the first period, where the core starts from its operating point
    keep = time > 1e-6 + PERIOD
    time = time[keep]
    side1 = [wave[keep] for wave in side1]
    side2 = [wave[keep] for wave in side2]
    supply = -waves[-1][keep]

    gap = min(clock.gaps(time, side1, side2, corner.vdd, PERIOD), clock.gaps(time, side2, side1, corner.vdd, PERIOD))
    lead = min(clock.fall_lead(time, phase_early, phase_late, corner.vdd)
               for phase_early, phase_late in ((side1[0], side1[1]), (side2[0], side2[1])))
    edge = max(clock.edge_time(time, wave, corner.vdd) for wave in side1 + side2)
    window = time > time[-1] - 2 * PERIOD
    current = np.trapezoid(supply[window], time[window]) / (time[window][-1] - time[window][0])
    return gap, lead, edge, current


def main():
    failures = 0
    print(f"{'corner':34s} {'gap ns':>8s} {'lead ns':>8s} {'edge ns':>8s} {'IDD uA':>8s}", flush=True)
    for corner in CORNERS:
        folder = spice.ROOT / "build" / "clock" / f"{corner.process}_{corner.vdd:g}V_{corner.temp:g}C"
        gap, lead, edge, current = measure(corner, folder)
        misses = [name for name, bad in (("gap", gap < GAP_MIN), ("lead", lead < LEAD_MIN),
                                         ("edge", edge > EDGE_MAX), ("current", current > CURRENT_MAX)) if bad]
        failures += bool(misses)
        note = "misses " + ", ".join(misses) if misses else "meets the budget"
        print(f"{str(corner):34s} {gap * 1e9:8.2f} {lead * 1e9:8.2f} {edge * 1e9:8.2f} {current * 1e6:8.2f}  {note}",
              flush=True)
    print(f"budget: gap >= {GAP_MIN * 1e9:g} ns, lead >= {LEAD_MIN * 1e9:g} ns, edge <= {EDGE_MAX * 1e9:g} ns, "
          f"current <= {CURRENT_MAX * 1e6:g} uA (schematic)")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
