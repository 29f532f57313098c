#!/usr/bin/env python3
# Charge-injection offset against supply
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from impscf import decks, offset, spice

PROCESSES = ("tt", "ss", "ff")
TEMPERATURES = (-40.0, 27.0, 85.0)
SUPPLIES = (1.62, 1.8, 1.98)
BUDGET_MV = 0.2
WORKERS = 2
EXTRACTED = "--schematic" not in sys.argv[1:]


def reading(point):
    process, temp, vdd = point
    corner = spice.Corner(process, vdd, temp)
    folder = spice.ROOT / "build" / "injection" / f"{process}_{temp:g}C_{vdd:g}V"
    value, _ = offset.fresh_offset(decks.from_corner(corner, folder, extracted=EXTRACTED), 32, "offset")
    return point, value


points = [(p, t, v) for p in PROCESSES for t in TEMPERATURES for v in SUPPLIES]
source = decks.from_corner(spice.Corner("tt", 1.8, 27.0), ".", extracted=EXTRACTED).source
print(f"channel offset at code 32 for {len(points)} points, from the {source}", flush=True)
results = {}
with ProcessPoolExecutor(WORKERS) as pool:
    for point, value in pool.map(reading, points):
        results[point] = value
        print(f"  {point[0]} {point[1]:g} C {point[2]:g} V: {1e3 * value:+.4f} mV", flush=True)

# change from 1.8 V at each process and temperature
print("process  temp  offset at 1.8 V  change to 1.62 V  change to 1.98 V")
worst = 0.0
for process in PROCESSES:
    for temp in TEMPERATURES:
        middle = results[(process, temp, 1.8)]
        low = results[(process, temp, 1.62)] - middle
        high = results[(process, temp, 1.98)] - middle
        worst = max(worst, abs(low), abs(high))
        print(f"{process:7s} {temp:5g}  {1e3 * middle:+10.4f} mV  {1e3 * low:+10.4f} mV  {1e3 * high:+10.4f} mV")
print(f"largest change from 1.8 V: {1e3 * worst:.4f} mV against a {BUDGET_MV} mV budget "
      f"({'met' if 1e3 * worst <= BUDGET_MV else 'missed'})")
