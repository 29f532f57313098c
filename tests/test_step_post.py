import numpy as np
import pytest

from impscf import channel, measure

DELAY = 1e-6
POLE = 20 / 21


def write_step(folder, before=30, after=60, gain=-1.0, scatter=6e-6, settling=None):
    """A step record sampled 16 times a cycle, VOUT settling with POLE after a 0.3 V step on VIN."""
    cycles = before + after + 1
    time = DELAY + np.arange(cycles * 16 + 1) * measure.PERIOD_S / 16
    cycle = np.floor((time - DELAY) / measure.PERIOD_S - 0.25).astype(int)
    settled_out = 0.9 + 2e-4 + gain * 0.3
    vout = np.where(cycle < before, 0.9 + 2e-4,
                    settled_out + (0.9 + 2e-4 - settled_out) * POLE ** np.clip(cycle - before, 0, None))
    vin = np.where(cycle < before, 0.9, 1.2 + (settling or 0.0) * 0.5 ** np.clip(cycle - before, 0, None))
    vin = vin + scatter * np.where(cycle % 2 == 0, 1.0, -1.0)
    supply = np.full(time.size, -43.5e-6)
    np.savetxt(folder / "step.txt", np.column_stack((time, vout, time, vin, time, supply)))
    return f" clock_delay_s = {DELAY}\n cycles_before = {before}\n cycles_after = {after}\n"


def test_step_reads_gain_pole_and_current(tmp_path):
    print("a -1 step with 6 uV of input scatter reads within 1e-6")
    figures = channel.step_figures(tmp_path, write_step(tmp_path))
    assert figures["gain"] == pytest.approx(-1.0, abs=1e-6)
    assert figures["f_corner_hz"] == pytest.approx(measure.pole_to_hz(POLE), abs=0.01)
    assert figures["offset_mv"] == pytest.approx(0.2, abs=1e-4)
    assert figures["idd_ua"] == pytest.approx(43.5, abs=1e-6)


def test_step_sees_the_sign_and_size_of_the_gain(tmp_path):
    print("gains of +1 and -0.5 read as such")
    assert channel.step_figures(tmp_path, write_step(tmp_path, gain=1.0))["gain"] == pytest.approx(1.0, abs=1e-6)
    assert channel.step_figures(tmp_path, write_step(tmp_path, gain=-0.5))["gain"] == pytest.approx(-0.5, abs=1e-6)


def test_input_level_waits_out_the_edge(tmp_path):
    print("a 1 mV input edge that halves each cycle is left out of the level")
    figures = channel.step_figures(tmp_path, write_step(tmp_path, settling=1e-3))
    assert figures["gain"] == pytest.approx(-1.0, abs=1e-6)


def test_short_or_missing_record_fails(tmp_path):
    print("too few cycles and a missing record are refused")
    with pytest.raises(measure.MeasurementError):
        channel.step_figures(tmp_path, write_step(tmp_path, before=20))
    with pytest.raises(measure.MeasurementError):
        channel.step_figures(tmp_path / "nothing", " clock_delay_s = 1e-6\n cycles_before = 30\n cycles_after = 60\n")
    with pytest.raises(measure.MeasurementError):
        channel.step_figures(tmp_path, " clock_delay_s = 1e-6\n cycles_before = 30\n")
