"""Output noise estimate against closed forms."""

import numpy as np
import pytest
from scipy.signal import lfilter

from impscf import noise

S0 = (25e-9) ** 2
FLICKER = (1e-6) ** 2


def pole_shaped(freq, corner):
    return 1.0 / (1.0 + (freq / corner) ** 2)


def band_power(corner, lowest, highest):
    """Integral of pole_shaped() from lowest to highest."""
    return corner * (np.arctan(highest / corner) - np.arctan(lowest / corner))


def flicker_band_power(corner, lowest):
    """Integral of pole_shaped() / f from lowest to infinity."""
    return 0.5 * np.log(1 + (corner / lowest) ** 2)


def white_mean_square_gain(c2=noise.C2, c3=noise.C3, ca=noise.CA):
    """Sum of the squared impulse response of the offset path."""
    pole = ca / (ca + c3)
    first = (ca + c2 + c3) / (ca + c3)
    rest = ((ca + c2 + c3) * pole - ca) / (ca + c3)
    return first**2 + rest**2 / (1 - pole**2)


# offset path


def test_offset_gain_is_two_at_dc_and_near_one_at_nyquist():
    gain = noise.offset_gain([0.0, noise.FS / 2])
    assert gain[0] == pytest.approx(2.0, rel=1e-12)
    assert gain[1] == pytest.approx(8.4 / 8.2, rel=1e-12)


def test_offset_gain_matches_difference_equation():
    # Drive the charge balance of phase 1 with a constant and with a sine
    numerator = [noise.CA + noise.C2 + noise.C3, -noise.CA]
    denominator = [noise.CA + noise.C3, -noise.CA]
    samples = np.arange(20000)
    assert lfilter(numerator, denominator, np.ones(samples.size))[-1] == pytest.approx(2.0, rel=1e-9)

    for freq in (1e3, 50e3):
        drive = np.sin(2 * np.pi * freq / noise.FS * samples)
        response = lfilter(numerator, denominator, drive)[10000:]
        assert np.max(np.abs(response)) == pytest.approx(noise.offset_gain(freq), rel=2e-3)


# white and flicker densities


def test_low_frequency_noise_sees_gain_of_two():
    freq = np.geomspace(1e-3, 1e9, 241)
    corner = 5.0
    power = noise.sampled_output_power(freq, S0 * pole_shaped(freq, corner))
    expected = 4 * S0 * band_power(corner, freq[0], freq[-1])
    assert power == pytest.approx(expected, rel=5e-3)


def test_flicker_noise_sees_gain_of_two():
    freq = np.geomspace(1.0, 1e9, 181)
    corner = 5.0
    power = noise.sampled_output_power(freq, FLICKER / freq * pole_shaped(freq, corner))
    assert power == pytest.approx(4 * FLICKER * flicker_band_power(corner, freq[0]), rel=5e-3)


def test_white_noise_folds_into_nyquist_band():
    freq = np.geomspace(1.0, 1e9, 181)
    corner = 3e6
    grid, folded = noise.fold(freq, S0 * pole_shaped(freq, corner))
    total = np.trapezoid(folded, grid)
    assert grid[0] == pytest.approx(1.0) and grid[-1] == pytest.approx(noise.FS / 2)
    assert total == pytest.approx(S0 * band_power(corner, 0.0, freq[-1]), rel=5e-3)

    # Folded white noise is flat, so the output sees the mean-square gain of the offset path
    assert np.ptp(folded) / np.mean(folded) < 0.01
    power = noise.sampled_output_power(freq, S0 * pole_shaped(freq, corner))
    assert power == pytest.approx(total * white_mean_square_gain(), rel=5e-3)


def test_folding_keeps_flicker_power():
    freq = np.geomspace(1.0, 1e9, 181)
    corner = 3e6
    grid, folded = noise.fold(freq, FLICKER / freq * pole_shaped(freq, corner))
    assert np.trapezoid(folded, grid) == pytest.approx(FLICKER * flicker_band_power(corner, 1.0), rel=5e-3)


def test_estimate_splits_parts_and_adds_them_as_powers():
    freq = np.geomspace(1.0, 1e9, 181)
    white = S0 * pole_shaped(freq, 3e6)
    flicker = FLICKER / freq * pole_shaped(freq, 3e6)
    parts = noise.estimate(freq, white + flicker, flicker, 85.0)

    ota = np.sqrt(S0 * band_power(3e6, 0.0, freq[-1]) * white_mean_square_gain())
    assert parts["ota"] == pytest.approx(ota, rel=1e-2)
    assert parts["flicker"] > 0.5 * np.sqrt(4 * FLICKER * np.log(noise.FS / 2))
    assert parts["ktc"] == pytest.approx(np.sqrt(noise.ktc_power(85.0)), rel=1e-12)
    assert parts["out"] ** 2 == pytest.approx(parts["ota"] ** 2 + parts["flicker"] ** 2 + parts["ktc"] ** 2, rel=1e-9)


# sampled kT/C


def test_ktc_closed_form_for_equal_capacitors():
    kt = noise.BOLTZMANN * (85.0 + noise.KELVIN)
    power = noise.ktc_power(85.0)
    assert power == pytest.approx(4 * kt / (41 * 200e-15), rel=1e-12)
    assert np.sqrt(power) == pytest.approx(49.1e-6, abs=0.2e-6)
    assert noise.ktc_power(85.0, c2=400e-15, c3=400e-15, ca=8e-12) == pytest.approx(power / 2, rel=1e-12)


@pytest.mark.parametrize("c2, c3", [(200e-15, 200e-15), (300e-15, 150e-15), (150e-15, 300e-15)])
def test_ktc_matches_difference_equation(c2, c3):
    kt = noise.BOLTZMANN * (27.0 + noise.KELVIN)
    charge = np.random.default_rng(7).normal(0.0, np.sqrt(2 * kt * (c2 + c3)), 2_000_000)
    output = lfilter([-1.0 / (noise.CA + c3)], [1.0, -noise.CA / (noise.CA + c3)], charge)[1000:]
    assert np.var(output) == pytest.approx(noise.ktc_power(27.0, c2=c2, c3=c3), rel=0.03)


# garbled input


GOOD_FREQ = np.geomspace(1.0, 1e9, 181)
GOOD_DENSITY = S0 * pole_shaped(GOOD_FREQ, 3e6)


@pytest.mark.parametrize(
    "freq, density",
    [
        (np.array([]), np.array([])),
        (GOOD_FREQ[:1], GOOD_DENSITY[:1]),
        (GOOD_FREQ, GOOD_DENSITY[:-1]),
        (GOOD_FREQ, np.where(np.arange(GOOD_FREQ.size) == 50, np.nan, GOOD_DENSITY)),
        (np.where(np.arange(GOOD_FREQ.size) == 50, np.inf, GOOD_FREQ), GOOD_DENSITY),
        (GOOD_FREQ[::-1], GOOD_DENSITY),
        (np.where(np.arange(GOOD_FREQ.size) == 50, GOOD_FREQ[49], GOOD_FREQ), GOOD_DENSITY),
        (GOOD_FREQ, -GOOD_DENSITY),
        (GOOD_FREQ, np.where(np.arange(GOOD_FREQ.size) == 50, 0.0, GOOD_DENSITY)),
        (np.concatenate([[0.0], GOOD_FREQ[1:]]), GOOD_DENSITY),
        (GOOD_FREQ[:90], GOOD_DENSITY[:90]),
        (GOOD_FREQ[120:], GOOD_DENSITY[120:]),
    ],
    ids=[
        "empty",
        "one point",
        "length mismatch",
        "nan density",
        "infinite frequency",
        "decreasing",
        "repeated frequency",
        "negative",
        "zero",
        "zero frequency",
        "ends below nyquist",
        "starts above nyquist",
    ],
)
def test_garbled_spectrum_raises(freq, density):
    with pytest.raises(noise.SpectrumError):
        noise.sampled_output_power(freq, density)


def test_spectrum_that_has_not_rolled_off_raises():
    freq = np.geomspace(1.0, 10e6, 141)
    with pytest.raises(noise.SpectrumError, match="extend the spectrum"):
        noise.fold(freq, np.full(freq.size, S0))


def test_bad_flicker_or_temperature_raises():
    with pytest.raises(noise.SpectrumError):
        noise.estimate(GOOD_FREQ, GOOD_DENSITY, 2 * GOOD_DENSITY, 27.0)
    with pytest.raises(noise.SpectrumError):
        noise.estimate(GOOD_FREQ, GOOD_DENSITY, np.full(GOOD_FREQ.size, np.nan), 27.0)
    with pytest.raises(noise.SpectrumError):
        noise.estimate(GOOD_FREQ, GOOD_DENSITY, GOOD_DENSITY[:-1], 27.0)
    with pytest.raises(noise.SpectrumError):
        noise.ktc_power(float("nan"))
    with pytest.raises(noise.SpectrumError):
        noise.ktc_power(-300.0)
