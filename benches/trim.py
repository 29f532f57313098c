#!/usr/bin/env python3
# Production trim on one die
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from impscf import cli, closedloop, decks, offset

setup, corner = cli.setup("Run the production trim procedure on one mismatch sample.", "trim")
print(f"trim at {offset.TRIM_TEMP:g} C and {offset.TRIM_VDD:g} V on {setup.corner}, seed {setup.seed}, "
      f"from the {setup.source}", flush=True)

# search at the tester's conditions
# The first sample of each corner lets trim_ctrl drive the TRIM pins through the full
# waits, and the others run the shortened chained search, to keep the bench in budget.
tester = setup.at(vdd=offset.TRIM_VDD, temp=offset.TRIM_TEMP)
progress = lambda line: print(line, flush=True)
if setup.seed in closedloop.LOGIC_SEEDS:
    print("trim_ctrl runs the search on the channel through d_cosim", flush=True)
    try:
        result = closedloop.closed_loop_trim(tester, progress=progress)
    except closedloop.ClosedLoopError as error:
        raise SystemExit(f"error: {error}")
else:
    result = offset.chained_trim(tester, progress=progress)
code = result["code"]
print(f"search ended at code {code} after {result['cycles']} simulated cycles", flush=True)

# read the die before and after trim
print(f"each reading below is extrapolated with the fixed pole {offset.CHANNEL_POLE:.5f}", flush=True)
before, rms = offset.fresh_offset(tester, 32, "untrimmed")
print(f"untrimmed offset at code 32: {1e3 * before:+.4f} mV (fit {1e6 * rms:.2f} uV)", flush=True)
worst, rms = offset.fresh_offset(tester, code, "trimmed")
print(f"trimmed offset at {offset.TRIM_VDD:g} V, {offset.TRIM_TEMP:g} C: {1e3 * worst:+.4f} mV "
      f"(fit {1e6 * rms:.2f} uV)", flush=True)

# compare the search with the readings of the codes that it tried
if setup.seed in closedloop.LOGIC_SEEDS:
    searched = {reading["code"]: reading["vout_v"] - decks.VCM_V for reading in result["readings"][:-1]}
else:
    searched = {reading["trial"]: reading["predicted_v"] for reading in result["readings"]}
for name, tried, read in (("code 32", 32, before), (f"code {code}", code, worst)):
    if tried in searched:
        print(f"search against the reading at {name}: {1e3 * searched[tried]:+.4f} mV against {1e3 * read:+.4f} mV, "
              f"{1e6 * (searched[tried] - read):+.1f} uV", flush=True)

# hold the trimmed code over supply and temperature
for vdd, temp in offset.HOLD_POINTS:
    value, rms = offset.fresh_offset(setup.at(vdd=vdd, temp=temp), code, f"hold_{vdd:g}V_{temp:g}C")
    print(f"trimmed offset at {vdd:g} V, {temp:g} C: {1e3 * value:+.4f} mV (fit {1e6 * rms:.2f} uV)", flush=True)
    worst = value if abs(value) > abs(worst) else worst

print(f"offset_before_mv = {1e3 * before:.4f}")
print(f"code = {code}")
print(f"offset_after_mv = {1e3 * abs(worst):.4f}")
print(f"offset_after_signed_mv = {1e3 * worst:.4f}")
