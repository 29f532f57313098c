"""Phase timing of the clock generator."""

import os
from pathlib import Path

import numpy as np

PHASES = ["p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db"]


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


def nearest(times, instant, window):
    """The crossing nearest to an instant, or None when none lies within the window."""
    near = times[np.abs(times - instant) < window]
    if near.size == 0:
        return None
    return near[np.argmin(np.abs(near - instant))]


def off_lead(time, early, late, vdd, period):
    """Shortest time from the last early phase turning off to the first delayed phase turning off.

    Phases are given at their on level, so a complement must be turned over first.
    Each turn-off of the first early phase is paired with the nearest turn-off of
    every other phase within a quarter period.
    """
    half = vdd / 2
    early_offs = [crossings(time, wave, half, False) for wave in early]
    late_offs = [crossings(time, wave, half, False) for wave in late]
    result = []
    for instant in early_offs[0]:
        early_near = [nearest(times, instant, period / 4) for times in early_offs]
        late_near = [nearest(times, instant, period / 4) for times in late_offs]
        if None in early_near or None in late_near:
            continue
        result.append(min(late_near) - max(early_near))
    if not result:
        raise ValueError("no turn-off of the early and delayed phases found together")
    return min(result)


def on_levels(waves, vdd):
    """Phases at their on level: complements turned over."""
    return {name: (vdd - wave if name.endswith("b") else wave) for name, wave in waves.items()}


def timing_figures(time, waves, vdd, period, start):
    """Gaps between the sides and leads of each side's early phases, from start on."""
    missing = [name for name in PHASES if name not in waves]
    if missing:
        raise ValueError(f"phases missing from the record: {', '.join(missing)}")
    time = np.asarray(time, float)
    if time.size < 100 or time[-1] - start < 2 * period:
        raise ValueError(f"the record holds less than two periods after {start:.4g} s")
    keep = time >= start
    on = {name: np.asarray(wave, float)[keep] for name, wave in on_levels(waves, vdd).items()}
    time = time[keep]
    side1 = [on[name] for name in ("p1", "p1b", "p1d", "p1db")]
    side2 = [on[name] for name in ("p2", "p2b", "p2d", "p2db")]
    gap_12 = gaps(time, side1, side2, vdd, period)
    gap_21 = gaps(time, side2, side1, vdd, period)
    lead_1 = off_lead(time, [on["p1"], on["p1b"]], [on["p1d"], on["p1db"]], vdd, period)
    lead_2 = off_lead(time, [on["p2"], on["p2b"]], [on["p2d"], on["p2db"]], vdd, period)
    return {"gap_p1_p2_ns": gap_12 * 1e9, "gap_p2_p1_ns": gap_21 * 1e9, "gap_ns": min(gap_12, gap_21) * 1e9,
            "lead_p1_ns": lead_1 * 1e9, "lead_p2_ns": lead_2 * 1e9, "lead_ns": min(lead_1, lead_2) * 1e9}


def post():
    """Entry for the clkgen_timing bench's post script: reads $SIGNOFF_DIR and prints figures."""
    from impscf import channel

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    if not log.is_file():
        raise ValueError(f"missing run log {log}")
    settings = channel.read_settings(log.read_text(), ["supply_v", "period_s", "clock_delay_s"])
    time, columns = channel.read_wrdata(folder / "phases.txt", len(PHASES))
    # Start in the quiet time before the second rising edge, because the first period
    # starts the core from its operating point.
    start = settings["clock_delay_s"] + 0.75 * settings["period_s"]
    figures = timing_figures(time, dict(zip(PHASES, columns)), settings["supply_v"], settings["period_s"], start)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return figures
