"""Phase timing measurements on made-up waveforms."""

import numpy as np
import pytest

from impscf import clock

VDD = 1.8
PERIOD = 4e-6


def square(time, rise, fall, edge=1e-9):
    """One pulse a period, high from rise to fall, with linear edges."""
    phase = np.mod(time, PERIOD)
    up = np.clip((phase - rise) / edge, 0, 1)
    down = np.clip((phase - fall) / edge, 0, 1)
    return VDD * (up - down)


TIME = np.arange(0, 3 * PERIOD, 0.1e-9)


def test_gap_between_sides():
    phase1 = square(TIME, 10e-9, 2.0e-6)
    phase1_delayed = square(TIME, 12e-9, 2.004e-6)
    phase2 = square(TIME, 2.010e-6, 3.99e-6)
    gap = clock.gaps(TIME, [phase1, phase1_delayed], [phase2], VDD, PERIOD)
    assert gap == pytest.approx(6e-9, abs=0.05e-9)


def test_gap_picks_the_latest_fall_in_both_orders():
    early = square(TIME, 10e-9, 2.000e-6)
    late = square(TIME, 12e-9, 2.004e-6)
    phase2 = square(TIME, 2.010e-6, 3.99e-6)
    assert clock.gaps(TIME, [early, late], [phase2], VDD, PERIOD) == pytest.approx(
        clock.gaps(TIME, [late, early], [phase2], VDD, PERIOD))


def test_overlap_is_negative():
    phase1 = square(TIME, 10e-9, 2.005e-6)
    phase2 = square(TIME, 2.002e-6, 3.99e-6)
    assert clock.gaps(TIME, [phase1], [phase2], VDD, PERIOD) == pytest.approx(-3e-9, abs=0.05e-9)


def test_edge_time_is_ten_to_ninety():
    wave = square(TIME, 10e-9, 2.0e-6, edge=2.5e-9)
    assert clock.edge_time(TIME, wave, VDD) == pytest.approx(2e-9, abs=0.05e-9)


def test_fall_lead_sign():
    early = square(TIME, 10e-9, 2.000e-6)
    late = square(TIME, 12e-9, 2.0015e-6)
    assert clock.fall_lead(TIME, early, late, VDD) == pytest.approx(1.5e-9, abs=0.05e-9)
    with pytest.raises(ValueError):
        clock.fall_lead(TIME[:20000], late[:20000], early[:20000] * 0, VDD)


def test_flat_wave_fails():
    with pytest.raises(ValueError):
        clock.edge_time(TIME, np.zeros_like(TIME), VDD)
    with pytest.raises(ValueError):
        clock.crossings(TIME, TIME[:-1], 0.9, True)
