#!/usr/bin/env python3
# Offset readings refitted over shorter records
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from impscf import decks, measure, offset

LONG_CYCLES = 36
SHORT_CYCLES = (30, 24, 20)

# Refit every reading that a trim run wrote, over fewer cycles of the same record.
folders = [Path(argument) for argument in sys.argv[1:]]
records = sorted(path for folder in folders for path in folder.glob("*/*.txt"))
if not records:
    raise SystemExit(f"error: no offset records under {', '.join(map(str, folders)) or 'no folder given'}")
print(f"{len(records)} offset records, fitted over cycles 5 to {LONG_CYCLES - 1} and shorter", flush=True)
worst = {cycles: 0.0 for cycles in SHORT_CYCLES}
for record in records:
    data = np.loadtxt(record, ndmin=2)
    time, vout = data[:, 0], data[:, 1]
    keep = np.concatenate(([True], np.diff(time) > 0))
    finals = {}
    for cycles in (LONG_CYCLES,) + SHORT_CYCLES:
        samples = measure.sample(time[keep], vout[keep], [offset.sample_time(c) for c in range(5, cycles)], "vout")
        finals[cycles] = measure.fit_known_pole(samples, offset.CHANNEL_POLE)[0] - decks.VCM_V
    changes = {cycles: finals[cycles] - finals[LONG_CYCLES] for cycles in SHORT_CYCLES}
    for cycles, change in changes.items():
        worst[cycles] = max(worst[cycles], abs(change))
    print(f"{record.parent.name}/{record.name}: {1e3 * finals[LONG_CYCLES]:+.4f} mV, change "
          + ", ".join(f"{cycles} cycles {1e6 * change:+.2f} uV" for cycles, change in changes.items()))
print("largest change: " + ", ".join(f"{cycles} cycles {1e6 * value:.2f} uV" for cycles, value in worst.items()))
