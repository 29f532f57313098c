#!/usr/bin/env python3
# Figures of the channel model
import argparse
import json
import re
import sys
from dataclasses import replace
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from impscf import model

MODEL_DIES_SEED = 2027
MODEL_DIES = 1000
IMAGES = ROOT / "doc" / "img"
SIZE = (5.6, 3.6)


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    raise SystemExit(1)


def load_record(path):
    try:
        parameters, record = model.load(path)
    except model.ModelError as error:
        fail(str(error))
    for key in ("corner", "source", "transistors", "model_step"):
        if key not in record:
            fail(f"{path} lacks the {key} record of a make model run")
    return parameters, record


def load_dies(path):
    if not Path(path).is_file():
        fail(f"trim population {path} is missing; run make model first")
    try:
        record = json.loads(Path(path).read_text())
        population = model.TrimDies(**record["population"])
        holds = [(hold["label"], float(hold["offset_shift_v"]), float(hold["step_scale"]), float(hold["charge_shift_c"]))
                 for hold in record["holds"]]
        tester = {key: float(record["tester"][key]) for key in ("offset_v", "charge_c")}
        draws = {key: record["draws"][key] for key in ("corner", "vdd", "temp", "samples", "commit")}
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError, ValueError) as error:
        fail(f"{path} is garbled: {error!r}")
    values = [population.offset_mean_v, population.offset_sigma_v, *population.positive_v, *population.negative_v,
              *population.positive_sigma, *population.negative_sigma, population.balance_sigma, *tester.values()]
    if not np.all(np.isfinite(values)) or len(population.positive_v) != 5 or len(population.negative_v) != 6:
        fail(f"{path} is garbled: the population is not five and six finite weights")
    return record, population, holds, tester


def run_label(record):
    blocks = "extracted core" if "extracted" in record["source"] else "schematic"
    return f"make model on the {blocks}, {record['corner']}"


def population_label(record, joint=", "):
    """The short bench's run that the trim population was fitted to."""
    draws = record["draws"]
    return (f"population fitted to {draws['samples']} draws of the short bench at {draws['corner']} "
            f"({draws['vdd']:g} V, {draws['temp']:g} C){joint}signoff samples 1 to {draws['samples']}, "
            f"commit {draws['commit']}")


def save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}", flush=True)


def step_figure(record_path, image):
    parameters, record = load_record(record_path)
    transistors, predicted = record["transistors"], record["model_step"]
    before = int(transistors["before"])
    vout = np.asarray(transistors["vout"], dtype=float)
    modelled = np.asarray(predicted["vout"], dtype=float)
    if vout.size != modelled.size or vout.size <= before:
        fail(f"{record_path}: the transistor and model steps differ in length")
    cycles = np.arange(vout.size) - before
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(cycles, modelled, "-", color="tab:blue", label=f"model, pole {predicted['pole']:.5f}")
    axes.plot(cycles, vout, "o", color="tab:red", markersize=3,
              label=f"transistors, pole {transistors['pole']:.5f}")
    axes.set_xlabel("clock period after the step")
    axes.set_ylabel("VOUT at the end of phase 1 (V)")
    axes.set_title(f"Model step over the transistors' samples, pole error {record['pole_error_pct']:+.3f} %\n"
                   f"{run_label(record)}", fontsize=8)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, Path(image))


def load_points(path):
    """Transistor tone gains from a file of {"points": [{"hz": ..., "gain": ...}]}, refused if garbled."""
    if not Path(path).is_file():
        fail(f"transistor points {path} are missing")
    try:
        record = json.loads(Path(path).read_text())
        hz = np.array([float(point["hz"]) for point in record["points"]])
        gain = np.array([float(point["gain"]) for point in record["points"]])
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError, ValueError) as error:
        fail(f"{path} is garbled: {error!r}")
    if hz.size == 0 or not (np.all(np.isfinite(hz)) and np.all(np.isfinite(gain)) and np.all(gain > 0)):
        fail(f"{path} is garbled: no positive finite gains")
    return record, hz, gain


def frequency_figure(parameters, record, image, points_path=None):
    frequency, response, reference = model.frequency_response(parameters)

    # first-order response of the transistors' step fit
    pole, gain = record["transistors"]["pole"], record["transistors"]["gain"]
    points = np.geomspace(10, model.CLOCK_HZ / 2, 9)
    fitted = gain * (1 - pole) / (1 - pole * np.exp(-2j * np.pi * points / model.CLOCK_HZ))
    at_points = model.ideal_response(points)

    figure, (magnitude, deviation) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), sharex=True,
                                                  gridspec_kw={"height_ratios": [2, 1]})
    magnitude.semilogx(frequency, 20 * np.log10(np.abs(response)), "-", color="tab:blue", label="model about VCM")
    magnitude.semilogx(frequency, 20 * np.log10(np.abs(reference)), "--", color="gray", label="ideal H(z), pole 20/21")
    magnitude.semilogx(points, 20 * np.log10(np.abs(fitted)), "o", color="tab:red", markersize=4,
                       label="transistors' step fit (gain and pole)")
    magnitude.set_ylabel("|H| (dB)")
    magnitude.set_title(f"Model frequency response\n{run_label(record)}", fontsize=8)
    magnitude.legend(fontsize=7)
    magnitude.grid(alpha=0.3, which="both")
    deviation.semilogx(frequency, 20 * np.log10(np.abs(response / reference)), "-", color="tab:blue")
    deviation.semilogx(points, 20 * np.log10(np.abs(fitted / at_points)), "o", color="tab:red", markersize=4)
    if points_path:
        tones, tone_hz, tone_gain = load_points(points_path)
        label = f"transistors' sine runs (seed {tones.get('seed', '?')})"
        magnitude.semilogx(tone_hz, 20 * np.log10(tone_gain), "s", color="black", markersize=4, label=label)
        deviation.semilogx(tone_hz, 20 * np.log10(tone_gain / np.abs(model.ideal_response(tone_hz))), "s",
                           color="black", markersize=4)
        magnitude.legend(fontsize=7)
    deviation.set_xlabel("frequency (Hz)")
    deviation.set_ylabel("against ideal (dB)")
    deviation.grid(alpha=0.3, which="both")
    save(figure, Path(image))


def load_samples(folder):
    """Offsets before and after trim (mV) of every sample of a signoff run of the trim bench."""
    logs = sorted(Path(folder).glob("*_sample_*/command.log"))
    if not logs:
        fail(f"no trim samples under {folder}")
    samples = []
    for log in logs:
        text = log.read_text()
        values = {}
        for name in ("offset_before_mv", "offset_after_signed_mv"):
            found = re.findall(rf"^{name} = ([-+0-9.eE]+)$", text, re.M)
            if len(found) != 1:
                fail(f"{log} gives {len(found)} values of {name}")
            values[name] = float(found[0])
        samples.append((values["offset_before_mv"], values["offset_after_signed_mv"]))
    return np.array(samples)


def trim_figure(parameters, dies_path, image, samples_path=None):
    record, population, holds, tester = load_dies(dies_path)
    tester_parameters = replace(parameters, offset_v=tester["offset_v"], charge_c=tester["charge_c"])
    print(f"trimming {MODEL_DIES} model dies, seed {MODEL_DIES_SEED}; {population_label(record)}", flush=True)
    result = model.trim_dies(tester_parameters, population, MODEL_DIES, np.random.default_rng(MODEL_DIES_SEED), holds)
    readings = np.array([result["after"]] + [result[label] for label, *_ in holds])
    signed = readings[np.argmax(np.abs(readings), axis=0), np.arange(MODEL_DIES)]
    worst = np.abs(signed)
    print(f"before trim: sigma {1e3 * np.std(result['before']):.3f} mV, largest {1e3 * np.max(np.abs(result['before'])):.3f} mV; "
          f"after trim over supply and temperature: largest {1e3 * np.max(worst):.3f} mV, "
          f"{np.mean(worst > 1e-3):.1%} of dies above 1 mV", flush=True)
    figure, axes = plt.subplots(figsize=SIZE)
    bins = np.linspace(-1e3 * np.max(np.abs(result["before"])), 1e3 * np.max(np.abs(result["before"])), 61)
    axes.hist(1e3 * result["before"], bins=bins, color="tab:gray", alpha=0.7, label="before trim (code 32)")
    axes.hist(1e3 * signed, bins=np.linspace(-1.2, 1.2, 49), color="tab:blue", alpha=0.8,
              label="after trim, worst of 1.8 V 27 C and the hold points")
    if samples_path:
        samples = load_samples(samples_path)
        top = axes.get_ylim()[1]
        axes.plot(samples[:, 0], np.full(len(samples), 0.9 * top), "v", color="black", markersize=6,
                  label=f"transistors before trim, {len(samples)} samples of the trim bench")
        axes.plot(samples[:, 1], np.full(len(samples), 0.8 * top), "v", color="tab:red", markersize=6,
                  label="transistors after trim, worst of the five readings")
        print(f"{len(samples)} transistor samples: before {np.min(samples[:, 0]):+.3f} to {np.max(samples[:, 0]):+.3f} mV, "
              f"after {np.min(samples[:, 1]):+.3f} to {np.max(samples[:, 1]):+.3f} mV", flush=True)
    axes.set_xlabel("output offset (mV)")
    axes.set_ylabel("dies")
    caption = population_label(record, joint="\n")
    axes.set_title(f"Offset trim on {MODEL_DIES} model dies, seed {MODEL_DIES_SEED}, make model {record['corner']}\n"
                   f"{caption}", fontsize=8)
    axes.legend(fontsize=7)
    save(figure, Path(image))


def noise_figure(parameters, record, image):
    parts = model.noise_contributors(parameters)
    if "ota_broadband" not in parts:
        fail("the parameters hold no OTA noise spectrum")
    names = {"ktc_c2": "kT/C of C2", "ktc_c3": "kT/C of C3", "ota_broadband": "OTA broadband",
             "ota_flicker": "OTA 1/f"}
    labels = [names[key] for key in parts] + ["total"]
    values = [1e6 * np.sqrt(value) for value in parts.values()] + [1e6 * np.sqrt(sum(parts.values()))]
    for label, value in zip(labels, values):
        print(f"{label}: {value:.1f} uV rms", flush=True)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.barh(labels, values, color=["tab:green", "tab:green", "tab:orange", "tab:orange", "tab:blue"])
    axes.set_xlabel("output noise to 128 kHz (uV rms)")
    axes.set_title(f"Model output noise by contributor (an estimate)\n{run_label(record)}, "
                   f"OTA parts from .noise", fontsize=8)
    axes.invert_yaxis()
    save(figure, Path(image))


def main():
    parser = argparse.ArgumentParser(description="Draw the model's figures from a make model run.")
    commands = parser.add_subparsers(dest="command", required=True)
    step = commands.add_parser("step", help="model step over the transistors' samples")
    step.add_argument("record")
    step.add_argument("image")
    every = commands.add_parser("figures", help="frequency response, offset trim and noise contributors")
    every.add_argument("folder", help="a make model folder with parameters.json and dies.json")
    every.add_argument("--points", default=None, help="transistor tone gains to show on the frequency response")
    every.add_argument("--samples", default=None, help="a signoff run folder of the trim bench to mark on the offset trim")
    arguments = parser.parse_args()

    if arguments.command == "step":
        step_figure(Path(arguments.record), arguments.image)
        return
    folder = Path(arguments.folder)
    parameters, record = load_record(folder / "parameters.json")
    frequency_figure(parameters, record, IMAGES / "frequency_response.png", arguments.points)
    trim_figure(parameters, folder / "dies.json", IMAGES / "offset_trim.png", arguments.samples)
    noise_figure(parameters, record, IMAGES / "noise_contributors.png")


if __name__ == "__main__":
    main()
