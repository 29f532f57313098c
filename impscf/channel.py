"""Figures of the whole channel from its transient records."""

import os
import re
from pathlib import Path

import numpy as np

from impscf import measure

VCM_V = 0.9
SINE_CYCLES = 128
SETTLING_POLE = 20 / 21


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file: time, then each vector (time repeated between them)."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"missing waveform file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns or data.shape[0] < 10:
        raise measure.MeasurementError(f"{path}: expected {2 * columns} columns and many rows, "
                                       f"found {data.shape}")
    time = data[:, 0]
    keep = np.concatenate(([True], np.diff(time) > 0))
    return time[keep], [data[keep, 2 * k + 1] for k in range(columns)]


def read_settings(log_text, names):
    settings = {}
    for name in names:
        match = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", log_text, re.M)
        if not match:
            raise measure.MeasurementError(f"the run log does not give {name}")
        settings[name] = float(match[1])
    return settings


# VIN at the sample instants scatters by about 6 uV from cycle to cycle, as the time points
# fall on either side of the instant. The level after the step is therefore averaged over
# every cycle from the 10th after the step, where a mean of the last 10 moved the gain by 1e-5.
STEP_INPUT_SETTLE_CYCLES = 10
STEP_IDD_CYCLES = 28


def step_figures(folder, log_text):
    settings = read_settings(log_text, ["clock_delay_s", "cycles_before", "cycles_after"])
    time, (vout, vin, supply) = read_wrdata(Path(folder) / "step.txt", 3)
    delay = settings["clock_delay_s"]
    before = int(settings["cycles_before"])
    after = int(settings["cycles_after"])
    if before < STEP_IDD_CYCLES + 2 or after < STEP_INPUT_SETTLE_CYCLES + 10:
        raise measure.MeasurementError(f"{before} cycles before and {after} after the step are too few to read")

    # output levels and pole, input levels
    instants_before = measure.sample_instants(0, before, delay)
    instants_after = measure.sample_instants(before + 1, after, delay)
    out_before = measure.sample(time, vout, instants_before, "vout")
    out_after = measure.sample(time, vout, instants_after, "vout")
    in_before = float(np.mean(measure.sample(time, vin, instants_before[-10:], "vin")))
    in_after = float(np.mean(measure.sample(time, vin, instants_after[STEP_INPUT_SETTLE_CYCLES:], "vin")))
    result = measure.step_response(out_before, out_after, in_before, in_after)

    # supply current over the cycles just ahead of the step
    idd = measure.average_over_cycles(time, -supply, delay + (before - STEP_IDD_CYCLES - 2) * measure.PERIOD_S,
                                      STEP_IDD_CYCLES)
    return {"gain": result["gain"], "f_corner_hz": result["f_corner_hz"],
            "offset_mv": (result["level_before"] - in_before) * 1e3, "idd_ua": idd * 1e6,
            "fit_rms_uv": result["fit_rms"] * 1e6}


def sine_figures(folder, log_text):
    settings = read_settings(log_text, ["clock_delay_s", "settle_cycles", "measure_cycles"])
    time, (vout, vin) = read_wrdata(Path(folder) / "sine.txt", 2)
    first = int(settings["settle_cycles"])
    count = int(settings["measure_cycles"])
    instants = measure.sample_instants(first, count, settings["clock_delay_s"])
    out = measure.sample(time, vout, instants, "vout")
    source = measure.sample(time, vin, instants, "vin")
    return {"gain_2k": measure.gain_at_tone(source, out, SINE_CYCLES, settling_pole=SETTLING_POLE)}


def post(kind):
    """Entry for a bench's post script: reads $SIGNOFF_DIR and prints figures."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    if not log.is_file():
        raise measure.MeasurementError(f"missing run log {log}")
    figures = {"step": step_figures, "sine": sine_figures}[kind](folder, log.read_text())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return figures
