#!/usr/bin/env python3
# Trim DAC step and range from operating points
import hashlib
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from impscf import blocks, cli, dacscale

setup, corner = cli.setup("Read the trim step and range of one mismatch draw from follower operating points.",
                          "dacscale")
print(f"trim DAC scale on {setup.corner}, seed {setup.seed}, from the {setup.source}", flush=True)

# name the header, so that a rerun of this draw can be checked against it
print(f"header sha256 {hashlib.sha256(setup.header.encode()).hexdigest()}", flush=True)

before = os.times()
try:
    figures, capacitors, follower = dacscale.measure(setup)
except (dacscale.DacScaleError, blocks.BenchError) as error:
    print(f"error: {error}", file=sys.stderr)
    raise SystemExit(1)
after = os.times()

print(f"C2 {1e15 * capacitors['C2']:.3f} fF, C3 {1e15 * capacitors['C3']:.3f} fF (units at the operating point "
      f"and wiring), Cb {1e15 * capacitors['Cb_wiring']:.3f} fF of wiring and {1e15 * capacitors['Cb_switches']:.3f} fF "
      f"from the switches")
print(f"cb_switches_ff = {1e15 * capacitors['Cb_switches']:.4f}")
for code, value in sorted(follower.items()):
    print(f"follower code {code}: {1e3 * value:+.6f} mV")
for name, value in figures.items():
    print(f"{name} = {value:.6g}")
print(f"ngspice_cpu_s = {after.children_user + after.children_system - before.children_user - before.children_system:.3f}")
