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


# ngspice raw file


def raw_text(names, rows, flags="real"):
    lines = [
        "Title: * noise",
        "Plotname: Noise Spectral Density Curves",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(rows)}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


MOS = "onoise.m.xota.xm1a.msky130_fd_pr__nfet_01v8"
RES = "onoise_r.xbias.xcore.xrb.rbody"
SWITCH = "onoise.m.xsc.xs3n.msky130_fd_pr__nfet_01v8_lvt"


def noise_rows(resistor=3e-9):
    """Densities in V/rtHz at 1 Hz and 1 MHz: MOS 1/f and white, a resistor, a switch."""
    rows = []
    for freq, mos_flicker in ((1.0, 40e-9), (1e6, 0.04e-9)):
        mos_white, switch = 10e-9, 2e-9
        mos = np.hypot(mos_flicker, mos_white)
        total = np.sqrt(mos**2 + resistor**2 + switch**2)
        rows.append([freq, total / 1.1, mos, mos_flicker, mos_white, resistor, resistor, 0.0, switch, total])
    return rows


NOISE_NAMES = [
    "frequency", "inoise_spectrum", MOS, MOS + ".1overf", MOS + ".id", RES, RES + "_thermal", RES + "_1overf",
    SWITCH, "onoise_spectrum",
]


def test_raw_file_splits_devices_and_flicker(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(NOISE_NAMES, noise_rows()))
    vectors = noise.read_raw(path)
    assert vectors["frequency"] == pytest.approx([1.0, 1e6])

    devices = noise.device_densities(vectors)
    assert sorted(devices) == sorted(name[len("onoise_"):] for name in (MOS, RES, SWITCH))
    total, flicker = devices[MOS[len("onoise_"):]]
    assert total == pytest.approx([(40e-9) ** 2 + (10e-9) ** 2, (0.04e-9) ** 2 + (10e-9) ** 2], rel=1e-9)
    assert flicker == pytest.approx([(40e-9) ** 2, (0.04e-9) ** 2], rel=1e-9)
    assert devices[RES[len("onoise_"):]][1] == pytest.approx([0.0, 0.0])
    assert [noise.instance_of(name) for name in sorted(devices)] == ["xota", "xsc", "xbias"]
    assert noise.silent_resistors(devices) == []


def test_silent_resistor_is_found(tmp_path):
    rows = noise_rows(resistor=0.0)
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(NOISE_NAMES, rows))
    devices = noise.device_densities(noise.read_raw(path))
    assert noise.silent_resistors(devices) == [RES[len("onoise_"):]]


def test_missing_raw_file_raises(tmp_path):
    with pytest.raises(noise.SpectrumError, match="missing"):
        noise.read_raw(tmp_path / "noise.raw")


@pytest.mark.parametrize(
    "garble",
    [
        lambda text: text.replace("Values:\n", ""),
        lambda text: text.replace("No. Points: 2", "No. Points: 3"),
        lambda text: text.replace("No. Variables: 10", "No. Variables: 9"),
        lambda text: text.rsplit("\n", 2)[0] + "\n",
        lambda text: text.replace("1.000000000000000e-08", "1.0e-0x", 1),
        lambda text: text.replace("Flags: real", "Flags: complex"),
        lambda text: text.replace(" 1\t", " 0\t"),
        lambda text: "",
    ],
    ids=["no values", "points", "variables", "truncated", "not a number", "complex", "order", "empty"],
)
def test_garbled_raw_file_raises(tmp_path, garble):
    path = tmp_path / "noise.raw"
    path.write_text(garble(raw_text(NOISE_NAMES, noise_rows())))
    with pytest.raises(noise.SpectrumError):
        noise.device_densities(noise.read_raw(path))


def test_devices_that_miss_part_of_the_output_raise(tmp_path):
    rows = noise_rows()
    for row in rows:
        row[-1] *= 1.5
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(NOISE_NAMES, rows))
    with pytest.raises(noise.SpectrumError, match="add up"):
        noise.device_densities(noise.read_raw(path))


def test_raw_file_without_devices_raises(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(["frequency", "inoise_spectrum", "onoise_spectrum"], [[1.0, 1e-9, 1e-9], [2.0, 1e-9, 1e-9]]))
    with pytest.raises(noise.SpectrumError, match="per-device"):
        noise.device_densities(noise.read_raw(path))


# capacitor array


SC_CELL = """* switched-capacitor network
.subckt impscf_sc VIN VCM VX VOUT P1 VDD VSS
XC2_r3c4 b a2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XC3_r3c5 b a3 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XC3_r4c4 a3 b sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XC2_r4c5 b a2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCA_r1c2 VX VOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCA_r1c3 VX VOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XSP_r1c1 VCM VCM sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
CW_b b VSS 7.5f
.ends impscf_sc
"""


def test_array_capacitors_are_found_by_their_plates():
    units = noise.array_capacitors(SC_CELL)
    assert units == {
        "C2": ["xc2_r3c4", "xc2_r4c5"],
        "C3": ["xc3_r3c5", "xc3_r4c4"],
        "CA": ["xca_r1c2", "xca_r1c3"],
    }


def test_array_without_a_part_or_cell_raises():
    with pytest.raises(noise.SpectrumError, match="C3"):
        noise.array_capacitors(SC_CELL.replace(" a3 ", " a4 ").replace(" a3\n", " a4\n"))
    with pytest.raises(noise.SpectrumError, match="defines no"):
        noise.array_capacitors(SC_CELL.replace("impscf_sc", "impscf_other"))
