#!/usr/bin/env python3
# Trim population for the model
import argparse
import hashlib
import json
import os
import re
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from impscf import blocks, cli, dacscale, decks, model, offset, trim
import trim_window

LOCKED_CORNERS = {"tt": "tt_27C_1v80", "ss": "ss_m40C_1v62", "ff": "ff_85C_1v98"}
LEAST_DRAWS = 100
SPREAD_SEED = 2027
SPREAD_DIES = 10000
GAIN_AGREEMENT = 0.05
SPAN_CODES = [trim.ZERO_CODE, 48, 16]
FIGURES = ("range_down_mv", "range_up_mv", "step_max_mv")


class DrawsError(RuntimeError):
    pass


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    raise SystemExit(1)


def draws_folder(corner_name):
    return ROOT / "build" / "trimwindow" / f"dacscale_{corner_name}"


# short bench's draws


def read_draws(folder, corner_name, least=LEAST_DRAWS):
    """Follower offsets, figures and gain of every sample of a signoff run of the short bench.

    The samples must run from 1 without a gap, number at least `least`, print all 14 codes and
    carry exactly the header that signoff gives that sample at the corner.
    """
    folder = Path(folder)
    if corner_name not in trim_window.CORNERS:
        raise DrawsError(f"unknown corner {corner_name!r}; allowed: {', '.join(trim_window.CORNERS)}")
    samples_folder = folder / "spec" / "dacscale"
    if not samples_folder.is_dir():
        raise DrawsError(f"{samples_folder} is missing; run make modeldraws DRAWS_CORNER={corner_name}")
    found = sorted(int(match[1]) for path in samples_folder.iterdir()
                   if (match := re.fullmatch(rf"{re.escape(corner_name)}_sample_(\d+)", path.name)))
    if len(found) < least or found != list(range(1, len(found) + 1)):
        raise DrawsError(f"{samples_folder} holds {len(found)} samples of {corner_name}, not 1 to {least} or more")
    commit_path = folder / "commit.txt"
    if not commit_path.is_file() or not commit_path.read_text().strip():
        raise DrawsError(f"{commit_path} is missing; the draws name no commit")

    draws, netlists = [], set()
    for sample in found:
        path = samples_folder / f"{corner_name}_sample_{sample}" / "command.log"
        if not path.is_file():
            raise DrawsError(f"{corner_name} sample {sample}: {path} is missing")
        figures, digest, follower = trim_window.read_log(path.read_text(errors="replace"))
        missing = [name for name in (*FIGURES, "offset_gain", "ngspice_cpu_s") if name not in figures]
        missing += [f"code {code}" for code in dacscale.CODES if code not in follower]
        if missing:
            raise DrawsError(f"{corner_name} sample {sample}: {path} gives no {', '.join(missing)}")
        values = [figures[name] for name in (*FIGURES, "offset_gain")] + list(follower.values())
        if not np.all(np.isfinite(values)):
            raise DrawsError(f"{corner_name} sample {sample}: {path} gives a figure that is not finite")
        expected = hashlib.sha256(trim_window.signoff_header(corner_name, sample).encode()).hexdigest()
        if digest != expected:
            raise DrawsError(f"{corner_name} sample {sample}: the header is not signoff's sample {sample} "
                             f"at {corner_name}")
        netlist = path.parent / "cells.spice"
        if not netlist.is_file():
            raise DrawsError(f"{corner_name} sample {sample}: {netlist} is missing")
        netlists.add(hashlib.sha256(netlist.read_bytes()).hexdigest())
        draws.append({"sample": sample, "follower": follower, "figures": figures})
    if len(netlists) != 1:
        raise DrawsError(f"the samples of {folder} ran {len(netlists)} different netlists")
    return draws, {"corner": corner_name, "vdd": trim_window.CORNERS[corner_name].vdd,
                   "temp": trim_window.CORNERS[corner_name].temp, "folder": str(folder), "samples": len(found),
                   "commit": commit_path.read_text().strip(), "netlist_sha256": netlists.pop(),
                   "ngspice_cpu_s": float(sum(draw["figures"]["ngspice_cpu_s"] for draw in draws))}


def run_label(run):
    return f"{run['samples']} draws of {run['corner']}, commit {run['commit']}"


# model dies beside the transistors


def compare(draws, population, gain, count=SPREAD_DIES, seed=SPREAD_SEED):
    """Spread of range and step of model dies from the population, and of the draws themselves."""
    _, positive, negative = model.draw_dies(population, count, np.random.default_rng(seed))
    modelled = model.die_figures(positive, negative, gain)
    return {name: {"transistors": model.spread([draw["figures"][name] for draw in draws]),
                   "model": model.spread(modelled[name])} for name in FIGURES}


def bench_gain(draws):
    gains = np.array([draw["figures"]["offset_gain"] for draw in draws])
    return float(gains.mean()), float(gains.min()), float(gains.max())


def spread_lines(run, population, table, gain):
    lines = [f"Short bench: {run_label(run)} ({run['vdd']:g} V, {run['temp']:g} C), "
             f"{run['ngspice_cpu_s']:.0f} s ngspice CPU in all",
             f"Population: offset sigma {1e3 * population.offset_sigma_v:.3f} mV, DAC scale sigma "
             f"{100 * population.scale_sigma:.2f} %, halves' balance sigma {100 * population.balance_sigma:.2f} %, unit {1e6 * population.positive_v[0]:.1f} uV up, "
             f"extra unit {1e6 * population.negative_v[0]:.1f} uV",
             f"Model dies: {SPREAD_DIES}, seed {SPREAD_SEED}, through the short bench's mean offset gain {gain:.4f}",
             "", "| Figure | Source | Mean | Sigma | 1st percentile | 99th percentile | Least | Largest |",
             "|---|---|---|---|---|---|---|---|"]
    names = {"range_down_mv": "Range down (mV)", "range_up_mv": "Range up (mV)", "step_max_mv": "Largest step (mV)"}
    for name in FIGURES:
        for source in ("transistors", "model"):
            value = table[name][source]
            lines.append(f"| {names[name]} | {source} | {value['mean']:.4f} | {value['sigma']:.4f} | "
                         f"{value['p01']:.4f} | {value['p99']:.4f} | {value['least']:.4f} | {value['largest']:.4f} |")
    return lines


def load_and_fit(folder, corner_name):
    try:
        draws, run = read_draws(folder, corner_name)
        population = model.fit_dies([draw["follower"] for draw in draws])
    except (DrawsError, model.ModelError) as error:
        fail(str(error))
    return draws, run, population


def spread_main(arguments):
    draws, run, population = load_and_fit(arguments.draws or draws_folder(arguments.corner_name),
                                          arguments.corner_name)
    gain, _, _ = bench_gain(draws)
    table = compare(draws, population, gain)
    lines = spread_lines(run, population, table, gain)
    print("\n".join(lines), flush=True)
    if arguments.out:
        out = Path(arguments.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps({"draws": run, "population": asdict(population), "gain": gain,
                                   "spread": table}, indent=1) + "\n")
        out.with_suffix(".md").write_text("\n".join(lines) + "\n")
        print(f"spread in {out} and {out.with_suffix('.md')}")


# systematic shifts of the hold points


def point(setup, folder, label):
    """Systematic follower offset, 32-step span and switch charge at one supply and temperature."""
    offsets = blocks.follower_offsets(setup, folder / label, SPAN_CODES, name="follower")
    array = blocks.array_bench(setup, folder / label, points=[(decks.VCM_V, decks.VCM_V)], name="array")
    return {"offset_v": offsets[trim.ZERO_CODE], "span_v": offsets[48] - offsets[16],
            "charge_c": -array["charge_c"][0]}


def model_gain(folder):
    """Output offset per volt at the OTA input of the model's own parameters, if make model wrote them."""
    path = Path(folder) / "parameters.json"
    if not path.is_file():
        return None
    try:
        parameters, _ = model.load(path)
    except model.ModelError as error:
        fail(str(error))
    shift = 1e-3
    return (model.settled(parameters, offset_shift_v=shift) - model.settled(parameters)) / shift


def population_main(arguments, rest):
    if os.environ.get("SIGNOFF_HEADER"):
        fail("this script runs outside signoff; the model bench is the signoff bench")
    sys.argv = [sys.argv[0], *rest]
    setup, corner = cli.setup("Take the trim population of the model from the short bench's draws.", "model")
    folder = setup.folder
    corner_name = LOCKED_CORNERS[corner.process]
    draws_point = trim_window.CORNERS[corner_name]
    print(f"trim population on {corner.process} from the short bench's draws at {corner_name}; "
          f"hold points from the {setup.source}", flush=True)
    draws, run, fitted = load_and_fit(arguments.draws or draws_folder(corner_name), corner_name)
    gain, least_gain, largest_gain = bench_gain(draws)
    print(f"{run_label(run)}: OTA offset {1e3 * fitted.offset_mean_v:+.3f} mV mean, "
          f"{1e3 * fitted.offset_sigma_v:.3f} mV sigma; unit {1e6 * fitted.positive_v[0]:.1f} uV up, "
          f"{1e6 * fitted.negative_v[0]:.1f} uV down (extra unit), DAC scale sigma {100 * fitted.scale_sigma:.2f} %, "
          f"16-unit weight beyond it {100 * fitted.positive_sigma[4]:.2f} %", flush=True)

    # both gains take the follower offsets at the OTA input to the output, once
    own_gain = model_gain(folder)
    print(f"offset gain: short bench {gain:.4f} ({least_gain:.4f} to {largest_gain:.4f}), model "
          f"{'not run' if own_gain is None else f'{own_gain:.4f}'}", flush=True)
    if own_gain is not None and abs(own_gain / gain - 1) > GAIN_AGREEMENT:
        fail(f"the model's offset gain {own_gain:.4f} is not within {100 * GAIN_AGREEMENT:g} % of the short "
             f"bench's {gain:.4f}")

    try:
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

    # refer the weights to the tester's point
    # Draws away from it carry that point's systematic step scale, which the holds apply again.
    if (draws_point.vdd, draws_point.temp) == (offset.TRIM_VDD, offset.TRIM_TEMP):
        factor = 1.0
    else:
        matching = [hold for hold in holds if (hold["vdd"], hold["temp"]) == (draws_point.vdd, draws_point.temp)]
        if len(matching) != 1:
            fail(f"{corner_name} is neither the tester's point nor a hold point")
        factor = 1 / matching[0]["step_scale"]
    population = model.scaled_dies(fitted, factor)
    print(f"weights referred to the tester's point by {factor:.4f}", flush=True)

    table = compare(draws, fitted, gain)
    lines = spread_lines(run, fitted, table, gain)
    print("\n".join(lines), flush=True)

    record = {"corner": str(corner), "source": setup.source, "draws": run, "codes": list(dacscale.CODES),
              "samples": [draw["sample"] for draw in draws],
              "offsets_v": [[draw["follower"][code] for code in dacscale.CODES] for draw in draws],
              "gain": gain, "fitted": asdict(fitted), "weight_factor": factor, "population": asdict(population),
              "spread": table, "tester": tester, "holds": holds}
    path = folder / "dies.json"
    path.write_text(json.dumps(record, indent=1) + "\n")
    (folder / "spread.md").write_text("\n".join(lines) + "\n")
    print(f"trim population in {path}")


def main():
    parser = argparse.ArgumentParser(description="Trim population of the model from the short bench's draws.",
                                     add_help=False)
    parser.add_argument("--draws", default=None, help="a signoff run folder of the short bench")
    parser.add_argument("--spread", dest="corner_name", default=None,
                        help="only compare the model's spread of range and step with the draws at this corner")
    parser.add_argument("--out", default=None, help="with --spread, a JSON file for the comparison")
    arguments, rest = parser.parse_known_args()
    if arguments.corner_name:
        if rest:
            fail(f"unexpected arguments with --spread: {' '.join(rest)}")
        spread_main(arguments)
    else:
        population_main(arguments, rest)


if __name__ == "__main__":
    main()
