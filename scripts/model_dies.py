#!/usr/bin/env python3
# Trim population for the model
import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from impscf import blocks, cli, decks, model, offset, trim

MODEL_MISMATCH_SEED = 7
MISMATCH_DIES = 16
POSITIVE_CODES = [33, 34, 36, 40, 48]
NEGATIVE_CODES = [31, 30, 29, 27, 23, 15]
DIE_CODES = [trim.ZERO_CODE] + POSITIVE_CODES + NEGATIVE_CODES
SPAN_CODES = [trim.ZERO_CODE, 48, 16]


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    raise SystemExit(1)


def population(offsets):
    """Offset and bit-weight statistics of the dies, from their follower offsets at DIE_CODES."""
    by_code = {code: offsets[:, index] for index, code in enumerate(DIE_CODES)}
    positive = np.array([by_code[code] - by_code[trim.ZERO_CODE] for code in POSITIVE_CODES])
    extra = by_code[trim.ZERO_CODE] - by_code[31]
    negative = np.array([extra] + [by_code[31] - by_code[code] for code in NEGATIVE_CODES[1:]])
    if np.any(positive <= 0) or np.any(negative <= 0):
        raise blocks.BenchError("a trim weight of some die is not positive: the code map is not the DAC's")

    # split each die's common DAC scale from the spread of its single weights
    scale = (positive.sum(axis=0) + negative.sum(axis=0)) / np.mean(positive.sum(axis=0) + negative.sum(axis=0))
    positive_rest = positive / scale / positive.mean(axis=1, keepdims=True)
    negative_rest = negative / scale / negative.mean(axis=1, keepdims=True)
    return model.TrimDies(
        offset_mean_v=float(np.mean(by_code[trim.ZERO_CODE])),
        offset_sigma_v=float(np.std(by_code[trim.ZERO_CODE], ddof=1)),
        positive_v=positive.mean(axis=1).tolist(), negative_v=negative.mean(axis=1).tolist(),
        scale_sigma=float(np.std(scale, ddof=1)),
        positive_sigma=np.std(positive_rest, axis=1, ddof=1).tolist(),
        negative_sigma=np.std(negative_rest, axis=1, ddof=1).tolist())


def point(setup, folder, label):
    """Systematic follower offset, 32-step span and switch charge at one supply and temperature."""
    offsets = blocks.follower_offsets(setup, folder / label, SPAN_CODES, name="follower")
    array = blocks.array_bench(setup, folder / label, points=[(decks.VCM_V, decks.VCM_V)], name="array")
    return {"offset_v": offsets[trim.ZERO_CODE], "span_v": offsets[48] - offsets[16],
            "charge_c": -array["charge_c"][0]}


def main():
    if os.environ.get("SIGNOFF_HEADER"):
        fail("this script runs outside signoff; the model bench is the signoff bench")
    setup, corner = cli.setup("Draw the trim population of the model from block-bench mismatch runs.", "model")
    folder = setup.folder
    extracted = "extracted" in setup.source
    print(f"trim population on {corner.process} from the {setup.source}", flush=True)

    try:
        # mismatch runs at the tester's point, one seed a die
        print(f"follower dies: {MISMATCH_DIES} OTA and bias draws, seeds {MODEL_MISMATCH_SEED} to "
              f"{MODEL_MISMATCH_SEED + MISMATCH_DIES - 1}, codes {', '.join(map(str, DIE_CODES))}", flush=True)
        rows = []
        for die in range(MISMATCH_DIES):
            seed = MODEL_MISMATCH_SEED + die
            drawn = decks.from_corner(corner, folder / "dies", seed, extracted=extracted)
            drawn = drawn.at(vdd=offset.TRIM_VDD, temp=offset.TRIM_TEMP)
            rows.append(blocks.follower_codes(drawn, folder / "dies", DIE_CODES, name=f"seed{seed}"))
            print(f"seed {seed}: offset {1e3 * rows[-1][0]:+.3f} mV at code 32", flush=True)
        offsets = np.array(rows)
        dies = population(offsets)
        print(f"OTA offset {1e3 * dies.offset_mean_v:+.3f} mV mean, {1e3 * dies.offset_sigma_v:.3f} mV sigma; "
              f"unit {1e6 * dies.positive_v[0]:.1f} uV up, {1e6 * dies.negative_v[0]:.1f} uV down (extra unit), "
              f"DAC scale spread {100 * dies.scale_sigma:.2f} %, 16-unit weight beyond it "
              f"{100 * dies.positive_sigma[4]:.2f} %", flush=True)

        # systematic shifts at the hold points
        tester = point(setup.at(vdd=offset.TRIM_VDD, temp=offset.TRIM_TEMP), folder / "holds", "tester")
        print(f"tester point {offset.TRIM_VDD:g} V, {offset.TRIM_TEMP:g} C: offset {1e3 * tester['offset_v']:+.4f} mV, "
              f"32-step span {1e3 * tester['span_v']:.3f} mV, switch charge {1e18 * tester['charge_c']:+.2f} aC",
              flush=True)
        holds = []
        for vdd, temp in offset.HOLD_POINTS:
            label = f"hold_{vdd:g}V_{temp:g}C"
            reading = point(setup.at(vdd=vdd, temp=temp), folder / "holds", label)
            holds.append({"label": label, "vdd": vdd, "temp": temp,
                          "offset_shift_v": reading["offset_v"] - tester["offset_v"],
                          "step_scale": reading["span_v"] / tester["span_v"],
                          "charge_shift_c": reading["charge_c"] - tester["charge_c"]})
            print(f"{label}: offset shift {1e6 * holds[-1]['offset_shift_v']:+.1f} uV, "
                  f"step scale {holds[-1]['step_scale']:.4f}, charge shift {1e18 * holds[-1]['charge_shift_c']:+.2f} aC",
                  flush=True)
    except blocks.BenchError as error:
        fail(str(error))

    record = {"corner": str(corner), "source": setup.source, "seed": MODEL_MISMATCH_SEED, "dies": MISMATCH_DIES,
              "codes": DIE_CODES, "offsets_v": offsets.tolist(), "population": dies.__dict__, "tester": tester,
              "holds": holds}
    path = folder / "dies.json"
    path.write_text(json.dumps(record, indent=1) + "\n")
    print(f"trim population in {path}")


if __name__ == "__main__":
    main()
