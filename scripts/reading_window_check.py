#!/usr/bin/env python3
# Offset readings refitted over shorter records
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from impscf import decks, measure, offset

REFERENCE = (5, 36)
WINDOWS = ((5, 24), (5, 16), (4, 14), (offset.READ_SKIP_CYCLES, offset.READ_CYCLES))

# Refit every reading that a run wrote, over fewer cycles of the same record.
folders = [Path(argument) for argument in sys.argv[1:]]
records = sorted(path for folder in folders for path in folder.glob("*/*.txt"))
if not records:
    raise SystemExit(f"error: no offset records under {', '.join(map(str, folders)) or 'no folder given'}")
print(f"{len(records)} offset records, fitted over cycles {REFERENCE[0]} to {REFERENCE[1] - 1} and shorter; "
      f"the bench fits cycles {offset.READ_SKIP_CYCLES} to {offset.READ_CYCLES - 1}", flush=True)
worst = dict.fromkeys(WINDOWS, 0.0)
for record in records:
    data = np.loadtxt(record, ndmin=2)
    time, vout = data[:, 0], data[:, 1]
    keep = np.concatenate(([True], np.diff(time) > 0))
    finals = {}
    for first, end in (REFERENCE,) + WINDOWS:
        samples = measure.sample(time[keep], vout[keep], [offset.sample_time(c) for c in range(first, end)], "vout")
        finals[first, end] = measure.fit_known_pole(samples, offset.CHANNEL_POLE)[0] - decks.VCM_V
    changes = {window: finals[window] - finals[REFERENCE] for window in WINDOWS}
    for window, change in changes.items():
        worst[window] = max(worst[window], abs(change))
    print(f"{record.parent.parent.name}/{record.parent.name}: {1e3 * finals[REFERENCE]:+.4f} mV, change "
          + ", ".join(f"{first} to {end - 1} {1e6 * change:+.2f} uV" for (first, end), change in changes.items()))
print("largest change: " + ", ".join(f"{first} to {end - 1} {1e6 * value:.2f} uV" for (first, end), value in worst.items()))
