import sys

import numpy as np
import pytest

from impscf import spice

sys.path.insert(0, str(spice.ROOT / "scripts"))

import phase_loads  # noqa: E402


def test_charge_of_a_known_capacitor():
    print("a 10 fF load swung to 1.8 V in 1 ns draws 18 fC")
    time = np.linspace(0, 20e-9, 2001)
    voltage = np.clip((time - 5e-9) / 1e-9, 0, 1) * 1.8
    current = -10e-15 * np.gradient(voltage, time)
    assert phase_loads.swing_charge(time, current, 4e-9, 15e-9) == pytest.approx(18e-15, rel=1e-3)
    assert phase_loads.swing_charge(time, -current, 4e-9, 15e-9) == pytest.approx(-18e-15, rel=1e-3)


def test_window_without_points_fails():
    print("a window that holds too few points is refused")
    time = np.linspace(0, 20e-9, 21)
    with pytest.raises(ValueError):
        phase_loads.swing_charge(time, np.zeros_like(time), 4e-9, 6e-9)
