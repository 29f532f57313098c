"""Waveform measurements of the channel."""

import numpy as np
from scipy.optimize import least_squares

CLOCK_HZ = 256e3
PERIOD_S = 1.0 / CLOCK_HZ


class MeasurementError(ValueError):
    pass


def _finite_series(time, values, name="waveform"):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasurementError(f"{name}: time and values must be 1-D arrays of one length, at least 2 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError(f"{name}: not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{name}: time does not increase")
    return time, values


def sample_instants(first_cycle, cycles, clock_delay_s, before_fall_s=50e-9, period_s=PERIOD_S):
    """Instants just before phase 1 ends (CLK falls at delay + period/2) for a run of cycles."""
    if cycles < 1:
        raise MeasurementError("need at least one cycle")
    index = np.arange(first_cycle, first_cycle + cycles)
    return clock_delay_s + index * period_s + period_s / 2 - before_fall_s


def sample(time, values, instants, name="waveform"):
    """Values at the given instants, by linear interpolation inside the record."""
    time, values = _finite_series(time, values, name)
    instants = np.asarray(instants, dtype=float)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasurementError(f"{name}: sample instants {instants.min():.4e} to {instants.max():.4e} s "
                               f"fall outside the record {time[0]:.4e} to {time[-1]:.4e} s")
    return np.interp(instants, time, values)


def settling_samples(samples):
    """The samples as a float array, refused unless there are at least 8 finite ones."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8 or not np.all(np.isfinite(samples)):
        raise MeasurementError("settling fit needs at least 8 finite samples")
    return samples


def fit_settling(samples, pole_bounds=(0.5, 0.999)):
    """Fit y[n] = final + (y[0] - final) * pole**n to a sampled first-order settling.

    Returns (final, pole, rms residual).
    """
    samples = settling_samples(samples)
    index = np.arange(samples.size)
    span = samples[-1] - samples[0]
    guess_pole = 0.95
    guess_final = samples[-1] + span * guess_pole ** samples.size / max(1 - guess_pole ** samples.size, 1e-9)

    def residual(parameters):
        final, start, pole = parameters
        return final + (start - final) * pole ** index - samples

    low, high = pole_bounds
    result = least_squares(residual, [guess_final, samples[0], min(max(guess_pole, low), high)],
                           bounds=([-np.inf, -np.inf, low], [np.inf, np.inf, high]), x_scale="jac")
    if not result.success:
        raise MeasurementError(f"settling fit failed: {result.message}")
    final, _, pole = result.x
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    return float(final), float(pole), rms


def _known_pole_coefficients(samples, pole):
    samples = settling_samples(samples)
    if not 0 < pole < 1:
        raise MeasurementError(f"pole {pole} is not inside (0, 1)")
    decay = pole ** np.arange(samples.size)
    basis = np.column_stack((1 - decay, decay))
    coefficients = np.linalg.lstsq(basis, samples, rcond=None)[0]
    rms = float(np.sqrt(np.mean((basis @ coefficients - samples) ** 2)))
    return coefficients, rms


def fit_known_pole(samples, pole):
    """Fit y[n] = final + (y[0] - final) * pole**n with the pole given; returns (final, rms residual)."""
    (final, _), rms = _known_pole_coefficients(samples, pole)
    return float(final), rms


def predict_known_pole(samples, pole, index):
    """The known-pole fit's value at sample index (which may lie past the record); returns (value, rms)."""
    if index < 0:
        raise MeasurementError(f"prediction index {index} lies before the record")
    (final, start), rms = _known_pole_coefficients(samples, pole)
    return float(final + (start - final) * pole ** index), rms


def predict_pairwise_median(samples, pole, index):
    """The value at sample index from each pair of neighbouring samples, and the median of those.

    Each pair n, n + 1 gives final = (y[n + 1] - pole * y[n]) / (1 - pole) and so a value
    at index. A kick that decays with the pole moves only the pair that spans it, which the
    median drops. Returns (value, median absolute deviation of the pairs' values).
    """
    samples = settling_samples(samples)
    if not 0 < pole < 1:
        raise MeasurementError(f"pole {pole} is not inside (0, 1)")
    if index < 0:
        raise MeasurementError(f"prediction index {index} lies before the record")
    final = (samples[1:] - pole * samples[:-1]) / (1 - pole)
    values = final + (samples[:-1] - final) * pole ** (index - np.arange(samples.size - 1))
    value = float(np.median(values))
    return value, float(np.median(np.abs(values - value)))


def pole_to_hz(pole, clock_hz=CLOCK_HZ):
    """Corner frequency of a sampled pole z = pole."""
    if not 0 < pole < 1:
        raise MeasurementError(f"pole {pole} is not inside (0, 1)")
    return -clock_hz * np.log(pole) / (2 * np.pi)


def step_response(samples_before, samples_after, input_before, input_after):
    """DC gain, pole and start level from samples before and after an input step.

    The samples are one a clock period at the end of phase 1; samples_after starts with
    the first cycle after the step. The level before the step is fitted with the pole of
    the step, because the start-up ahead of it settles by only the offset, tens of uV,
    which holds no pole of its own: a free fit of 30 such cycles read the level 5 uV off.
    """
    level_after, pole, rms = fit_settling(samples_after[1:])
    level_before, _ = fit_known_pole(samples_before, pole)
    swing = input_after - input_before
    if abs(swing) < 1e-3:
        raise MeasurementError(f"input step of {swing * 1e3:.3f} mV is too small to measure a gain")
    return {"gain": (level_after - level_before) / swing, "pole": pole, "f_corner_hz": pole_to_hz(pole),
            "level_before": level_before, "level_after": level_after, "fit_rms": rms}


def tone_record(samples, cycles_per_period):
    """Samples as an array, refused unless they are finite and hold whole tone periods."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise MeasurementError("tone needs finite 1-D samples")
    periods = samples.size / cycles_per_period
    if samples.size < cycles_per_period or abs(periods - round(periods)) > 1e-9:
        raise MeasurementError(f"{samples.size} samples do not hold a whole number of "
                               f"{cycles_per_period}-sample periods")
    return samples


def tone(samples, cycles_per_period):
    """Complex amplitude of a tone that completes one period in cycles_per_period samples.

    The record must hold a whole number of tone periods.
    """
    samples = tone_record(samples, cycles_per_period)
    index = np.arange(samples.size)
    basis = np.exp(-2j * np.pi * index / cycles_per_period)
    return 2 * np.sum((samples - samples.mean()) * basis) / samples.size


def tone_beside_settling(samples, cycles_per_period, pole):
    """Complex amplitude of the tone, as tone() gives it, fitted beside an offset and a settling of the given pole.

    The fit takes out what is left of the start-up transient, which would otherwise leak
    into the tone.
    """
    samples = tone_record(samples, cycles_per_period)
    if not 0 < pole < 1:
        raise MeasurementError(f"pole {pole} is not inside (0, 1)")
    angle = 2 * np.pi * np.arange(samples.size) / cycles_per_period
    basis = np.column_stack((np.ones(samples.size), np.cos(angle), np.sin(angle), pole ** np.arange(samples.size)))
    _, cosine, sine, _ = np.linalg.lstsq(basis, samples, rcond=None)[0]
    return complex(cosine, -sine)


def gain_at_tone(input_samples, output_samples, cycles_per_period, settling_pole=None):
    """Magnitude of the output tone over the input tone, with the output's settling fitted out if its pole is given."""
    source = tone(input_samples, cycles_per_period)
    if abs(source) < 1e-6:
        raise MeasurementError("input tone is missing")
    if settling_pole is None:
        output = tone(output_samples, cycles_per_period)
    else:
        output = tone_beside_settling(output_samples, cycles_per_period, settling_pole)
    return float(abs(output / source))


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees and unity-gain frequency of a complex loop gain T(f).

    T is the return ratio: a stable negative-feedback loop has T > 0 at low frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop_gain.shape or frequency.size < 3:
        raise MeasurementError("loop gain needs matching 1-D frequency and gain arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop_gain))):
        raise MeasurementError("loop gain is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency does not increase")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasurementError(f"loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, below one")
    if abs(np.angle(loop_gain[0], deg=True)) > 45:
        raise MeasurementError(f"loop gain has phase {np.angle(loop_gain[0], deg=True):.0f} deg at "
                               f"{frequency[0]:.3g} Hz: the loop is not negative feedback there")
    crossings = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if crossings.size == 0:
        raise MeasurementError("loop gain never falls below one")
    k = crossings[0]
    weight = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    unity_hz = float(np.exp(np.log(frequency[k]) + weight * (np.log(frequency[k + 1]) - np.log(frequency[k]))))
    phase = np.unwrap(np.angle(loop_gain))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    phase_at_unity = phase[k] + weight * (phase[k + 1] - phase[k])
    return float(180 + np.degrees(phase_at_unity)), unity_hz


def average_over_cycles(time, values, start_s, cycles, period_s=PERIOD_S):
    """Time average of a waveform over whole clock cycles from start_s."""
    time, values = _finite_series(time, values)
    stop_s = start_s + cycles * period_s
    if start_s < time[0] or stop_s > time[-1]:
        raise MeasurementError("averaging window falls outside the record")

    # integrate over the simulator's own points, so that sub-ns spikes at the clock edges count in full
    inside = (time > start_s) & (time < stop_s)
    points = np.concatenate(([start_s], time[inside], [stop_s]))
    return float(np.trapezoid(np.interp(points, time, values), points) / (stop_s - start_s))
