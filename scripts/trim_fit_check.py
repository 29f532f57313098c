#!/usr/bin/env python3
# Fitted trim decisions against the tester's full waits
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from impscf import cli, offset, trim

setup, corner = cli.setup("Run the trim search with the tester's full waits and compare each fitted decision.",
                          "trimfit")
tester = setup.at(vdd=offset.TRIM_VDD, temp=offset.TRIM_TEMP)
print(f"trim search on {setup.corner}, seed {setup.seed}, from the {setup.source}, waits {trim.FIRST_WAIT_CYCLES} and "
      f"{trim.NEXT_WAIT_CYCLES} cycles, fits over cycles {offset.SEARCH_SKIP_CYCLES} to {offset.SEARCH_CYCLES}",
      flush=True)

# run every wait in full and compare
result = offset.chained_trim(tester, progress=lambda line: print(line, flush=True),
                             simulated=(trim.FIRST_WAIT_CYCLES, trim.NEXT_WAIT_CYCLES))
errors = [reading["predicted_v"] - reading["sampled_v"] for reading in result["readings"]]
worst = max(errors, key=abs)
flips = [reading["trial"] for reading in result["readings"]
         if trim.is_above(reading["predicted_v"], 0) != trim.is_above(reading["sampled_v"], 0)]
print(f"search ended at code {result['code']}")
print(f"largest fit error against the sampled reading: {1e6 * worst:+.2f} uV")
print(f"decisions that the fit would turn: {len(flips)} {flips}")
