#!/usr/bin/env python3
# Whole-channel transient at one corner
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from impscf import benchrun, cli, spice

process, vdd, temp = (sys.argv[1:] + ["", "", ""])[:3]
corner = cli.corner_from(process or "tt", vdd, temp)
folder = spice.ROOT / "build" / "sim" / f"{corner.process}_{corner.vdd:g}V_{corner.temp:g}C"
print(f"whole channel on transistors at {corner}, from the schematic", flush=True)

# step response
print("running the step bench ...", flush=True)
step, step_cpu = benchrun.run("step", corner, folder / "step", post="step_post.py")
cycles = step["cycles_before"] + step["cycles_after"] + 1
print(f"  {cycles:.0f} clock periods in {step_cpu:.1f} s CPU, {step_cpu / cycles:.3f} s a period", flush=True)

# sine response
print("running the sine bench ...", flush=True)
sine, sine_cpu = benchrun.run("sine", corner, folder / "sine", post="sine_post.py")
print(f"  {sine['settle_cycles'] + sine['measure_cycles'] + 1:.0f} clock periods in {sine_cpu:.1f} s CPU", flush=True)

print(f"DC gain        {step['gain']:+.5f} V/V   (schematic, step bench)")
print(f"pole           {step['f_corner_hz']:.1f} Hz   (schematic, step bench)")
print(f"offset         {step['offset_mv']:+.3f} mV   (schematic, step bench, trim code 32)")
print(f"supply current {step['idd_ua']:.2f} uA   (schematic, step bench)")
print(f"gain at 2 kHz  {sine['gain_2k']:.4f} V/V   (schematic, sine bench)")
