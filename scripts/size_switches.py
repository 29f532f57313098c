#!/usr/bin/env python3
"""Switch sizes from the switch tables."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from tables import OUTPUT, read_switch_table  # noqa: E402

CORNER = "ss_m40C_1v62"
BUDGET = 20e-9

# Keep half of the budget for mismatch; the switch bench checks the real spread.
TARGET = BUDGET / 2

UNIT = 100e-15
WIRE = 7.5e-15
BOTTOM_PLATE = 2e-15

# name: terminal range (V), switched capacitance (F), matched group
SWITCHES = {
    "S1": ((0.5, 1.3), 2 * UNIT + WIRE + 2 * BOTTOM_PLATE, None),
    "S2": ((0.9, 0.9), 2 * UNIT + WIRE + 2 * BOTTOM_PLATE, None),
    "S5": ((0.5, 1.3), 2 * UNIT + WIRE + 2 * BOTTOM_PLATE, None),
    "S6": ((0.9, 0.9), 2 * UNIT + WIRE + 2 * BOTTOM_PLATE, None),
    "S3": ((0.9, 0.9), 4 * UNIT + WIRE, "summing"),
    "S4": ((0.9, 0.9), 4 * UNIT + WIRE, "summing"),
}

# Transmission gates only, so that every switch passes both ends of the signal range
FAMILIES = ("tg", "tg_lvt")

# The antiphase dummies on VX are half the S3 devices and must stay legal for nfet_01v8_lvt.
MIN_WIDTH = {"summing": 0.84}


def worst_point(rows, candidate, span):
    """Terminal voltage and Ron of the highest Ron inside span."""
    low, high = span
    points = [(row["ron_ohm"], row["vterm_v"]) for row in rows
              if row["switch"] == candidate and low - 1e-6 <= row["vterm_v"] <= high + 1e-6]
    if not points:
        raise ValueError(f"no table points for {candidate} between {low} and {high} V")
    ron, vterm = max(points)
    return vterm, ron


def gate_load(rows, candidate):
    values = [row["cgate_f"] for row in rows if row["switch"] == candidate and abs(row["vterm_v"] - 0.9) < 1e-6]
    if not values:
        raise ValueError(f"no gate capacitance for {candidate} at 0.9 V")
    return values[0]


def choose(rows, names):
    """Smallest gate load that meets the target for every switch in names."""
    group = SWITCHES[names[0]][2]
    candidates = sorted({row["switch"] for row in rows if row["family"] in FAMILIES})
    best = None
    for candidate in candidates:
        sample = next(row for row in rows if row["switch"] == candidate)
        if group and min(sample["wn_um"], sample["wp_um"]) < MIN_WIDTH[group]:
            continue
        taus = [worst_point(rows, candidate, SWITCHES[name][0])[1] * SWITCHES[name][1] for name in names]
        if max(taus) > TARGET:
            continue
        load = gate_load(rows, candidate)
        if best is None or load < best[1]:
            best = (candidate, load, sample)
    if best is None:
        raise RuntimeError(f"no candidate meets {TARGET * 1e9:g} ns for {', '.join(names)}")
    return best


def size_label(device, width, length):
    return f"{device} {width:g}/{length:g}" if device else "-"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", type=Path, default=OUTPUT / f"switch_{CORNER}.csv")
    args = parser.parse_args()
    try:
        rows = read_switch_table(args.table)
    except (OSError, ValueError) as error:
        print(f"cannot size the switches: {error}", file=sys.stderr)
        return 2
    print(f"switch table {args.table.name}: target {TARGET * 1e9:g} ns before mismatch, "
          f"budget {BUDGET * 1e9:g} ns", flush=True)

    # Group the switches that must stay identical
    groups = []
    for name, (_, _, group) in SWITCHES.items():
        members = [other for other, spec in SWITCHES.items() if group and spec[2] == group] or [name]
        if members not in groups:
            groups.append(members)

    # Size each group and report its worst point
    results = {}
    for members in groups:
        try:
            candidate, load, sample = choose(rows, members)
        except (ValueError, RuntimeError) as error:
            print(f"cannot size {', '.join(members)}: {error}", file=sys.stderr)
            return 1
        for name in members:
            span, capacitance, _ = SWITCHES[name]
            vterm, ron = worst_point(rows, candidate, span)
            results[name] = (sample, capacitance, vterm, ron, load)

    print(f"{'switch':6}  {'nfet W/L um':24}  {'pfet W/L um':24}  {'C fF':>6}  {'worst V':>7}  "
          f"{'Ron kohm':>8}  {'Ron*C ns':>8}  {'Cgate fF':>8}")
    for name in sorted(results):
        sample, capacitance, vterm, ron, load = results[name]
        print(f"{name:6}  {size_label(sample['nfet'], sample['wn_um'], sample['ln_um']):24}  "
              f"{size_label(sample['pfet'], sample['wp_um'], sample['lp_um']):24}  {capacitance * 1e15:6.1f}  "
              f"{vterm:7.2f}  {ron / 1e3:8.2f}  {ron * capacitance * 1e9:8.2f}  {load * 1e15:8.2f}")
    for name in sorted(results):
        _, capacitance, _, ron, _ = results[name]
        print(f"{name.lower()}_ron_c_ns = {ron * capacitance * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
