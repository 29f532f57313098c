"""Trim DAC scale sensitivity."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from impscf import decks, spice

sys.path.insert(0, str(spice.ROOT / "scripts"))
import dac_scale_sensitivity as scale  # noqa: E402


# kit mismatch


def test_kit_constants_are_read():
    print("kit mismatch constants: nfet and pfet threshold, poly body and head")
    constants = scale.kit_constants()
    assert constants["nfet"] == pytest.approx(3.356e-3)
    assert constants["pfet"] == pytest.approx(5.856e-3)
    assert constants["body"] == pytest.approx(2.060e-2)
    assert constants["head"] == pytest.approx(6.300e-2)


def test_missing_kit_constant_fails():
    print("a global parameter file without the pfet constant")
    text = "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03\n"
    with pytest.raises(scale.SensitivityError, match="pfet"):
        scale.kit_constants(text)


def test_threshold_sigma_of_known_devices():
    print("threshold sigma of the core's 7.5/1 nfet and its 5/2 pfet")
    constants = {"nfet": 3.356e-3, "pfet": 5.856e-3}
    shape = (0.008 * 8 + 0.992) * (0.035 * 7 / 7.5 + 0.965) * (0.001 * 56 / 7.5 + 0.999)
    assert scale.mos_sigma_v("nfet", 7.5, 1, constants) == pytest.approx(3.356e-3 * shape / math.sqrt(7.5))
    assert scale.mos_sigma_v("nfet", 7.5, 1, constants) == pytest.approx(1.30e-3, rel=0.02)
    assert scale.mos_sigma_v("pfet", 5, 2, constants) == pytest.approx(1.852e-3, rel=0.01)
    with pytest.raises(scale.SensitivityError):
        scale.mos_sigma_v("res", 1, 1, constants)


# die figures


def ramp(step=0.2e-3, extra=None):
    offsets = step * (np.arange(64) - 32.0)
    if extra:
        for code, shift in extra.items():
            offsets[code:] += shift
    return offsets


def test_die_figures_of_a_straight_dac():
    print("64 equal steps of 0.2 mV at the follower, channel gain 2.1")
    figures = scale.die_figures(ramp(), 2.1)
    assert figures["scale_v"] == pytest.approx(63 * 0.2e-3)
    assert figures["range_down_v"] == pytest.approx(2.1 * 32 * 0.2e-3)
    assert figures["range_up_v"] == pytest.approx(2.1 * 31 * 0.2e-3)
    assert figures["step_max_v"] == pytest.approx(2.1 * 0.2e-3)


def test_largest_step_is_found_in_both_orders():
    print("one wide step at code 48, then at code 15")
    for code in (48, 15):
        figures = scale.die_figures(ramp(extra={code: 0.05e-3}), 2.0)
        assert figures["step_max_v"] == pytest.approx(2.0 * 0.25e-3)
        assert figures["step_max_code"] == code - 1


def test_die_without_every_code_fails():
    print("63 codes, a NaN, and a step that falls")
    with pytest.raises(scale.SensitivityError):
        scale.die_figures(ramp()[:63], 2.0)
    broken = ramp()
    broken[10] = math.nan
    with pytest.raises(scale.SensitivityError):
        scale.die_figures(broken, 2.0)
    with pytest.raises(scale.SensitivityError, match="falls"):
        scale.die_figures(ramp(extra={20: -0.3e-3}), 2.0)


# quadrature


def test_quadrature_counts_repeated_units():
    print("two devices, one standing for 16 units")
    parts = [{"block": "a", "device": "one", "relative": 0.03, "count": 1},
             {"block": "b", "device": "unit", "relative": 0.01, "count": 16}]
    _, blocks, total = scale.by_block(parts)
    assert dict((block, value) for value, block in blocks)["b"] == pytest.approx(0.04)
    assert total == pytest.approx(0.05)


def test_missing_output_fails(tmp_path):
    print("a deck that prints no scale")
    deck = "* empty\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(scale.SensitivityError, match="no figure"):
        scale.run_figures(deck, tmp_path, "empty", ["nominal_low"])


# sensitivity of the resistors that set the step


def test_step_follows_r_b_over_r_t(tmp_path):
    print("R_B bodies up 1 %: scale up about 1 %; R_T bodies up 1 %: scale down about 1 %")
    corner = spice.Corner("tt", 1.8, 27)
    setup = decks.from_corner(corner, tmp_path)
    parts = scale.mismatch_parts(setup, tmp_path, scale.kit_constants())
    chosen = [part for part in parts if part["shift"] == "body"
              and (part["device"].startswith("xbias.xcore.xrb") or part["device"].startswith("xbias.xvtoi.xrt"))]
    for part in chosen:
        part["sigma"] = 0.01
    scale.measure(setup, chosen, corner.vdd, tmp_path)
    r_b = sum(part["relative"] for part in chosen if part["device"].startswith("xbias.xcore.xrb")) / 0.01
    r_t = sum(part["relative"] for part in chosen if part["device"].startswith("xbias.xvtoi.xrt")) / 0.01
    print(f"d ln(scale) / d ln(R body): R_B {r_b:+.3f}, R_T {r_t:+.3f}")
    assert 0.8 < r_b < 1.2
    assert -1.2 < r_t < -0.8

