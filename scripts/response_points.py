#!/usr/bin/env python3
# Transistor points of the frequency response
import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from impscf import channel, cli, decks, measure, spice  # noqa: E402

# tone frequency and the clock cycles that one of its periods spans
TONES = {1000.0: 256, 2000.0: 128, 4000.0: 64, 8000.0: 32, 16000.0: 16}
SETTLE_CYCLES = 128
AMPLITUDE_V = 0.2
PARALLEL_RUNS = 3


def tone_deck(setup, frequency, measured):
    stop = decks.CLOCK_DELAY_S + (SETTLE_CYCLES + measured + 1) * decks.PERIOD_S
    vin = f"VINSRC vin_src 0 SIN({decks.VCM_V} {AMPLITUDE_V} {frequency:g} {decks.CLOCK_DELAY_S})"
    return decks.sampled_transient(setup, vin, stop, f"impscf {frequency:g} Hz sine", "tone.txt")


def gain_at(setup, frequency):
    """Gain magnitude at one tone from the samples at the end of phase 1."""
    period_cycles = TONES[frequency]
    measured = max(period_cycles, 128)
    folder = setup.folder / f"tone_{frequency:g}hz"
    spice.run(tone_deck(setup, frequency, measured), workdir=folder, keep="tone.sp")
    time, (vout, vin) = channel.read_wrdata(folder / "tone.txt", 2)
    instants = measure.sample_instants(SETTLE_CYCLES, measured, decks.CLOCK_DELAY_S)
    out = measure.sample(time, vout, instants, "vout")
    source = measure.sample(time, vin, instants, "vin")
    return measure.gain_at_tone(source, out, period_cycles)


def main():
    parser = argparse.ArgumentParser(description="Gain of the extracted channel at a few tones.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", default="1")
    arguments = parser.parse_args()

    corner = cli.corner_from(arguments.corner)
    seed = cli.whole_number(arguments.seed, "SEED")
    folder = ROOT / "build" / "response" / arguments.corner
    try:
        setup = decks.from_corner(corner, folder, seed, extracted=True)
    except (FileNotFoundError, ValueError) as error:
        cli.fail(str(error))

    # run the tones a few at a time, each ngspice on one thread
    print(f"running {len(TONES)} tones on the {setup.source} at {corner}, seed {seed}", flush=True)
    with ProcessPoolExecutor(PARALLEL_RUNS) as pool:
        futures = {frequency: pool.submit(gain_at, setup, frequency) for frequency in TONES}
        points = []
        for frequency, future in futures.items():
            gain = future.result()
            print(f"{frequency:g} Hz: gain {gain:.5f}", flush=True)
            points.append({"hz": frequency, "gain": gain})

    result = {"corner": str(corner), "seed": seed, "source": setup.source, "points": points}
    (folder / "points.json").write_text(json.dumps(result, indent=1) + "\n")
    print(f"wrote {folder / 'points.json'}")


if __name__ == "__main__":
    main()
