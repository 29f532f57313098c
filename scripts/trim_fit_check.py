#!/usr/bin/env python3
# Shortened trim chain against the tester's full waits
import json
import multiprocessing
import sys
import time as clock
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from impscf import cli, decks, offset, trim

FULL_WAITS = (trim.FIRST_WAIT_CYCLES, trim.NEXT_WAIT_CYCLES)


def say(line):
    print(line, flush=True)


def chain(setup, simulated, reference_v, follow=None):
    """One chained search in a process of its own, because libngspice holds one session a process."""
    started = clock.process_time()
    result = offset.chained_trim(setup, progress=say, simulated=simulated, reference_v=reference_v, follow=follow)
    result["cpu_s"] = clock.process_time() - started
    return result


def in_child(*arguments):
    with ProcessPoolExecutor(max_workers=1, mp_context=multiprocessing.get_context("fork")) as pool:
        return pool.submit(chain, *arguments).result()


def compare(full, short):
    """Each decision of the shortened chain against the full chain's sample at the same code."""
    rows = []
    for number, (tester, bench) in enumerate(zip(full["readings"], short["readings"]), start=1):
        if tester["trial"] != bench["trial"]:
            raise SystemExit(f"error: decision {number} ran code {bench['trial']} in the shortened chain "
                             f"and {tester['trial']} in the full chain")
        tester_above = trim.is_above(tester["corrected_v"], 0.0)
        bench_above = trim.is_above(bench["corrected_v"], 0.0)
        rows.append({"decision": number, "code": tester["trial"], "sampled_v": tester["sampled_v"],
                     "predicted_v": bench["predicted_v"], "difference_v": bench["predicted_v"] - tester["sampled_v"],
                     "turned": tester_above != bench_above})
    return rows


def main():
    setup, corner = cli.setup("Run the shortened trim chain and the tester's full waits on one die and compare "
                              "each decision.", "trimfit")
    tester = setup.at(vdd=offset.TRIM_VDD, temp=offset.TRIM_TEMP)
    say(f"trim chains on {setup.corner}, seed {setup.seed}, from the {setup.source}: full waits "
        f"{FULL_WAITS} cycles against {offset.SEARCH_CYCLES}")

    # read code 32 as the bench does, for the decisions' correction
    started = clock.time()
    reference, _ = offset.fresh_offset(tester, trim.ZERO_CODE, "untrimmed")
    say(f"code 32 at reltol {decks.ACCURATE_RELTOL:g}: {1e3 * reference:+.4f} mV ({clock.time() - started:.0f} s)")

    # run the tester's chain, then the bench's chain along the same codes
    say("full-wait chain")
    full = in_child(tester, FULL_WAITS, reference)
    say(f"full-wait chain ended on code {full['code']} ({full['cpu_s']:.0f} s CPU)")
    say("shortened chain, taking the full chain's answers")
    answers = [trim.is_above(reading["corrected_v"], 0.0) for reading in full["readings"]]
    short = in_child(tester, offset.SEARCH_CYCLES, reference, answers)
    say(f"shortened chain ended on code {short['code']} ({short['cpu_s']:.0f} s CPU)")

    # compare the decisions
    rows = compare(full, short)
    say("decision  code  full-wait sample  shortened prediction  difference  turned")
    for row in rows:
        say(f"{row['decision']:>8}  {row['code']:>4}  {1e3 * row['sampled_v']:+13.4f} mV  "
            f"{1e3 * row['predicted_v']:+17.4f} mV  {1e6 * row['difference_v']:+7.2f} uV  "
            f"{'yes' if row['turned'] else 'no'}")
    worst = max(rows, key=lambda row: abs(row["difference_v"]))
    turned = [row["decision"] for row in rows if row["turned"]]
    say(f"largest difference {1e6 * worst['difference_v']:+.2f} uV at decision {worst['decision']}")
    say(f"decisions turned: {len(turned)} {turned}")

    # keep both chains for later refits
    record = setup.folder / "trimfit_records.json"
    record.write_text(json.dumps({"reference_v": reference, "full": full, "short": short, "rows": rows}, indent=1))
    say(f"records written to {record}")


if __name__ == "__main__":
    main()
