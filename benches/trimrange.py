#!/usr/bin/env python3
# Trim range and step of the channel
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from impscf import cli, offset

setup, corner = cli.setup("Measure the trim range and the largest step between codes.", "trimrange")
print(f"trim range on {setup.corner}, seed {setup.seed}, from the {setup.source}", flush=True)

offsets, pole = offset.code_sweep(setup, progress=lambda line: print(line, flush=True))
print(f"sweep_pole = {pole:.8f}")
for name, value in offset.range_figures(offsets).items():
    print(f"{name} = {value:.6g}")
