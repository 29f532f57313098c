"""Phase timing of the clock generator."""

import numpy as np


def crossings(time, wave, level, rising):
    """Times at which the wave crosses the level in one direction, interpolated."""
    time = np.asarray(time, float)
    wave = np.asarray(wave, float)
    if time.size < 2 or time.size != wave.size:
        raise ValueError("a waveform needs two or more points and one value per time")
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def next_after(times, start):
    later = times[times > start]
    if later.size == 0:
        raise ValueError(f"no edge after {start:.4g} s")
    return later[0]


def gaps(time, phases_off, phases_on, vdd, period):
    """Shortest time from the last phase of one side falling to the first of the other rising.

    Each rise is paired with the nearest fall of every phase of the other side,
    within a quarter period, at half the supply. An overlap gives a negative gap.
    """
    half = vdd / 2
    falls = [crossings(time, wave, half, False) for wave in phases_off]
    result = []
    for wave in phases_on:
        for rise in crossings(time, wave, half, True):
            nearest = []
            for times in falls:
                near = times[np.abs(times - rise) < period / 4]
                if near.size:
                    nearest.append(near[np.argmin(np.abs(near - rise))])
            if len(nearest) == len(falls):
                result.append(rise - max(nearest))
    if not result:
        raise ValueError("no phase edge pair found")
    return min(result)


def edge_time(time, wave, vdd):
    """Slowest 10-90 % rise or fall time of a phase."""
    worst = 0.0
    for rising in (True, False):
        low = crossings(time, wave, 0.1 * vdd, rising)
        high = crossings(time, wave, 0.9 * vdd, rising)
        if rising:
            pairs = [(t, next_after(high, t)) for t in low if np.any(high > t)]
        else:
            pairs = [(t, next_after(low, t)) for t in high if np.any(low > t)]
        if not pairs:
            raise ValueError("no complete edge in the waveform")
        worst = max(worst, max(end - start for start, end in pairs))
    return worst


def fall_lead(time, early, late, vdd):
    """Shortest time by which the early phase falls before the delayed one."""
    half = vdd / 2
    early_falls = crossings(time, early, half, False)
    late_falls = crossings(time, late, half, False)
    leads = [next_after(late_falls, fall) - fall for fall in early_falls if np.any(late_falls > fall)]
    if not leads:
        raise ValueError("no falling edge pair found")
    return min(leads)
