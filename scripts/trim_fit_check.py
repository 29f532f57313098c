#!/usr/bin/env python3
# Fitted trim decisions against the tester's full waits
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from impscf import cli, measure, offset, trim

CANDIDATES = [((120, 40), (48, 2)), ((60, 30), (24, 2)), ((60, 30), (12, 2)), ((50, 30), (16, 2))]


def shortened_predictions(readings, first, later):
    """Predictions of a search that simulates only first and later cycles, refitted from full-wait records.

    A shortened chain changes code before its output has settled. What it has left is
    added to each record as a settling at the pole of the full first record.
    """
    (first_cycles, first_skip), (later_cycles, later_skip) = first, later
    records = [np.asarray(reading["record_v"]) for reading in readings]
    record_pole = measure.fit_settling(records[0][first_skip:], offset.SEARCH_POLE_BOUNDS)[1]
    window = records[0][first_skip:first_cycles]
    pole = measure.fit_settling(window, offset.SEARCH_POLE_BOUNDS)[1]
    predicted = [measure.predict_known_pole(window, pole, trim.FIRST_WAIT_CYCLES - 1 - first_skip)[0]]
    left = records[0][first_cycles - 1] - records[0][trim.FIRST_WAIT_CYCLES - 1]
    chain_before = records[0][first_cycles - 1]
    for record in records[1:]:
        chained = record + left * record_pole ** np.arange(1, record.size + 1)
        value = measure.predict_known_pole(chained[later_skip:later_cycles], pole,
                                           trim.NEXT_WAIT_CYCLES - 1 - later_skip)[0]
        predicted.append(offset.tester_sample(value, chain_before, predicted[-1], pole, trim.NEXT_WAIT_CYCLES))
        chain_before = chained[later_cycles - 1]
        left = chain_before - record[trim.NEXT_WAIT_CYCLES - 1]
    return predicted


setup, corner = cli.setup("Run the trim search with the tester's full waits and compare each fitted decision.",
                          "trimfit")
tester = setup.at(vdd=offset.TRIM_VDD, temp=offset.TRIM_TEMP)
print(f"trim search on {setup.corner}, seed {setup.seed}, from the {setup.source}, waits {trim.FIRST_WAIT_CYCLES} and "
      f"{trim.NEXT_WAIT_CYCLES} cycles, fits over cycles {offset.SEARCH_SKIP_CYCLES} to {offset.SEARCH_CYCLES}",
      flush=True)

# run every wait in full and compare
result = offset.chained_trim(tester, progress=lambda line: print(line, flush=True),
                             simulated=(trim.FIRST_WAIT_CYCLES, trim.NEXT_WAIT_CYCLES))
sampled = [reading["sampled_v"] for reading in result["readings"]]
errors = [reading["predicted_v"] - reading["sampled_v"] for reading in result["readings"]]
worst = max(errors, key=abs)
flips = [reading["trial"] for reading in result["readings"]
         if trim.is_above(reading["predicted_v"], 0) != trim.is_above(reading["sampled_v"], 0)]
print(f"search ended at code {result['code']}")
print(f"largest fit error against the sampled reading: {1e6 * worst:+.2f} uV")
print(f"decisions that the fit would turn: {len(flips)} {flips}")

# refit shorter records, with the state that a shortened chain leaves at each code change
configured = ((offset.SEARCH_CYCLES[0], offset.SEARCH_SKIP_CYCLES[0]), (offset.SEARCH_CYCLES[1], offset.SEARCH_SKIP_CYCLES[1]))
for first, later in dict.fromkeys(CANDIDATES + [configured]):
    predicted = shortened_predictions(result["readings"], first, later)
    errors = [value - sample for value, sample in zip(predicted, sampled)]
    turned = sum(trim.is_above(value, 0) != trim.is_above(sample, 0) for value, sample in zip(predicted, sampled))
    mark = " (the bench's)" if (first, later) == configured else ""
    print(f"chain of {first[0]} and {later[0]} cycles, fits from cycle {first[1]} and {later[1]}{mark}: "
          f"largest error {1e6 * max(map(abs, errors)):.2f} uV, {turned} decisions turned; "
          + " ".join(f"{1e6 * error:+.2f}" for error in errors))

# keep the full records for refits over other windows
record = setup.folder / "trimfit_records.json"
record.write_text(json.dumps(result["readings"], indent=1))
print(f"records of every decision written to {record}")
