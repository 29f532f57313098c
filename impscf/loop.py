"""Loop gain from Middlebrook's double injection."""

import os
import re
from pathlib import Path

import numpy as np

from impscf import measure

OPERATING_POINT_LIMIT_MV = 20.0


def double_injection(va, vb, current_through_probe):
    """Return ratio T from a voltage run (va, vb across the probe) and a unit-current run.

    The probe runs from the driver side a to the load side b; the current run injects
    one unit into b, so the load takes current_through_probe + 1.
    """
    voltage_ratio = -va / vb
    current_ratio = -current_through_probe / (current_through_probe + 1)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def read_loop(path):
    path = Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"missing loop data {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 12 or data.shape[0] < 20:
        raise measure.MeasurementError(f"{path}: expected 12 columns, found {data.shape}")
    frequency = data[:, 0]
    va = data[:, 1] + 1j * data[:, 3]
    vb = data[:, 5] + 1j * data[:, 7]
    current = data[:, 9] + 1j * data[:, 11]
    return frequency, double_injection(va, vb, current)


def post():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = (folder / "run.log").read_text()
    match = re.search(r"^vout_op_mv = ([-+0-9.eE]+)", log, re.M)
    if not match:
        raise measure.MeasurementError("the run log gives no operating point")
    offset_mv = float(match[1])
    if abs(offset_mv) > OPERATING_POINT_LIMIT_MV:
        raise measure.MeasurementError(f"VOUT sits {offset_mv:+.1f} mV from VCM at the operating point, "
                                       f"more than {OPERATING_POINT_LIMIT_MV:g} mV: the loop is not biased as in use")
    frequency, gain = read_loop(folder / "loop.txt")
    margin, unity = measure.phase_margin(frequency, gain)
    print(f"pm_deg = {margin:.4g}")
    print(f"ugf_hz = {unity:.4g}")
    print(f"dc_gain_db = {20 * np.log10(abs(gain[0])):.4g}")
