"""Difference-equation model of the channel."""

import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from impscf import decks, measure, noise, trim

CLOCK_HZ = measure.CLOCK_HZ
VCM_V = decks.VCM_V
BOLTZMANN = noise.BOLTZMANN
KELVIN = noise.KELVIN
NEWTON_STEPS = 8
THD_HARMONICS = 9


class ModelError(ValueError):
    pass


@dataclass
class Parameters:
    """Capacitors in farads, voltages in volts, charges in coulombs per clock period.

    c2, c3 and ca are the charge per volt that the array moves onto the summing node through
    its switches; cb and cx are wiring from b and VX to fixed nets. gain holds the OTA's
    open-loop gain at each output level of gain_levels_v; an empty list means an ideal
    amplifier. charge_c is the charge that the switches leave on the summing node each period
    with VIN and VOUT at VCM. charge_s1 and charge_s5 hold the coefficients of (VIN - VCM)**2,
    **3, ... and (VOUT - VCM)**2, **3, ... of the rest of that charge. Their linear parts are
    not kept, because a charge in proportion to the signal is already in c2 and c3.
    """
    c2: float
    c3: float
    ca: float
    cb: float = 0.0
    cx: float = 0.0
    gain_levels_v: list = field(default_factory=list)
    gain: list = field(default_factory=list)
    offset_v: float = 0.0
    charge_c: float = 0.0
    charge_s1: list = field(default_factory=list)
    charge_s5: list = field(default_factory=list)
    temp_c: float = 27.0
    noise_frequency_hz: list = field(default_factory=list)
    noise_density: list = field(default_factory=list)
    noise_flicker: list = field(default_factory=list)
    sources: dict = field(default_factory=dict)

    def __post_init__(self):
        for name in ("c2", "c3", "ca"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ModelError(f"{name} must be a positive number, not {value!r}")
        for name in ("cb", "cx", "offset_v", "charge_c", "temp_c"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise ModelError(f"{name} must be a finite number, not {value!r}")
        if min(self.cb, self.cx) < 0:
            raise ModelError("cb and cx must not be negative")
        if len(self.gain) != len(self.gain_levels_v):
            raise ModelError(f"{len(self.gain)} gains for {len(self.gain_levels_v)} output levels")
        if any(not math.isfinite(value) or value <= 1 for value in self.gain):
            raise ModelError("every OTA gain must be finite and above 1")
        for name in ("charge_s1", "charge_s5", "noise_frequency_hz", "noise_density", "noise_flicker"):
            if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in getattr(self, name)):
                raise ModelError(f"{name} holds a value that is not a finite number")
        if not len(self.noise_frequency_hz) == len(self.noise_density) == len(self.noise_flicker):
            raise ModelError("the OTA noise spectrum's lists differ in length")

    @property
    def feedthrough(self):
        """Total capacitance on the summing node in phase 1."""
        return self.ca + self.c2 + self.c3 + self.cb + self.cx

    @property
    def inverse_gain(self):
        """Coefficients of 1/A(VOUT) in powers of (VOUT - VCM), lowest first."""
        if not self.gain:
            return np.zeros(1)
        levels = np.asarray(self.gain_levels_v, dtype=float) - VCM_V
        degree = min(4, len(levels) - 1)
        return np.polynomial.polynomial.polyfit(levels, 1 / np.asarray(self.gain, dtype=float), degree)


# parameter file


def save(parameters, path, extra=None):
    """Write the parameters (and any extra records) as JSON."""
    record = {"parameters": asdict(parameters)}
    record.update(extra or {})
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def load(path):
    """Parameters and the whole record from a file that save() wrote; refuses a missing or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"parameter file {path} is missing; run make model first")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path} is not valid JSON: {error}") from error
    if not isinstance(record, dict) or not isinstance(record.get("parameters"), dict):
        raise ModelError(f"{path} holds no parameters record")
    try:
        parameters = Parameters(**record["parameters"])
    except TypeError as error:
        raise ModelError(f"{path}: {error}") from error
    return parameters, record


# equation


def gain_error(parameters, output):
    """e(u), the integral of 1/A over the output swing u = VOUT - VCM, so that VX - VCM = Vos - e(u)."""
    return np.polynomial.polynomial.polyval(output, np.polynomial.polynomial.polyint(parameters.inverse_gain))


def gain_error_slope(parameters, output):
    return np.polynomial.polynomial.polyval(output, parameters.inverse_gain)


def switch_charge(parameters, signal_in, signal_out):
    """Charge that the switches leave on the summing node in one period, and its slope in VOUT."""
    charge = parameters.charge_c
    slope = 0.0
    for power, coefficient in enumerate(parameters.charge_s1, start=2):
        charge += coefficient * signal_in ** power
    for power, coefficient in enumerate(parameters.charge_s5, start=2):
        charge += coefficient * signal_out ** power
        slope += power * coefficient * signal_out ** (power - 1)
    return charge, slope


def ktc_charge(parameters, count, generator):
    """Charge noise of C2 and C3, each sampled at the end of both phases."""
    kt = BOLTZMANN * (parameters.temp_c + KELVIN)
    sigma = math.sqrt(2 * kt * (parameters.c2 + parameters.c3))
    return sigma * generator.standard_normal(count)


def ota_noise_samples(parameters, count, generator):
    """OTA input noise at the end of each phase 1, with the density folded by sampling."""
    if not parameters.noise_frequency_hz:
        raise ModelError("the parameters hold no OTA noise spectrum")
    grid, folded = noise.fold(parameters.noise_frequency_hz, parameters.noise_density, CLOCK_HZ)
    bins = np.fft.rfftfreq(count, 1 / CLOCK_HZ)
    density = np.interp(bins, grid, folded, left=folded[0])
    spectrum = np.sqrt(density * CLOCK_HZ * count / 2) * (generator.standard_normal(bins.size)
                                                          + 1j * generator.standard_normal(bins.size)) / math.sqrt(2)
    spectrum[0] = 0
    return np.fft.irfft(spectrum, count)


def run(parameters, signal_in, start=0.0, generator=None):
    """Output samples u[n] = VOUT - VCM at the end of each phase 1 for input samples x[n] = VIN - VCM.

    Charge on the summing node and b at the end of phase 1 against the charge held through phase 2:
    (CA + C3) u[n] = CA u[n-1] - C2 x[n] + Ctot d[n] - (CA + Cx) d[n-1] - q[n],
    with d = VX - VCM = Vos + vn - e(u) and Ctot = CA + C2 + C3 + Cb + Cx.
    A generator adds the sampled kT/C charge, and the OTA's folded noise where the parameters hold its spectrum.
    """
    signal_in = np.asarray(signal_in, dtype=float)
    count = signal_in.size
    ca, c3, c2, cx = parameters.ca, parameters.c3, parameters.c2, parameters.cx
    total = parameters.feedthrough
    charge_noise = np.zeros(count)
    voltage_noise = np.zeros(count)
    if generator is not None:
        charge_noise = ktc_charge(parameters, count, generator)
        if parameters.noise_frequency_hz:
            voltage_noise = ota_noise_samples(parameters, count, generator)

    slope_terms = [float(value) for value in parameters.inverse_gain]
    error_terms = [0.0] + [value / (power + 1) for power, value in enumerate(slope_terms)]
    s1_terms = list(enumerate(parameters.charge_s1, start=2))
    s5_terms = list(enumerate(parameters.charge_s5, start=2))
    output = np.empty(count)
    previous = float(start)
    previous_d = parameters.offset_v - horner(error_terms, previous)
    for n in range(count):
        x = float(signal_in[n])

        # charge held on CA through phase 2, and the input sampled on C2
        known = ca * previous - c2 * x

        # OTA offset and noise at this sample, gain error left from the last
        known += total * (parameters.offset_v + voltage_noise[n]) - (ca + cx) * previous_d

        # switch charge at VCM, S1's signal-dependent part, sampled kT/C
        known -= parameters.charge_c + sum(value * x ** power for power, value in s1_terms) + charge_noise[n]

        # solve (CA + C3) u + Ctot e(u) + q5(u) = known, S5's part depending on this sample
        value = previous
        for _ in range(NEWTON_STEPS):
            residual = (ca + c3) * value + total * horner(error_terms, value) - known
            slope = (ca + c3) + total * horner(slope_terms, value)
            for power, coefficient in s5_terms:
                residual += coefficient * value ** power
                slope += power * coefficient * value ** (power - 1)
            step = residual / slope
            value -= step
            if abs(step) < 1e-15:
                break
        output[n] = value
        previous = value
        previous_d = parameters.offset_v + voltage_noise[n] - horner(error_terms, value)
    return output


def horner(coefficients, value):
    """Polynomial with coefficients lowest first, at a float."""
    result = 0.0
    for coefficient in reversed(coefficients):
        result = result * value + coefficient
    return result


def settled(parameters, signal_in=0.0, offset_shift_v=0.0, charge_shift_c=0.0):
    """DC output u for a constant input: C3 u + (C2 + C3 + Cb) e(u) + q = (C2 + C3 + Cb) Vos - C2 x."""
    gain_path = parameters.c2 + parameters.c3 + parameters.cb
    known = gain_path * (parameters.offset_v + offset_shift_v) - parameters.c2 * signal_in - charge_shift_c
    value = 0.0
    for _ in range(NEWTON_STEPS):
        charge, charge_slope = switch_charge(parameters, signal_in, value)
        residual = parameters.c3 * value + gain_path * gain_error(parameters, value) + charge - known
        value -= residual / (parameters.c3 + gain_path * gain_error_slope(parameters, value) + charge_slope)
    return float(value)


def ideal_pole(parameters):
    return parameters.ca / (parameters.ca + parameters.c3)


def linear_terms(parameters):
    """Numerator and denominator of H(z) = -C2 / (D0 - D1 z^-1) about VCM."""
    g0 = float(gain_error_slope(parameters, 0.0))
    return parameters.c2, (parameters.ca + parameters.c3 + g0 * parameters.feedthrough,
                           parameters.ca + g0 * (parameters.ca + parameters.cx))


def pole(parameters):
    """Pole of the model about VCM, with the gain at VCM."""
    _, (d0, d1) = linear_terms(parameters)
    return d1 / d0


def dc_gain(parameters):
    numerator, (d0, d1) = linear_terms(parameters)
    return -numerator / (d0 - d1)


def response(parameters, frequency_hz):
    """Complex transfer of the model about VCM at the given frequencies."""
    numerator, (d0, d1) = linear_terms(parameters)
    delay = np.exp(-2j * np.pi * np.asarray(frequency_hz, dtype=float) / CLOCK_HZ)
    return -numerator / (d0 - d1 * delay)


def ideal_response(frequency_hz, ratio=20.0):
    """H(z) = -C2/(CA(1 - z^-1) + C3) with C2 = C3 and CA = ratio C3."""
    delay = np.exp(-2j * np.pi * np.asarray(frequency_hz, dtype=float) / CLOCK_HZ)
    return -1.0 / (ratio * (1 - delay) + 1)


def frequency_response(parameters, lowest_hz=10.0, highest_hz=CLOCK_HZ / 2, points=200):
    frequency = np.geomspace(lowest_hz, highest_hz, points)
    return frequency, response(parameters, frequency), ideal_response(frequency)


# step and sine


def step(parameters, before, after, step_v, generator=None):
    """Model output samples for VIN at VCM for `before` periods, then VCM + step_v."""
    signal_in = np.concatenate([np.zeros(before), np.full(after, step_v)])
    start = settled(parameters)
    return run(parameters, signal_in, start=start, generator=generator)


def step_pole(samples, before):
    """Final level, pole and rms residual fitted from the second sample after the step on, as on the transistors."""
    return measure.fit_settling(np.asarray(samples, dtype=float)[before + 1:])


def sine(parameters, amplitude_v, frequency_hz, periods, settle_periods=2, generator=None):
    """Output samples of a coherent sine run; returns (samples per signal period, input, output)."""
    per_period = CLOCK_HZ / frequency_hz
    if abs(per_period - round(per_period)) > 1e-9:
        raise ModelError(f"{frequency_hz} Hz is not a whole number of clock periods")
    per_period = int(round(per_period))
    count = per_period * (periods + settle_periods)
    signal_in = amplitude_v * np.sin(2 * np.pi * np.arange(count) / per_period)
    output = run(parameters, signal_in, start=settled(parameters), generator=generator)
    keep = slice(per_period * settle_periods, None)
    return per_period, signal_in[keep], output[keep]


def harmonics(samples, per_period, count=THD_HARMONICS):
    """Amplitudes of the fundamental and its harmonics 2 to count of a coherent record."""
    samples = np.asarray(samples, dtype=float)
    periods = samples.size // per_period
    if periods < 1 or samples.size != periods * per_period:
        raise ModelError("the record does not hold a whole number of signal periods")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) * 2 / samples.size
    bins = [harmonic * periods for harmonic in range(1, count + 1) if harmonic * periods < spectrum.size]
    return spectrum[bins]


def thd_db(samples, per_period, count=THD_HARMONICS):
    amplitudes = harmonics(samples, per_period, count)
    if amplitudes[0] <= 0:
        raise ModelError("no fundamental in the record")
    return float(20 * np.log10(np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0]))


# noise


def noise_contributors(parameters):
    """Output sample variance (V^2) by contributor: kT/C of C2, kT/C of C3, OTA broadband, OTA flicker."""
    kt = BOLTZMANN * (parameters.temp_c + KELVIN)
    d0, d1 = linear_terms(parameters)[1]
    shaping = d0 ** 2 - d1 ** 2
    parts = {"ktc_c2": 2 * kt * parameters.c2 / shaping, "ktc_c3": 2 * kt * parameters.c3 / shaping}
    if parameters.noise_frequency_hz:
        rms = noise.estimate(parameters.noise_frequency_hz, parameters.noise_density, parameters.noise_flicker,
                             parameters.temp_c, c2=parameters.c2, c3=parameters.c3, ca=parameters.ca, fs=CLOCK_HZ)
        parts["ota_broadband"] = rms["ota"] ** 2
        parts["ota_flicker"] = rms["flicker"] ** 2
    return parts


# production trim on model dies


@dataclass
class TrimDies:
    """Offsets at the OTA input (V) and trim bit weights (V a unit) of a die population.

    offset_mean_v and offset_sigma_v describe the follower offset at code 32. positive_v holds
    the mean shift of each bit above code 32 (1, 2, 4, 8, 16 units), negative_v that of the
    extra unit and of each bit below it. scale_sigma is the relative spread of a die's whole
    DAC (reference current and gm1), balance_sigma that of the upper half's scale against the
    lower half's, and positive_sigma and negative_sigma the spread of each weight that remains
    once both are taken out.
    """
    offset_mean_v: float
    offset_sigma_v: float
    positive_v: list
    negative_v: list
    scale_sigma: float
    positive_sigma: list
    negative_sigma: list
    balance_sigma: float = 0.0


def code_shift(code, positive, negative):
    """OTA input shift of a trim code: TRIM5 picks the side, TRIM4..0 the units (inverted below 32)."""
    if not 0 <= code < 64:
        raise ModelError(f"trim code {code} is outside 0 to 63")
    if code >= 32:
        return sum(weight for bit, weight in enumerate(positive) if (code >> bit) & 1)
    return -(negative[0] + sum(weight for bit, weight in enumerate(negative[1:]) if not (code >> bit) & 1))


# trim population from the short bench's draws

POSITIVE_CODES = (33, 34, 36, 40, 48)
NEGATIVE_CODES = (1, 2, 4, 8, 16)
DRAW_CODES = (0, *NEGATIVE_CODES, 31, 32, *POSITIVE_CODES)


def draw_weights(follower):
    """Offset at code 32 and the bit weights of one draw, from its follower offsets by code (V at the OTA input).

    positive holds code 33, 34, 36, 40 and 48 against 32; negative holds 32 against 31 (the extra
    unit), then code 1, 2, 4, 8 and 16 against 0.
    """
    missing = [code for code in DRAW_CODES if code not in follower]
    if missing:
        raise ModelError(f"no follower offset at codes {', '.join(map(str, missing))}")
    values = [follower[code] for code in DRAW_CODES]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ModelError("a follower offset is not a finite number")
    positive = [follower[code] - follower[32] for code in POSITIVE_CODES]
    negative = [follower[32] - follower[31]] + [follower[code] - follower[0] for code in NEGATIVE_CODES]
    return follower[32], positive, negative


def fit_dies(draws):
    """Offset spread, mean weights, common DAC scale spread and each weight's rest, from follower draws."""
    if len(draws) < 3:
        raise ModelError(f"{len(draws)} draws are too few to fit a spread")
    offsets, positive, negative = zip(*(draw_weights(follower) for follower in draws))
    offsets = np.array(offsets)
    positive, negative = np.array(positive).T, np.array(negative).T
    if np.any(positive <= 0) or np.any(negative <= 0):
        raise ModelError("a trim weight of some draw is not positive: the code map is not the DAC's")

    # split each draw's common scale and its halves' balance from the spread of its single weights
    # The halves' weights move together against each other, so weights drawn apart around the
    # common scale alone would widen the largest step.
    up = positive.sum(axis=0) / positive.sum(axis=0).mean()
    down = negative.sum(axis=0) / negative.sum(axis=0).mean()
    total = positive.sum(axis=0) + negative.sum(axis=0)
    scale = total / total.mean()
    balance = up / down - 1
    positive_rest = positive / up / positive.mean(axis=1, keepdims=True)
    negative_rest = negative / down / negative.mean(axis=1, keepdims=True)
    return TrimDies(offset_mean_v=float(offsets.mean()), offset_sigma_v=float(np.std(offsets, ddof=1)),
                    positive_v=positive.mean(axis=1).tolist(), negative_v=negative.mean(axis=1).tolist(),
                    scale_sigma=float(np.std(scale, ddof=1)),
                    positive_sigma=np.std(positive_rest, axis=1, ddof=1).tolist(),
                    negative_sigma=np.std(negative_rest, axis=1, ddof=1).tolist(),
                    balance_sigma=float(np.std(balance, ddof=1)))


def scaled_dies(population, factor):
    """The same population with every mean weight times factor, spreads kept."""
    if not (math.isfinite(factor) and factor > 0):
        raise ModelError(f"weight factor {factor!r} is not a positive number")
    return TrimDies(**{**asdict(population), "positive_v": [factor * value for value in population.positive_v],
                       "negative_v": [factor * value for value in population.negative_v]})


def code_table(positive, negative):
    """Shift of every code 0 to 63 of each die (rows), from arrays of five and six weights a die."""
    positive, negative = np.atleast_2d(positive), np.atleast_2d(negative)
    if positive.shape[1] != 5 or negative.shape[1] != 6 or positive.shape[0] != negative.shape[0]:
        raise ModelError(f"weights of shape {positive.shape} and {negative.shape}, not (n, 5) and (n, 6)")
    up = np.zeros((64, 5))
    down = np.zeros((64, 6))
    for code in range(64):
        if code >= 32:
            up[code] = [(code >> bit) & 1 for bit in range(5)]
        else:
            down[code] = [1] + [1 - ((code >> bit) & 1) for bit in range(5)]
    return positive @ up.T - negative @ down.T


def die_figures(positive, negative, gain):
    """Range down, range up and largest step (mV) at the channel output of each die, through gain."""
    if not (math.isfinite(gain) and gain > 0):
        raise ModelError(f"offset gain {gain!r} is not a positive number")
    table = gain * code_table(positive, negative)
    return {"range_down_mv": 1e3 * (table[:, 32] - table[:, 0]), "range_up_mv": 1e3 * (table[:, 63] - table[:, 32]),
            "step_max_mv": 1e3 * np.diff(table, axis=1).max(axis=1)}


def spread(values):
    """Mean, sigma, 1st and 99th percentiles, least and largest of a set of figures."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ModelError(f"{values.size} figures, some not finite")
    return {"mean": float(values.mean()), "sigma": float(np.std(values, ddof=1)),
            "p01": float(np.percentile(values, 1)), "p99": float(np.percentile(values, 99)),
            "least": float(values.min()), "largest": float(values.max())}


def draw_dies(population, count, generator):
    """Offset and weights of each model die, as (offset_v, positive, negative)."""
    offsets = population.offset_mean_v + population.offset_sigma_v * generator.standard_normal(count)
    scale = 1 + population.scale_sigma * generator.standard_normal((count, 1))
    positive = scale * np.asarray(population.positive_v) * (
        1 + np.asarray(population.positive_sigma) * generator.standard_normal((count, 5)))
    negative = scale * np.asarray(population.negative_v) * (
        1 + np.asarray(population.negative_sigma) * generator.standard_normal((count, 6)))

    # tilt the halves last, so that a population without balance draws as before
    if population.balance_sigma:
        balance = population.balance_sigma * generator.standard_normal((count, 1))
        positive = positive * (1 + balance / 2)
        negative = negative * (1 - balance / 2)
    return offsets, positive, negative


def trim_dies(parameters, population, count, generator, holds=()):
    """Trim each model die at the tester's point and read it there and at the hold points.

    holds is a list of (label, systematic offset shift V, trim step scale, charge shift C) that moves
    each die's offset, trim weights and switch charge from the tester's point. Returns a dict of
    arrays: before (output offset V at code 32), code, after (at the tester's point) and one array
    a hold point.
    """
    offsets, positive, negative = draw_dies(population, count, generator)
    result = {"before": np.empty(count), "code": np.empty(count, dtype=int), "after": np.empty(count)}
    for label, *_ in holds:
        result[label] = np.empty(count)
    for die in range(count):
        def reading(code, shift=0.0, scale=1.0, charge=0.0):
            return settled(parameters, 0.0, offsets[die] - population.offset_mean_v + shift
                           + scale * code_shift(code, positive[die], negative[die]), charge)

        code, _ = trim.search(lambda trial: trim.is_above(VCM_V + reading(trial), VCM_V))
        result["before"][die] = reading(trim.ZERO_CODE)
        result["code"][die] = code
        result["after"][die] = reading(code)
        for label, shift, scale, charge in holds:
            result[label][die] = reading(code, shift, scale, charge)
    return result
