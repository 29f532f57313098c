import math

import numpy as np
import pytest

from impscf import measure, peaking


def second_order(damping, natural_hz=2e6, gain=1.05):
    frequency = np.logspace(2, 9, 281)
    s = 2j * np.pi * frequency
    wn = 2 * np.pi * natural_hz
    return frequency, gain / (1 + 2 * damping * s / wn + (s / wn) ** 2)


def margin_damping(margin_deg):
    phi = math.radians(margin_deg)
    return math.sqrt(math.sin(phi) ** 2 / (4 * math.cos(phi)))


def test_sixty_degrees_peaks_by_0p28_db():
    frequency, response = second_order(margin_damping(60))
    assert peaking.peaking_db(frequency, response) == pytest.approx(0.280, abs=0.003)


def test_known_damping_peaks_as_computed():
    damping = 0.3
    expected = -20 * math.log10(2 * damping * math.sqrt(1 - damping ** 2))
    frequency, response = second_order(damping)
    assert peaking.peaking_db(frequency, response) == pytest.approx(expected, abs=0.02)


def test_no_peak_reads_zero():
    frequency, response = second_order(1.0)
    assert peaking.peaking_db(frequency, response) == pytest.approx(0.0, abs=1e-6)


def test_peak_is_found_early_or_late():
    early_f, early = second_order(0.4, natural_hz=1e5)
    late_f, late = second_order(0.4, natural_hz=1e8)
    assert peaking.peaking_db(early_f, early) == pytest.approx(peaking.peaking_db(late_f, late), abs=0.02)
    assert peaking.peaking_db(early_f, early) > 2.0


def test_gain_scale_does_not_count_as_peaking():
    frequency, response = second_order(0.5, gain=2.0)
    _, unit = second_order(0.5, gain=1.0)
    assert peaking.peaking_db(frequency, response) == pytest.approx(peaking.peaking_db(frequency, unit), abs=1e-9)


def test_garbled_or_short_response_fails():
    frequency, response = second_order(0.5)
    with pytest.raises(measure.MeasurementError):
        peaking.peaking_db(frequency[:10], response[:10])
    broken = response.copy()
    broken[40] = np.nan
    with pytest.raises(measure.MeasurementError):
        peaking.peaking_db(frequency, broken)
    with pytest.raises(measure.MeasurementError):
        peaking.peaking_db(frequency[::-1], response[::-1])
    with pytest.raises(measure.MeasurementError):
        peaking.peaking_db(frequency, response, reference_hz=10.0)


def test_read_response_divides_by_vcm(tmp_path):
    frequency, response = second_order(0.5)
    vcm = 0.5 * np.exp(0.3j) * np.ones_like(response)
    vout = response * vcm
    columns = [frequency, vout.real, frequency, vout.imag, frequency, vcm.real, frequency, vcm.imag]
    path = tmp_path / "peaking.txt"
    np.savetxt(path, np.column_stack(columns))
    read_frequency, read = peaking.read_response(path)
    assert np.allclose(read_frequency, frequency)
    assert np.allclose(read, response)


def test_read_response_missing_or_garbled_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        peaking.read_response(tmp_path / "absent.txt")
    path = tmp_path / "peaking.txt"
    path.write_text("1 2 3\n4 5 6\n")
    with pytest.raises(measure.MeasurementError):
        peaking.read_response(path)
    path.write_text("1 2 x 4 5 6 7 8\n" * 30)
    with pytest.raises(measure.MeasurementError):
        peaking.read_response(path)
