#!/usr/bin/env python3
# Production trim on one die
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from impscf import cli, closedloop, decks, offset, trim

setup, corner = cli.setup("Run the production trim procedure on one mismatch sample.", "trim")
print(f"trim at {offset.TRIM_TEMP:g} C and {offset.TRIM_VDD:g} V on {setup.corner}, seed {setup.seed}, "
      f"from the {setup.source}", flush=True)
print(f"each reading below is extrapolated with the fixed pole {offset.CHANNEL_POLE:.5f}", flush=True)
tester = setup.at(vdd=offset.TRIM_VDD, temp=offset.TRIM_TEMP)
progress = lambda line: print(line, flush=True)

# read code 32 first
# The search runs at reltol 1e-3 and sits a nearly constant amount off this reading
# on each die, so its decisions are corrected by its difference here.
before, rms = offset.fresh_offset(tester, trim.ZERO_CODE, "untrimmed")
print(f"untrimmed offset at code 32: {1e3 * before:+.4f} mV (fit {1e6 * rms:.2f} uV)", flush=True)

# search at the tester's conditions
# The first sample of each corner lets trim_ctrl drive the TRIM pins through the full
# waits, and the others run the shortened chained search, to keep the bench in budget.
if setup.seed in closedloop.LOGIC_SEEDS:
    print("trim_ctrl runs the search on the channel through d_cosim", flush=True)
    try:
        result = closedloop.closed_loop_trim(tester, before, progress=progress)
    except closedloop.ClosedLoopError as error:
        raise SystemExit(f"error: {error}")
    searched = {reading["code"]: reading["vout_v"] - decks.VCM_V for reading in result["readings"][:-1]}
else:
    result = offset.chained_trim(tester, progress=progress, reference_v=before)
    searched = {reading["trial"]: reading["predicted_v"] for reading in result["readings"]}
code = result["code"]
correction = result["correction_v"]
print(f"search ended at code {code} after {result['cycles']} simulated cycles, its values taken less "
      f"{1e6 * correction:+.1f} uV, their difference from the reading of code 32", flush=True)

# read the chosen code
worst, rms = offset.fresh_offset(tester, code, "trimmed")
print(f"trimmed offset at {offset.TRIM_VDD:g} V, {offset.TRIM_TEMP:g} C: {1e3 * worst:+.4f} mV "
      f"(fit {1e6 * rms:.2f} uV)", flush=True)

# compare the search with the accurate readings away from code 32
accurate = {trim.ZERO_CODE: before, code: worst}
compared = trim.compared_codes(code, searched)
for other in compared:
    if other not in accurate:
        accurate[other], rms = offset.fresh_offset(tester, other, f"code{other}")
        print(f"offset at code {other}, which the search error is read at: {1e3 * accurate[other]:+.4f} mV "
              f"(fit {1e6 * rms:.2f} uV)", flush=True)
for tried, read in accurate.items():
    if tried in searched:
        print(f"search at code {tried}: {1e3 * searched[tried]:+.4f} mV, {1e6 * (searched[tried] - read):+.1f} uV "
              f"from the reading, {1e6 * (searched[tried] - correction - read):+.1f} uV after correction", flush=True)
errors = trim.search_errors(searched, {other: accurate[other] for other in compared}, correction)
search_error = max(abs(value) for value in errors.values())

# hold the trimmed code over supply and temperature
for vdd, temp in offset.HOLD_POINTS:
    value, rms = offset.fresh_offset(setup.at(vdd=vdd, temp=temp), code, f"hold_{vdd:g}V_{temp:g}C")
    print(f"trimmed offset at {vdd:g} V, {temp:g} C: {1e3 * value:+.4f} mV (fit {1e6 * rms:.2f} uV)", flush=True)
    worst = value if abs(value) > abs(worst) else worst

print(f"offset_before_mv = {1e3 * before:.4f}")
print(f"code = {code}")
print(f"offset_after_mv = {1e3 * abs(worst):.4f}")
print(f"offset_after_signed_mv = {1e3 * worst:.4f}")
print(f"search_correction_uv = {1e6 * correction:.2f}")
print(f"search_error_uv = {1e6 * search_error:.2f}")
