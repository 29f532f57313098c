#!/usr/bin/env python3
# step bench figures
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from impscf import channel, measure

# VIN at the sample instants scatters by about 6 uV from cycle to cycle, as the time points
# fall on either side of the instant. The level after the step is therefore averaged over
# every cycle from the 10th after the step, where a mean of the last 10 moved the gain by 1e-5.
INPUT_SETTLE_CYCLES = 10
IDD_CYCLES = 28


def step_figures(folder, log_text):
    settings = channel.read_settings(log_text, ["clock_delay_s", "cycles_before", "cycles_after"])
    time, (vout, vin, supply) = channel.read_wrdata(Path(folder) / "step.txt", 3)
    delay = settings["clock_delay_s"]
    before = int(settings["cycles_before"])
    after = int(settings["cycles_after"])
    if before < IDD_CYCLES + 2 or after < INPUT_SETTLE_CYCLES + 10:
        raise measure.MeasurementError(f"{before} cycles before and {after} after the step are too few to read")

    # output levels and pole, input levels
    instants_before = measure.sample_instants(0, before, delay)
    instants_after = measure.sample_instants(before + 1, after, delay)
    out_before = measure.sample(time, vout, instants_before, "vout")
    out_after = measure.sample(time, vout, instants_after, "vout")
    in_before = float(np.mean(measure.sample(time, vin, instants_before[-10:], "vin")))
    in_after = float(np.mean(measure.sample(time, vin, instants_after[INPUT_SETTLE_CYCLES:], "vin")))
    result = measure.step_response(out_before, out_after, in_before, in_after)

    # supply current over the cycles just ahead of the step
    idd = measure.average_over_cycles(time, -supply, delay + (before - IDD_CYCLES - 2) * measure.PERIOD_S,
                                      IDD_CYCLES)
    return {"gain": result["gain"], "f_corner_hz": result["f_corner_hz"],
            "offset_mv": (result["level_before"] - in_before) * 1e3, "idd_ua": idd * 1e6,
            "fit_rms_uv": result["fit_rms"] * 1e6}


if __name__ == "__main__":
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    if not log.is_file():
        raise SystemExit(f"error: missing run log {log}")
    try:
        figures = step_figures(folder, log.read_text())
    except measure.MeasurementError as error:
        raise SystemExit(f"error: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
