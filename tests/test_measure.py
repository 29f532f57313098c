import numpy as np
import pytest

from impscf import measure

POLE = 20 / 21


def settling(final, start, count, pole=POLE):
    return final + (start - final) * pole ** np.arange(count)


def test_fit_settling_recovers_final_and_pole():
    final, pole, rms = measure.fit_settling(settling(0.6031, 0.9, 120))
    assert final == pytest.approx(0.6031, abs=1e-7)
    assert pole == pytest.approx(POLE, rel=1e-7)
    assert rms < 1e-9


def test_fit_settling_extrapolates_short_record():
    final, pole, _ = measure.fit_settling(settling(0.9012, 0.9, 40))
    assert final == pytest.approx(0.9012, abs=1e-7)


def test_pole_to_hz_matches_design_corner():
    assert measure.pole_to_hz(POLE) == pytest.approx(1988.0, abs=1.0)
    assert measure.pole_to_hz(POLE ** 2) == pytest.approx(2 * 1988.0, abs=2.0)


def test_pole_outside_unit_interval_fails():
    with pytest.raises(measure.MeasurementError):
        measure.pole_to_hz(1.2)


def test_step_response_gain_sign_and_corner():
    before = settling(0.9004, 0.9, 60)
    after = settling(0.9004 - 0.3 * 0.998, 0.9004, 121)
    result = measure.step_response(before, after, 0.9, 1.2)
    assert result["gain"] == pytest.approx(-0.998, abs=1e-6)
    assert result["f_corner_hz"] == pytest.approx(1988.0, abs=1.0)


def test_step_response_catches_swapped_step():
    before = settling(0.9, 0.9, 60)
    after = settling(0.6, 0.9, 121)
    assert measure.step_response(before, after, 1.2, 0.9)["gain"] == pytest.approx(1.0, abs=1e-6)


def test_step_response_tiny_step_fails():
    with pytest.raises(measure.MeasurementError):
        measure.step_response(settling(0.9, 0.9, 60), settling(0.9, 0.9, 60), 0.9, 0.9)


def test_fit_settling_rejects_garbled_input():
    with pytest.raises(measure.MeasurementError):
        measure.fit_settling([0.9, 0.91, np.nan] * 5)
    with pytest.raises(measure.MeasurementError):
        measure.fit_settling([0.9, 0.91])


def test_sample_interpolates_and_rejects_outside():
    time = np.linspace(0, 1e-3, 1001)
    values = 2 * time
    instants = measure.sample_instants(0, 3, 0.0)
    assert measure.sample(time, values, instants) == pytest.approx(2 * instants)
    assert instants[0] == pytest.approx(measure.PERIOD_S / 2 - 50e-9)
    with pytest.raises(measure.MeasurementError):
        measure.sample(time, values, [2e-3])
    with pytest.raises(measure.MeasurementError):
        measure.sample(time[::-1], values, instants)


def ideal_channel(theta):
    z = np.exp(1j * theta)
    return -2 / (40 * (1 - 1 / z) + 2)


def test_gain_at_tone_of_sampled_filter():
    cycles = 128
    n = np.arange(2 * cycles)
    theta = 2 * np.pi / cycles
    source = 0.9 + 0.2 * np.sin(theta * n)
    response = ideal_channel(theta)
    output = 0.9 + 0.2 * abs(response) * np.sin(theta * n + np.angle(response))
    gain = measure.gain_at_tone(source, output, cycles)
    assert gain == pytest.approx(0.705, abs=1e-3)
    assert measure.gain_at_tone(output, source, cycles) == pytest.approx(1 / 0.705, abs=3e-3)


def test_tone_needs_whole_periods():
    with pytest.raises(measure.MeasurementError):
        measure.tone(np.zeros(100), 128)


def two_pole(frequency, dc_gain=3000.0, first=700.0, second=5e6):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_two_pole_loop():
    frequency = np.logspace(0, 9, 2000)
    margin, unity = measure.phase_margin(frequency, two_pole(frequency))
    # closed form for the same loop
    w = np.logspace(5, 8, 200001)
    exact_unity = w[np.argmin(abs(abs(two_pole(w)) - 1))]
    exact_margin = 180 + np.degrees(np.angle(two_pole(exact_unity)))
    assert unity == pytest.approx(exact_unity, rel=2e-3)
    assert margin == pytest.approx(exact_margin, abs=0.2)
    assert 40 < margin < 80


def test_phase_margin_catches_inverted_loop():
    frequency = np.logspace(0, 9, 2000)
    with pytest.raises(measure.MeasurementError):
        measure.phase_margin(frequency, 1e-4 * two_pole(frequency))
    with pytest.raises(measure.MeasurementError):
        measure.phase_margin(frequency, -two_pole(frequency))


def test_average_over_cycles():
    time = np.linspace(0, 20 * measure.PERIOD_S, 20001)
    values = 1e-5 + 5e-6 * np.sin(2 * np.pi * time / measure.PERIOD_S)
    assert measure.average_over_cycles(time, values, 2 * measure.PERIOD_S, 10) == pytest.approx(1e-5, rel=1e-4)


def test_double_injection_recovers_loop_gain():
    from impscf import loop
    frequency = np.logspace(0, 9, 500)
    s = 1j * frequency
    true_loop = two_pole(frequency)
    # driver: source e = -G * v_b behind z_out into a; probe from a to b; z_load from b to ground
    z_out = 1e4 / (1 + s / 1e6)
    z_load = 1 / (s * 2e-12)
    ratio = z_out / z_load
    control = true_loop * (1 + ratio)
    # voltage run: v_b - v_a = 1
    vb = 1 / (1 + control + ratio)
    va = vb - 1
    # current run: unit current into b, probe shorted
    node = 1 / (1 / z_load + (1 + control) / z_out)
    through_probe = -(1 + control) * node / z_out
    recovered = loop.double_injection(va, vb, through_probe)
    assert np.allclose(recovered, true_loop, rtol=1e-6)
    # the voltage ratio alone misses the driver's output impedance
    assert not np.allclose(-va / vb, true_loop, rtol=1e-2)


def test_known_pole_fit_reads_through_scatter():
    rng = np.random.default_rng(20261224)
    samples = settling(0.9003, 0.9, 43) + rng.normal(0, 10e-6, 43)
    final, rms = measure.fit_known_pole(samples, POLE)
    assert final == pytest.approx(0.9003, abs=15e-6)
    assert 5e-6 < rms < 15e-6


def test_known_pole_fit_sees_both_signs():
    final_up, _ = measure.fit_known_pole(settling(0.9005, 0.9, 40), POLE)
    final_down, _ = measure.fit_known_pole(settling(0.8995, 0.9, 40), POLE)
    assert final_up == pytest.approx(0.9005, abs=1e-9)
    assert final_down == pytest.approx(0.8995, abs=1e-9)


def test_known_pole_fit_wrong_pole_leaves_residual():
    _, rms = measure.fit_known_pole(settling(0.905, 0.9, 40), POLE ** 2)
    assert rms > 50e-6


def test_known_pole_fit_refuses_bad_input():
    with pytest.raises(measure.MeasurementError):
        measure.fit_known_pole([0.9, np.nan] * 6, POLE)
    with pytest.raises(measure.MeasurementError):
        measure.fit_known_pole([0.9] * 5, POLE)
    with pytest.raises(measure.MeasurementError):
        measure.fit_known_pole([0.9] * 20, 1.0)


def test_known_pole_prediction_reads_ahead():
    samples = settling(0.9002, 0.908, 48)
    value, rms = measure.predict_known_pole(samples[2:], POLE, 125 - 1 - 2)
    assert value == pytest.approx(settling(0.9002, 0.908, 125)[-1], abs=1e-9)
    assert rms < 1e-9
    # the far prediction is the final value, the near one the sample itself
    assert measure.predict_known_pole(samples, POLE, 5000)[0] == pytest.approx(0.9002, abs=1e-9)
    assert measure.predict_known_pole(samples, POLE, 10)[0] == pytest.approx(samples[10], abs=1e-12)


def test_known_pole_prediction_of_a_falling_start():
    value, _ = measure.predict_known_pole(settling(0.8996, 1.3, 120)[40:], POLE, 199)
    assert value == pytest.approx(settling(0.8996, 1.3, 240)[-1], abs=1e-9)
    assert value < 0.9


def test_known_pole_prediction_refuses_bad_input():
    with pytest.raises(measure.MeasurementError):
        measure.predict_known_pole(settling(0.9, 0.91, 20), POLE, -1)
    with pytest.raises(measure.MeasurementError):
        measure.predict_known_pole([0.9] * 4, POLE, 10)


def test_fitted_pole_predicts_a_railed_recovery():
    pole = 0.952468
    record = settling(0.8997, 1.3, 240, pole)
    final, fitted, _ = measure.fit_settling(record[40:120], (0.9, 0.99))
    assert fitted == pytest.approx(pole, abs=1e-8)
    value, _ = measure.predict_known_pole(record[40:120], fitted, 199)
    assert value == pytest.approx(record[239], abs=1e-8)
    # the capacitor-ratio pole would miss by about 20 uV here
    biased, _ = measure.predict_known_pole(record[40:120], POLE, 199)
    assert abs(biased - record[239]) > 10e-6


def test_tone_beside_settling_takes_out_the_start_up():
    cycles = 128
    n = np.arange(cycles)
    theta = 2 * np.pi / cycles
    source = 0.9 + 0.2 * np.sin(theta * n)
    response = ideal_channel(theta)
    steady = 0.9 + 0.2 * abs(response) * np.sin(theta * n + np.angle(response))
    output = steady + 20e-3 * POLE ** n
    exact = abs(response)
    assert measure.gain_at_tone(source, output, cycles, settling_pole=POLE) == pytest.approx(exact, rel=1e-9)
    assert abs(measure.gain_at_tone(source, output, cycles) - exact) > 2e-5
    assert measure.gain_at_tone(source, -output, cycles, settling_pole=POLE) == pytest.approx(exact, rel=1e-9)
    with pytest.raises(measure.MeasurementError):
        measure.tone_beside_settling(output[:100], cycles, POLE)
    with pytest.raises(measure.MeasurementError):
        measure.tone_beside_settling(output, cycles, 1.2)


def test_step_response_reads_a_short_start_with_the_step_pole():
    rng = np.random.default_rng(20261225)
    before = settling(0.89994, 0.9, 30) + rng.normal(0, 0.3e-6, 30)
    after = settling(0.89994 - 0.3, 0.89994, 61)
    result = measure.step_response(before, after, 0.9, 1.2)
    assert result["level_before"] == pytest.approx(0.89994, abs=0.5e-6)
    assert result["gain"] == pytest.approx(-1.0, abs=2e-6)


def test_average_counts_a_spike_between_grid_points():
    # a 1 ns spike of 1 mA each cycle adds 1e-3 * 1e-9 / PERIOD_S to a 10 uA floor
    period = measure.PERIOD_S
    time, values = [], []
    for cycle in range(12):
        edge = cycle * period + 0.3e-6 + 1.3e-9
        time += [cycle * period, edge, edge + 0.1e-12, edge + 1e-9, edge + 1e-9 + 0.1e-12]
        values += [1e-5, 1e-5, 1e-3, 1e-3, 1e-5]
    time.append(12 * period)
    values.append(1e-5)
    expected = 1e-5 + (1e-3 - 1e-5) * 1e-9 / period
    assert measure.average_over_cycles(np.array(time), np.array(values), 1 * period, 10) == pytest.approx(
        expected, rel=1e-4)
