#!/usr/bin/env python3
# Trim DAC unit matching
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from impscf import spice  # noqa: E402

UNITS = 200
SEED = 1
IT_A = 0.644e-6
DRAIN_V = 0.9

# Draw every unit in one run, so each instance has its own mismatch.
corner = spice.Corner("tt", 1.8, 27)
print(f"trim DAC unit current over {UNITS} units of one mismatch draw (seed {SEED}), {corner}, "
      f"from the schematic", flush=True)
units = "".join(f"Vd{k} vd d{k} 0\nXU{k} d{k} it 0 impscf_trimdac_unit\n" for k in range(UNITS))
deck = (f"impscf trim DAC unit matching\n{spice.header(corner, SEED)}"
        + f".include {spice.CELLS / 'impscf_trimdac.spice'}\n"
        + f"Iit 0 it {IT_A}\n"
        + "".join(f"XD{k} it it 0 impscf_trimdac_unit\n" for k in range(18))
        + f"Vdrain vd 0 {DRAIN_V}\n" + units
        + ".control\nop\n"
        + "".join(f"print i(vd{k})\n" for k in range(UNITS))
        + ".endc\n.end\n")
_, log = spice.run(deck, workdir=ROOT / "build" / "dac_unit", keep="units.sp")

# read the unit currents
currents = []
for k in range(UNITS):
    for line in log.splitlines():
        if line.strip().lower().startswith(f"i(vd{k}) ="):
            currents.append(float(line.split("=")[1]))
            break
    else:
        raise SystemExit(f"error: no current printed for unit {k}")
currents = np.array(currents)
print(f"unit current {1e9 * currents.mean():.2f} nA (IT {1e6 * IT_A:g} uA into 18 units)")
print(f"unit_sigma_pct = {100 * currents.std(ddof=1) / currents.mean():.3f}")
