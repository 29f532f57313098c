"""Channel model."""

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from impscf import blocks, model, noise

CASES = Path(__file__).parent / "cases" / "model"
UNIT = 100e-15


def ideal(**changes):
    values = dict(c2=2 * UNIT, c3=2 * UNIT, ca=40 * UNIT)
    values.update(changes)
    return model.Parameters(**values)


def flat_gain(gain, **changes):
    levels = [0.5, 0.7, 0.9, 1.1, 1.3]
    return ideal(gain_levels_v=levels, gain=[gain] * len(levels), **changes)


# ideal channel


def test_ideal_pole_and_gain():
    print("ideal capacitors, infinite gain: pole 20/21, gain -1")
    parameters = ideal()
    assert model.pole(parameters) == pytest.approx(20 / 21, rel=1e-15)
    assert model.dc_gain(parameters) == pytest.approx(-1.0, rel=1e-15)


def test_ideal_step_settles_with_the_capacitor_pole():
    print("ideal step: every sample follows 20/21 to -step")
    samples = model.step(ideal(), 5, 60, 0.2)
    assert np.all(samples[:5] == 0)
    expected = -0.2 * (1 - (20 / 21) ** np.arange(1, 61))
    assert samples[5:] == pytest.approx(expected, abs=1e-12)
    final, pole, _ = model.step_pole(samples, 5)
    assert pole == pytest.approx(20 / 21, rel=1e-9)
    assert final == pytest.approx(-0.2, rel=1e-9)


def test_ideal_response_matches_h_of_z():
    print("ideal frequency response: H(z) = -C2/(CA(1 - 1/z) + C3)")
    frequency, response, reference = model.frequency_response(ideal())
    assert response == pytest.approx(reference, rel=1e-12)
    assert abs(model.response(ideal(), [1.0])[0]) == pytest.approx(1.0, rel=1e-6)
    corner = model.CLOCK_HZ * math.log(21 / 20) / (2 * math.pi)
    assert abs(model.response(ideal(), [corner])[0]) == pytest.approx(2 ** -0.5, rel=2e-3)


def test_unequal_capacitors_set_gain_and_pole():
    print("C2 = 3 units, C3 = 2 units, CA = 30 units: gain -1.5, pole 15/16")
    parameters = ideal(c2=3 * UNIT, ca=30 * UNIT)
    assert model.dc_gain(parameters) == pytest.approx(-1.5, rel=1e-12)
    assert model.pole(parameters) == pytest.approx(15 / 16, rel=1e-12)
    assert model.settled(parameters, 0.1) == pytest.approx(-0.15, rel=1e-12)


# finite gain


@pytest.mark.parametrize("gain", [100.0, 1e4])
def test_finite_gain_closed_form(gain):
    print(f"A = {gain:g}: gain -C2/(C3 + (C2+C3+Cb)/A), pole (CA + (CA+Cx)/A)/(CA + C3 + Ctot/A)")
    cb, cx = 20e-15, 40e-15
    parameters = flat_gain(gain, cb=cb, cx=cx)
    c2, c3, ca = 2 * UNIT, 2 * UNIT, 40 * UNIT
    total = ca + c2 + c3 + cb + cx
    expected_gain = -c2 / (c3 + (c2 + c3 + cb) / gain)
    expected_pole = (ca + (ca + cx) / gain) / (ca + c3 + total / gain)
    assert model.dc_gain(parameters) == pytest.approx(expected_gain, rel=1e-9)
    assert model.pole(parameters) == pytest.approx(expected_pole, rel=1e-9)

    # the time-domain run gives the same
    samples = model.step(parameters, 5, 400, 0.1)
    final, pole, _ = model.step_pole(samples, 5)
    assert final / 0.1 == pytest.approx(expected_gain, rel=1e-7)
    assert pole == pytest.approx(expected_pole, rel=1e-7)


def test_offset_reaches_output_with_gain_path():
    print("OTA offset 1 mV: output (1 + (C2 + Cb)/C3) mV")
    parameters = ideal(offset_v=1e-3, cb=20e-15)
    assert model.settled(parameters) == pytest.approx(1e-3 * (1 + (2 * UNIT + 20e-15) / (2 * UNIT)), rel=1e-12)


def test_switch_charge_reaches_output_through_c3():
    print("100 aC on the summing node each period: -q/C3 at the output")
    parameters = ideal(charge_c=100e-18)
    assert model.settled(parameters) == pytest.approx(-100e-18 / (2 * UNIT), rel=1e-12)
    samples = model.run(parameters, np.zeros(600))
    assert samples[-1] == pytest.approx(-100e-18 / (2 * UNIT), rel=1e-9)


# distortion


def test_cubic_gain_gives_its_third_harmonic():
    print("1/A = g0 + g2 u^2: third harmonic |N/D| g2 a^2 / 12 at 3 f")
    g0, g2 = 1e-4, 0.05
    levels = np.linspace(0.5, 1.3, 9)
    parameters = ideal(gain_levels_v=list(levels), gain=list(1 / (g0 + g2 * (levels - model.VCM_V) ** 2)))
    per_period, _, output = model.sine(parameters, 0.4, 200.0, 8)
    amplitudes = model.harmonics(output, per_period)

    # first-order perturbation of U D(z) + N(z) c(u) = -C2 X
    c2, c3, ca = 2 * UNIT, 2 * UNIT, 40 * UNIT
    total = ca + c2 + c3
    delay = np.exp(-2j * np.pi * 600.0 / model.CLOCK_HZ)
    numerator = total - ca * delay
    denominator = ca + c3 + g0 * total - (ca + g0 * ca) * delay
    expected = abs(numerator / denominator) * g2 * amplitudes[0] ** 3 / 12
    assert amplitudes[2] == pytest.approx(expected, rel=0.03)
    assert amplitudes[1] < 1e-3 * amplitudes[2]
    assert model.thd_db(output, per_period) == pytest.approx(20 * math.log10(expected / amplitudes[0]), abs=0.3)


def test_harmonics_of_a_known_record():
    print("harmonics: 0.3 at the fundamental, 3e-3 at the second, 1e-3 at the fifth")
    per_period = 64
    phase = 2 * np.pi * np.arange(8 * per_period) / per_period
    record = 0.3 * np.sin(phase) + 3e-3 * np.cos(2 * phase) + 1e-3 * np.sin(5 * phase) + 0.7
    amplitudes = model.harmonics(record, per_period)
    assert amplitudes[0] == pytest.approx(0.3, rel=1e-9)
    assert amplitudes[1] == pytest.approx(3e-3, rel=1e-9)
    assert amplitudes[4] == pytest.approx(1e-3, rel=1e-9)
    assert model.thd_db(record, per_period) == pytest.approx(20 * math.log10(math.hypot(3e-3, 1e-3) / 0.3), abs=1e-9)
    with pytest.raises(model.ModelError):
        model.harmonics(record[:-3], per_period)


def test_sine_refuses_an_incoherent_frequency():
    print("sine: 300 Hz is not a whole number of clock periods")
    with pytest.raises(model.ModelError):
        model.sine(ideal(), 0.4, 300.0, 4)


# noise


def test_ktc_terms_match_closed_form():
    print("kT/C of C2 and C3 together: 4kT/(41 C)")
    parameters = ideal(temp_c=85.0)
    parts = model.noise_contributors(parameters)
    assert parts["ktc_c2"] == pytest.approx(parts["ktc_c3"], rel=1e-12)
    assert parts["ktc_c2"] + parts["ktc_c3"] == pytest.approx(noise.ktc_power(85.0), rel=1e-12)
    kt = model.BOLTZMANN * (85.0 + model.KELVIN)
    assert parts["ktc_c2"] + parts["ktc_c3"] == pytest.approx(4 * kt / (41 * 2 * UNIT), rel=1e-12)


def test_ktc_charge_in_the_run_has_the_closed_form_variance():
    print("kT/C charge: 2kT(C2 + C3) a period; a run of 100000 periods within 10 % of 4kT/(41 C)")
    parameters = ideal()
    kt = model.BOLTZMANN * (27.0 + model.KELVIN)
    charge = model.ktc_charge(parameters, 100000, np.random.default_rng(5))
    assert np.var(charge) == pytest.approx(2 * kt * 4 * UNIT, rel=0.02)

    # The samples are correlated over about 40 periods, so the run's variance is known to a few per cent.
    samples = model.run(parameters, np.zeros(100000), generator=np.random.default_rng(11))
    assert np.var(samples[100:]) == pytest.approx(noise.ktc_power(27.0), rel=0.10)


# trim


def test_code_shift_follows_the_sign_magnitude_code():
    print("trim codes: 32 is zero, 33 one unit up, 31 the extra unit down, 0 all down")
    positive = [1.0, 2.0, 4.0, 8.0, 16.0]
    negative = [1.1, 1.0, 2.0, 4.0, 8.0, 16.0]
    assert model.code_shift(32, positive, negative) == 0
    assert model.code_shift(33, positive, negative) == 1.0
    assert model.code_shift(63, positive, negative) == 31.0
    assert model.code_shift(31, positive, negative) == -1.1
    assert model.code_shift(30, positive, negative) == pytest.approx(-2.1)
    assert model.code_shift(0, positive, negative) == pytest.approx(-32.1)
    with pytest.raises(model.ModelError):
        model.code_shift(64, positive, negative)


@pytest.mark.parametrize("offset_units", [7.3, -11.6])
def test_trim_brings_a_die_inside_half_a_step(offset_units):
    print(f"trim on a die {offset_units} steps off: the last code at or below VCM + 0.22 mV")
    unit = 0.21e-3
    population = model.TrimDies(offset_mean_v=0.0, offset_sigma_v=0.0, positive_v=[unit * 2 ** k for k in range(5)],
                                negative_v=[unit] + [unit * 2 ** k for k in range(5)], scale_sigma=0.0,
                                positive_sigma=[0.0] * 5, negative_sigma=[0.0] * 6)
    parameters = ideal(offset_v=offset_units * unit)
    result = model.trim_dies(parameters, population, 1, np.random.default_rng(1))
    step = 2 * unit
    assert result["before"][0] == pytest.approx(2 * offset_units * unit, rel=1e-12)
    assert 0.22e-3 - step < result["after"][0] <= 0.22e-3
    code = int(result["code"][0])
    assert model.settled(parameters, offset_shift_v=model.code_shift(code + 1, population.positive_v,
                                                                      population.negative_v)) > 0.22e-3


# parameter file


def test_parameter_file_round_trip(tmp_path):
    print("parameter file: what save() writes, load() reads back")
    parameters = flat_gain(3e4, charge_s5=[1e-16, -2e-16], sources={"gain": "ota"})
    path = tmp_path / "parameters.json"
    model.save(parameters, path, {"corner": "tt"})
    loaded, record = model.load(path)
    assert loaded == parameters
    assert record["corner"] == "tt"


def test_ideal_case_file_loads():
    print(f"parameter file {CASES / 'ideal_parameters.json'}")
    parameters, _ = model.load(CASES / "ideal_parameters.json")
    assert model.pole(parameters) == pytest.approx(20 / 21, rel=1e-15)


@pytest.mark.parametrize("name", ["garbled_parameters.json", "missing_c3_parameters.json",
                                  "negative_ca_parameters.json", "absent_parameters.json"])
def test_bad_parameter_file_fails(name):
    print(f"parameter file {name} must be refused")
    with pytest.raises(model.ModelError):
        model.load(CASES / name)


def test_non_finite_gain_is_refused():
    print("an OTA gain of NaN must be refused")
    with pytest.raises(model.ModelError):
        ideal(gain_levels_v=[0.9], gain=[float("nan")])


@pytest.mark.parametrize("folder", ["absent_run", "garbled_run"])
def test_plot_script_fails_on_a_bad_run(folder, tmp_path):
    print(f"model_plots.py on {folder} must stop with an error")
    script = Path(__file__).parent.parent / "scripts" / "model_plots.py"
    result = subprocess.run([sys.executable, str(script), "figures", str(CASES / folder)], capture_output=True,
                            text=True, cwd=tmp_path)
    assert result.returncode != 0
    assert "error:" in result.stderr


def test_common_dac_scale_keeps_the_weights_in_ratio():
    print("a die's DAC scale moves every weight by the same factor")
    population = model.TrimDies(offset_mean_v=0.0, offset_sigma_v=1e-3, positive_v=[1.0, 2.0, 4.0, 8.0, 16.0],
                                negative_v=[1.0, 1.0, 2.0, 4.0, 8.0, 16.0], scale_sigma=0.05,
                                positive_sigma=[0.0] * 5, negative_sigma=[0.0] * 6)
    offsets, positive, negative = model.draw_dies(population, 2000, np.random.default_rng(3))
    assert positive / positive[:, :1] == pytest.approx(np.tile([1.0, 2.0, 4.0, 8.0, 16.0], (2000, 1)))
    assert negative[:, 0] == pytest.approx(positive[:, 0])
    assert np.std(positive[:, 0]) == pytest.approx(0.05, rel=0.1)
    assert np.std(offsets) == pytest.approx(1e-3, rel=0.1)


def test_plot_script_fails_on_garbled_tone_points(tmp_path):
    print("model_plots.py with garbled transistor points must stop with an error")
    record = {"corner": "tt", "source": "schematic", "pole_error_pct": 0.0,
              "transistors": {"vout": [0.9] * 3, "before": 1, "pole": 20 / 21, "gain": -1.0},
              "model_step": {"vout": [0.9] * 3, "pole": 20 / 21, "gain": -1.0}}
    model.save(ideal(), tmp_path / "parameters.json", record)
    script = Path(__file__).parent.parent / "scripts" / "model_plots.py"
    result = subprocess.run([sys.executable, str(script), "figures", str(tmp_path), "--points",
                             str(CASES / "garbled_points.json")], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode != 0
    assert "garbled_points.json is garbled" in result.stderr


# array charges


def array_charges(c2, c3, ca, q0=-20e-18, s1=(-10e-18, 200e-18), s5=(150e-18, -240e-18), injection=5e-18):
    """Charges into VX's pin of each phase at the bench's points, for known capacitors and switch charge."""
    points = blocks.array_points()
    phase1, phase2 = [], []
    for vin, vout in points:
        x, u = vin - model.VCM_V, vout - model.VCM_V
        switch = q0 + sum(value * x ** power for power, value in enumerate(s1, start=2)) \
            + sum(value * u ** power for power, value in enumerate(s5, start=2))
        # phase 2 gives CA's charge back, with an injection that moves with VIN; phase 1 takes the rest
        taken_phase2 = -ca * u + injection * x
        taken = c2 * x + c3 * u + switch
        phase1.append(-(taken - taken_phase2))
        phase2.append(-taken_phase2)
    return points, phase1, phase2


def test_array_charges_give_the_capacitors_back():
    print("array charges of C2 = 208.75 fF, C3 = 208.75 fF, CA = 4183.74 fF with switch charge: all three to 1e-9")
    c2, c3, ca = 208.75e-15, 208.75e-15, 4183.74e-15
    points, phase1, phase2 = array_charges(c2, c3, ca)
    measured = blocks.array_capacitors(points, phase1, phase2)
    assert measured["C2"] == pytest.approx(c2, rel=1e-9)
    assert measured["C3"] == pytest.approx(c3, rel=1e-9)
    assert measured["CA"] == pytest.approx(ca, rel=1e-9)
    assert measured["q0"] == pytest.approx(-20e-18, rel=1e-9)
    assert measured["charge_s1"] == pytest.approx([-10e-18, 200e-18], rel=1e-6)
    assert measured["charge_s5"] == pytest.approx([150e-18, -240e-18], rel=1e-6)
    assert measured["slopes"]["phase1_per_vout"] == pytest.approx(c3 + ca, rel=1e-9)
    assert measured["slopes"]["phase2_per_vout"] == pytest.approx(-ca, rel=1e-9)


def test_half_a_c3_moves_the_model_gain_to_minus_two():
    print("C3 that moves half its charge: C3 100 fF from the array, model gain -2, pole 40/41")
    points, phase1, phase2 = array_charges(2 * UNIT, UNIT, 40 * UNIT, q0=0.0, s1=(), s5=(), injection=0.0)
    measured = blocks.array_capacitors(points, phase1, phase2)
    assert measured["C3"] == pytest.approx(UNIT, rel=1e-9)
    parameters = ideal(c2=measured["C2"], c3=measured["C3"], ca=measured["CA"])
    assert model.dc_gain(parameters) == pytest.approx(-2.0, rel=1e-9)
    assert model.pole(parameters) == pytest.approx(40 / 41, rel=1e-9)


def test_swapped_phases_are_refused():
    print("phase 1 and phase 2 charges swapped: CA comes out negative and is refused")
    points, phase1, phase2 = array_charges(2 * UNIT, 2 * UNIT, 40 * UNIT)
    with pytest.raises(blocks.BenchError, match="CA"):
        blocks.array_capacitors(points, phase2, phase1)


def test_charge_of_the_wrong_sign_is_refused():
    print("charges with their sign flipped: C2 negative, refused")
    points, phase1, phase2 = array_charges(2 * UNIT, 2 * UNIT, 40 * UNIT)
    with pytest.raises(blocks.BenchError, match="C2"):
        blocks.array_capacitors(points, [-value for value in phase1], [-value for value in phase2])


@pytest.mark.parametrize("damage", ["nan", "short", "no_centre", "few_levels", "text"])
def test_garbled_array_charges_are_refused(damage):
    print(f"array charges with {damage}: refused")
    points, phase1, phase2 = array_charges(2 * UNIT, 2 * UNIT, 40 * UNIT)
    if damage == "nan":
        phase1[3] = float("nan")
    elif damage == "short":
        phase2 = phase2[:-1]
    elif damage == "no_centre":
        keep = [k for k, (vin, vout) in enumerate(points) if not (vin == model.VCM_V and vout == model.VCM_V)]
        points, phase1, phase2 = [points[k] for k in keep], [phase1[k] for k in keep], [phase2[k] for k in keep]
    elif damage == "few_levels":
        points, phase1, phase2 = points[:3] + points[5:], phase1[:3] + phase1[5:], phase2[:3] + phase2[5:]
    elif damage == "text":
        phase1[0] = "0.1f"
    with pytest.raises(blocks.BenchError):
        blocks.array_capacitors(points, phase1, phase2)


def recorded(name):
    record = json.loads((CASES / name).read_text())
    measured = blocks.array_capacitors(record["points"], record["phase1_c"], record["phase2_c"])
    print(f"{name}: C2, C3, CA " + ", ".join(f"{1e15 * measured[part]:.2f}" for part in ("C2", "C3", "CA"))
          + " fF against the netlist's " + ", ".join(f"{1e15 * record['netlist_f'][part]:.2f}" for part in ("C2", "C3", "CA")))
    return measured, record["netlist_f"]


def test_recorded_array_charges_match_the_netlist():
    measured, netlist = recorded("array_tt.json")
    for part in ("C2", "C3", "CA"):
        assert measured[part] == pytest.approx(netlist[part], rel=1e-3)


def test_recorded_s6_slip_loses_a_third_of_c3():
    print("S6's p-channel half on phase 1: C2 and CA as drawn, C3 at most 80 % of the netlist's")
    measured, netlist = recorded("array_tt_s6_wrong_phase.json")
    assert measured["C2"] == pytest.approx(netlist["C2"], rel=1e-3)
    assert measured["CA"] == pytest.approx(netlist["CA"], rel=1e-3)
    assert 0.5 * netlist["C3"] < measured["C3"] < 0.8 * netlist["C3"]


def test_garbled_recorded_array_charges_fail():
    record = json.loads((CASES / "array_garbled.json").read_text())
    print("array_garbled.json: a charge of null and a point without its VOUT")
    with pytest.raises(blocks.BenchError):
        blocks.array_capacitors(record["points"], record["phase1_c"], record["phase2_c"])


def load_model_bench():
    import importlib.util
    path = Path(__file__).resolve().parent.parent / "benches" / "model.py"
    spec = importlib.util.spec_from_file_location("model_bench", path)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_gain_bench_step_reads_the_capacitor_ratio():
    print("gain mode: ideal step gives -C2/C3 and the pole CA/(CA + C3)")
    bench = load_model_bench()
    result = bench.ideal_step(ideal())
    assert result["gain"] == pytest.approx(-1.0, abs=1e-9)
    assert result["pole"] == pytest.approx(20 / 21, abs=1e-9)
    result = bench.ideal_step(ideal(c3=UNIT))
    assert result["gain"] == pytest.approx(-2.0, abs=1e-9)
    assert result["pole"] == pytest.approx(40 / 41, abs=1e-9)


def test_gain_bench_step_follows_a_finite_gain():
    print("gain mode: 80 dB of OTA gain agrees with the closed form")
    parameters = flat_gain(1e4)
    assert load_model_bench().ideal_step(parameters)["gain"] == pytest.approx(model.dc_gain(parameters), abs=2e-6)
