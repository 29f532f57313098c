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

# Keep half of the budget for 3-sigma mismatch; the switch bench checks the real spread.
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


def worst_ron(rows, candidate, span):
    low, high = span
    values = [row["ron_ohm"] for row in rows
              if row["switch"] == candidate and low - 1e-6 <= row["vterm_v"] <= high + 1e-6]
    if not values:
        raise ValueError(f"no table points for {candidate} between {low} and {high} V")
    return max(values)


def gate_load(rows, candidate):
    values = [row["cgate_f"] for row in rows if row["switch"] == candidate and abs(row["vterm_v"] - 0.9) < 1e-6]
    if not values:
        raise ValueError(f"no gate capacitance for {candidate} at 0.9 V")
    return values[0]


def choose(rows, names):
    """Smallest gate load that meets the target for every switch in names."""
    candidates = sorted({row["switch"] for row in rows if row["family"] in FAMILIES})
    best = None
    for candidate in candidates:
        sample = next(row for row in rows if row["switch"] == candidate)
        group = SWITCHES[names[0]][2]
        smallest = min(width for width in (sample["wn_um"], sample["wp_um"]) if width > 0)
        if group and (sample["wn_um"] < MIN_WIDTH[group] or sample["wp_um"] < MIN_WIDTH[group]):
            continue
        if smallest <= 0:
            continue
        taus = [worst_ron(rows, candidate, SWITCHES[name][0]) * SWITCHES[name][1] for name in names]
        if max(taus) > TARGET:
            continue
        load = gate_load(rows, candidate)
        if best is None or load < best[1]:
            best = (candidate, load, sample)
    if best is None:
        raise RuntimeError(f"no candidate meets {TARGET * 1e9:g} ns for {', '.join(names)}")
    return best


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", type=Path, default=OUTPUT / f"switch_{CORNER}.csv")
    args = parser.parse_args()
    rows = read_switch_table(args.table)
    print(f"switch table {args.table.name}, target {TARGET * 1e9:g} ns before mismatch, budget {BUDGET * 1e9:g} ns")

    # Size each switch or matched group
    groups = []
    for name, (_, _, group) in SWITCHES.items():
        members = [other for other, spec in SWITCHES.items() if group and spec[2] == group] or [name]
        if members not in groups:
            groups.append(members)
    print(f"{'switch':6} {'family':9} {'nfet':14} {'wn/ln um':10} {'pfet':14} {'wp/lp um':10} "
          f"{'C fF':>6} {'Ron kohm':>9} {'tau ns':>7} {'Cg fF':>6}")
    for members in groups:
        candidate, load, sample = choose(rows, members)
        for name in members:
            span, capacitance, _ = SWITCHES[name]
            ron = worst_ron(rows, candidate, span)
            print(f"{name:6} {sample['family']:9} {sample['nfet'] or '-':14} "
                  f"{sample['wn_um']:g}/{sample['ln_um']:g}".ljust(49)
                  + f" {sample['pfet'] or '-':14} {sample['wp_um']:g}/{sample['lp_um']:g}".ljust(26)
                  + f" {capacitance * 1e15:6.1f} {ron / 1e3:9.2f} {ron * capacitance * 1e9:7.2f} {load * 1e15:6.2f}")
            print(f"{name.lower()}_tau_ns = {ron * capacitance * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
