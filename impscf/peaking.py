"""Closed-loop peaking of the phase-1 loop."""

import os
import re
from pathlib import Path

import numpy as np

from impscf import measure

REFERENCE_HZ = 1e3
OPERATING_POINT_LIMIT_MV = 20.0


def peaking_db(frequency, response, reference_hz=REFERENCE_HZ):
    """Largest gain above reference_hz over the gain at reference_hz, in dB."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response, dtype=complex))
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or frequency.size < 20:
        raise measure.MeasurementError("the response needs one frequency a point and at least 20 points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise measure.MeasurementError("the response is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise measure.MeasurementError("the frequencies do not increase")
    if not frequency[0] <= reference_hz < frequency[-1]:
        raise measure.MeasurementError(f"{reference_hz:g} Hz lies outside the sweep")
    reference = np.interp(np.log(reference_hz), np.log(frequency), magnitude)
    if reference <= 0:
        raise measure.MeasurementError("the response is zero at the reference frequency")
    above = magnitude[frequency >= reference_hz]
    return 20 * np.log10(max(above.max(), reference) / reference)


def read_response(path):
    """VOUT over VCM from the bench's wrdata file of both nodes, real and imaginary."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"missing response data {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise measure.MeasurementError(f"{path}: {error}") from error
    if data.shape[1] != 8 or data.shape[0] < 20:
        raise measure.MeasurementError(f"{path}: expected 8 columns, found {data.shape}")
    vout = data[:, 1] + 1j * data[:, 3]
    vcm = data[:, 5] + 1j * data[:, 7]
    if np.any(np.abs(vcm) == 0):
        raise measure.MeasurementError(f"{path}: VCM carries no signal")
    return data[:, 0], vout / vcm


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
    frequency, response = read_response(folder / "peaking.txt")
    low = np.abs(response[np.argmin(np.abs(frequency - REFERENCE_HZ))])
    print(f"peaking_db = {peaking_db(frequency, response):.4g}")
    print(f"closed_loop_gain = {low:.5g}")
