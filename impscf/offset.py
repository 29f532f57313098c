"""Offset readings of the channel in ngspice: chained trim search and code sweeps."""

import json
import re
import time as clock

import numpy as np

from impscf import decks, measure, spice, trim
from impscf.ngshared import Session

STOP_FRACTION = 0.75
TIME_STEP_S = 20e-9
LARGEST_STEP_S = 50e-9
READ_CYCLES = 10
READ_SKIP_CYCLES = 2
TRIM_VDD = 1.8
TRIM_TEMP = 27.0
HOLD_POINTS = [(1.62, -40.0), (1.62, 85.0), (1.98, -40.0), (1.98, 85.0)]
RAILED_OUTPUT_V = 1.3

# Every reading depends on a fraction of a femtocoulomb that the switches leave each
# cycle. At reltol 1e-3 a held reading at ff, 85 C, 1.98 V landed 1.7 mV from a
# 2.5 ns reference, at 1e-4 within 0.11 mV, so readings use 1e-4. The trim search
# alone runs at 1e-3, which is three times faster; its decisions stand in for a
# tester's comparator, and every figure is read again at 1e-4.

# Readings are extrapolated with the pole of the capacitor ratio, CA/(CA + C3).
# A free pole fit fails on the cycle-to-cycle scatter that ff, -40 C shows.
CHANNEL_POLE = 20 / 21


def supply_of(setup):
    match = re.search(r"^\.param vdd=([-+0-9.eE]+)\s*$", setup.header, re.M)
    if not match:
        raise ValueError("the header gives no .param vdd line")
    return float(match[1])


def sample_time(cycle):
    return decks.CLOCK_DELAY_S + cycle * decks.PERIOD_S + decks.PERIOD_S / 2 - 50e-9


def stop_time(cycle):
    return decks.CLOCK_DELAY_S + (cycle + STOP_FRACTION) * decks.PERIOD_S


class ChannelSession:
    """The channel in one ngspice session, stepped a clock cycle range at a time."""

    def __init__(self, setup, code, last_cycle, largest_step, reltol, initial=None, name="chain"):
        setup.folder.mkdir(parents=True, exist_ok=True)
        deck = setup.folder / f"{name}.sp"
        deck.write_text(decks.channel(setup, code=code, initial=initial, title=f"impscf {name}", reltol=reltol)
                        + ".end\n")
        self.session = Session(setup.folder / f"{name}.log")
        self.session.load(deck)
        self.session.command("save v(vout) v(vin)")
        self.code = code
        self.last_cycle = last_cycle
        self.largest_step = largest_step
        self.started = False
        self.supply = supply_of(setup)

    def set_code(self, code):
        for bit in range(6):
            level = self.supply if (code >> bit) & 1 else 0.0
            self.session.command(f"alter vt{bit} dc={level}")
        self.code = code

    def run_to(self, cycle):
        """Run until the middle of phase 2 of the given cycle."""
        if cycle > self.last_cycle:
            raise ValueError(f"cycle {cycle} is past the session's last cycle {self.last_cycle}")
        if not self.started:
            self.session.run_until(stop_time(cycle), TIME_STEP_S, stop_time(self.last_cycle + 1), self.largest_step)
            self.started = True
        else:
            self.session.resume_until(stop_time(cycle))

    def output(self, cycles):
        """VOUT at the end of phase 1 of each given cycle."""
        time = self.session.vector("time")
        return measure.sample(time, self.session.vector("vout"), [sample_time(c) for c in cycles], "vout")


# Each decision simulates only the first cycles after trim-mode entry or a code change
# and reads the tester's sample at its full wait (240 or 125 cycles) from a fit of the
# cycles after the skip. The first fit also finds the pole, from the recovery of the
# railed start, and the later fits use that pole: stray capacitance of the drawn array
# moves it from 20/21 by about 1e-4, which would bias a 240-cycle prediction by 20 uV.
# The skip keeps the large-signal part of that recovery out of the first fit.
SEARCH_CYCLES = (60, 16)
SEARCH_SKIP_CYCLES = (30, 2)
SEARCH_POLE_BOUNDS = (0.9, 0.99)

# At the search tolerance a few cycles of the railed recovery can take a kick of tens of
# uV, which decays with the pole but pulls a free pole off and moved the first prediction
# by up to 160 uV. A first fit whose residual is above FIRST_FIT_RMS_V is dropped, the
# record is run on by FIRST_EXTENSION_CYCLES, and its last cycles are fitted again, at
# most FIRST_EXTENSIONS times. Clean records fit within 3.4 uV rms.
#
# A record can stay kicked through both run-ons: at tt, sample 3, kicks fell on cycles 34
# to 104, the last fit left 14 uV rms, its free pole of 0.9489 moved every later
# prediction, and the search erred by 126 uV. Such a record is read instead by the median
# of the values that each pair of neighbouring cycles predicts with the array's own pole
# (array_pole): a kick that decays with the pole moves only the pair that spans it. On a
# recorded chain of that die, cycles 90 to 119 read this way gave the sample at cycle 240
# within 0.5 uV, where a least-squares fit with the same pole was 40 uV off; the later
# decisions then use the array's pole as well.
FIRST_FIT_RMS_V = 5e-6
FIRST_EXTENSION_CYCLES = 30
FIRST_EXTENSIONS = 2


def tester_sample(chained, chain_before, tester_before, pole, wait):
    """The tester's VOUT a wait after a code change, from the chain's prediction for the same wait.

    The chain and the tester differ only by what each had left to settle at the code
    change, and that difference decays with the channel pole.
    """
    return chained - (chain_before - tester_before) * pole ** wait


def first_prediction(samples, index):
    """The first decision's fit: a free pole over the recovery, and VOUT at sample index; returns (value, pole, rms)."""
    _, pole, _ = measure.fit_settling(samples, SEARCH_POLE_BOUNDS)
    value, rms = measure.predict_known_pole(samples, pole, index)
    return value, pole, rms


def clean_first_prediction(record, last_cycle, run_to, sample_cycle, kicked_pole, progress=print):
    """The first prediction from a record that is run on while its fit shows a kick.

    record(first, last) gives VOUT at those cycles and run_to(cycle) runs on. A record
    still kicked after the last run-on is read by the pairs' median with kicked_pole(), the
    array's pole. Returns (value, pole, rms of the free-pole fit, last cycle run).
    """
    for extension in range(FIRST_EXTENSIONS + 1):
        fit_from = last_cycle - (SEARCH_CYCLES[0] - SEARCH_SKIP_CYCLES[0]) + 1
        samples = record(fit_from, last_cycle)
        value, pole, rms = first_prediction(samples, sample_cycle - fit_from)
        if rms <= FIRST_FIT_RMS_V:
            return value, pole, rms, last_cycle
        if extension == FIRST_EXTENSIONS:
            pole = kicked_pole()
            value, spread = measure.predict_pairwise_median(samples, pole, sample_cycle - fit_from)
            progress(f"first fit over cycles {fit_from} to {last_cycle} still leaves {1e6 * rms:.2f} uV rms, so "
                     f"the pairs of cycles predict with the array pole {pole:.7f}, median "
                     f"{1e3 * (value - decks.VCM_V):+.4f} mV from VCM, {1e6 * spread:.2f} uV median deviation")
            return value, pole, rms, last_cycle
        progress(f"first fit over cycles {fit_from} to {last_cycle} leaves {1e6 * rms:.2f} uV rms, "
                 f"so the record runs on {FIRST_EXTENSION_CYCLES} cycles")
        last_cycle += FIRST_EXTENSION_CYCLES
        run_to(last_cycle)


def chained_trim(setup, progress=print, simulated=SEARCH_CYCLES, reference_v=None, follow=None):
    """The production procedure, chained in one session from a railed output.

    simulated gives the cycles run before the first and before each later decision. Where
    they reach the tester's waits, the sample itself decides; otherwise the fit predicts it,
    and a later prediction is moved by what the chain had left at the code change against
    the tester's VOUT there. With reference_v, the accurate reading of code 32, each
    decision is taken on the search's value less its difference from that reading at code
    32. follow gives ABOVE answers to take in place of the chain's own.
    """
    last = simulated[0] + FIRST_EXTENSIONS * FIRST_EXTENSION_CYCLES + (trim.CODE_BITS - 1) * simulated[1]
    chain = ChannelSession(setup, code=32, last_cycle=last, largest_step=LARGEST_STEP_S, reltol=decks.SEARCH_RELTOL,
                           initial={"vout": RAILED_OUTPUT_V}, name="trim_chain")
    cycle = -1
    readings = []
    pole = None
    correction = 0.0

    def decide(trial):
        nonlocal cycle, pole, correction
        kind = min(len(readings), 1)
        wait = trim.wait_cycles(len(readings))
        if trial != chain.code:
            chain.set_code(trial)
        first = cycle + 1
        cycle += simulated[kind]
        started = clock.process_time()
        chain.run_to(cycle)

        # take the sample, or predict it from the fitted cycles
        reading = {"trial": trial}
        if simulated[kind] >= wait:
            value = float(chain.output([first + wait - 1])[0])
            reading["sampled_v"] = value - decks.VCM_V
            reading["record_v"] = [float(sample) - decks.VCM_V for sample in chain.output(range(first, cycle + 1))]
            rms = 0.0
        else:
            if pole is None:
                value, pole, rms, cycle = clean_first_prediction(
                    lambda start, stop: chain.output(range(start, stop + 1)), cycle, chain.run_to,
                    first + wait - 1, lambda: array_pole(setup), progress)
            else:
                fit_from = first + SEARCH_SKIP_CYCLES[kind]
                samples = chain.output(range(fit_from, cycle + 1))
                value, rms = measure.predict_known_pole(samples, pole, first + wait - 1 - fit_from)
            if kind == 1:
                chain_before = float(chain.output([first - 1])[0])
                value = tester_sample(value, chain_before, readings[-1]["predicted_v"] + decks.VCM_V, pole, wait)
            reading.update(fit_rms_v=rms, pole=pole)
        reading["predicted_v"] = value - decks.VCM_V

        # correct by the difference from the accurate reading at code 32
        if not readings and reference_v is not None:
            if trial != trim.ZERO_CODE:
                raise trim.TrimError(f"the first decision is at code {trial}, not {trim.ZERO_CODE}")
            correction = reading["predicted_v"] - reference_v
        reading["corrected_v"] = reading["predicted_v"] - correction
        above = trim.is_above(reading["corrected_v"], 0.0)
        if follow is not None:
            above = bool(follow[len(readings)])
        readings.append(reading)

        text = f"sampled {1e3 * reading['sampled_v']:+.4f} mV" if "sampled_v" in reading else \
            f"predicted {1e3 * reading['predicted_v']:+.4f} mV"
        fit = f"pole {pole:.6f}, fit {1e6 * rms:.2f} uV, " if pole is not None else ""
        progress(f"decision {len(readings)}: code {trial}, {text} at cycle {wait}, "
                 f"{1e3 * reading['corrected_v']:+.4f} mV corrected, {'above' if above else 'below'} "
                 f"({fit}{clock.process_time() - started:.1f} s CPU)")
        return above

    code, _ = trim.search(decide)
    return {"code": code, "readings": readings, "cycles": cycle + 1, "correction_v": correction}


def fresh_offset(setup, code, name, cycles=READ_CYCLES):
    """Offset at a fixed code from VCM on every plate, extrapolated with the channel pole."""
    setup.folder.mkdir(parents=True, exist_ok=True)
    stop = stop_time(cycles - 1)
    deck = decks.channel(setup, code=code, title=f"impscf offset {name}") + f"""
.control
save v(vout)
tran {TIME_STEP_S} {stop:.9e} 0 {LARGEST_STEP_S}
wrdata {name}.txt v(vout)
.endc
.end
"""
    spice.run(deck, workdir=setup.folder, keep=f"{name}.sp")
    data = np.loadtxt(setup.folder / f"{name}.txt", ndmin=2)
    time, vout = data[:, 0], data[:, 1]
    keep = np.concatenate(([True], np.diff(time) > 0))
    samples = measure.sample(time[keep], vout[keep], [sample_time(c) for c in range(READ_SKIP_CYCLES, cycles)], "vout")
    final, rms = measure.fit_known_pole(samples, CHANNEL_POLE)
    return final - decks.VCM_V, rms


RANGE_CODES = (32, 33, 34, 36, 40, 48, 63, 31, 16, 8, 4, 2, 1, 0)
RANGE_CYCLES = 12
RANGE_SKIP_CYCLES = 4

# The first record starts from VCM on every plate, so it may settle by only a few uV a
# cycle. Kicks of 1 to 3 uV from the time-step control at reltol 1e-4 then pull its
# 8-cycle fit by 20 uV. Any other record can take them too: code 0, the last, left 3.7 uV
# rms at ff and read 50 uV off. A record whose fit leaves more than RECORD_RMS_V is read
# again after the last code, from a code change (the last code after a step to its
# neighbour), the worst RANGE_REREADS of them, and the cleaner record is kept. Clean
# records left at most 0.36 uV.
RECORD_RMS_V = 0.5e-6
RANGE_REREADS = 2

# Each code's record is extrapolated with the capacitor ratio of the array as the netlist
# gives it, CA/(CA + C3) with the drawn units and their wiring, which puts the pole near
# 0.95247 where 20/21 read a step of the superposed table up to 16 uV off. A pole fitted
# to the records themselves scattered from 0.95235 to 0.95245 at ss over 12 to 20 cycles
# a code, against 0.95247 from 60. A code change also starts a faster settling that lasts
# about three cycles, so each fit starts at cycle 4.


def array_pole(setup, name="array_pole"):
    """CA/(CA + C3) of the netlist's array: the units' capacitance at an operating point, plus their wiring."""
    from impscf import blocks
    units, wiring = blocks.capacitor_plan(setup.netlist)
    pins = "vin vcm vx vout p1 p1b p1d p1db p2 p2b p2d p2db"
    lines = [f"* impscf {name}", setup.header, setup.netlist, "VDD vdd 0 {vdd}"]
    lines += [f"V{pin} {pin} 0 {decks.VCM_V}" for pin in pins.split()]
    lines.append(f"xsc_0 {pins} vdd 0 impscf_sc")
    sums = blocks.unit_sums({part: units[part] for part in ("C3", "CA")}, "xsc_0")
    control = ["op"] + [f"let {part.lower()}_units_f = {expression}\nprint {part.lower()}_units_f"
                        for part, expression in sums.items()]
    deck = "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"
    setup.folder.mkdir(parents=True, exist_ok=True)
    figures, _ = blocks.simulate(deck, setup.folder, name, ["c3_units_f", "ca_units_f"])
    return capacitor_pole(figures["c3_units_f"] + wiring["C3"], figures["ca_units_f"] + wiring["CA"])


def capacitor_pole(c3, ca):
    if not (c3 > 0 and ca > 0):
        raise ValueError(f"C3 {c3!r} and CA {ca!r} must be positive")
    return ca / (ca + c3)


def code_sweep(setup, codes=RANGE_CODES, cycles=RANGE_CYCLES, progress=print, record="code_sweep.json"):
    """Settled offset at each code, chained in one session, extrapolated with the array's pole."""
    pole = array_pole(setup)
    progress(f"array pole {pole:.7f} (capacitor ratio of the netlist)")
    chain = ChannelSession(setup, code=codes[0], last_cycle=(len(codes) + 2 * RANGE_REREADS) * cycles,
                           largest_step=LARGEST_STEP_S, reltol=decks.ACCURATE_RELTOL, name="code_sweep")
    cycle = -1

    def read(code):
        nonlocal cycle
        if code != chain.code:
            chain.set_code(code)
        first = cycle + 1
        cycle += cycles
        chain.run_to(cycle)
        samples = chain.output(range(first + RANGE_SKIP_CYCLES, cycle + 1))
        progress(f"code {code}: {1e3 * (samples[-1] - decks.VCM_V):+.4f} mV at cycle {cycles - 1} of the code")
        return samples

    records = sweep_records(codes, read, pole, progress)
    return sweep_offsets(records, pole, setup.folder / record if record else None, progress), pole


def sweep_records(codes, read, pole, progress=print):
    """Each code's record from read(code), in order, and the worst kicked records read again at the end."""
    records = {code: read(code) for code in codes}
    spread = {code: measure.fit_known_pole(records[code], pole)[1] for code in codes}
    kicked = sorted((code for code in codes if spread[code] > RECORD_RMS_V), key=lambda code: -spread[code])
    current = codes[-1]
    for code in kicked[:RANGE_REREADS]:
        progress(f"code {code}: its record's fit leaves {1e6 * spread[code]:.2f} uV rms, so the code is read again")

        # step away first, so the record settles from a code change
        if code == current:
            read(code ^ 1)
        again = read(code)
        current = code
        _, rms_again = measure.fit_known_pole(again, pole)
        if rms_again < spread[code]:
            records[code] = again
        progress(f"code {code}: the second record leaves {1e6 * rms_again:.2f} uV rms, so the "
                 f"{'second' if rms_again < spread[code] else 'first'} is kept")
    if len(kicked) > RANGE_REREADS:
        progress(f"codes {', '.join(map(str, kicked[RANGE_REREADS:]))}: kicked too, and not read again")
    return records


def sweep_offsets(records, pole, path=None, progress=print):
    """Each code's settled offset from its record, extrapolated with the given pole."""
    offsets = {}
    for code, samples in records.items():
        final, rms = measure.fit_known_pole(samples, pole)
        offsets[code] = final - decks.VCM_V
        progress(f"code {code}: {1e3 * offsets[code]:+.4f} mV (fit {1e6 * rms:.2f} uV)")
    if path:
        path.write_text(json.dumps({"generator": "impscf/offset.py", "skip_cycles": RANGE_SKIP_CYCLES, "pole": pole,
                                    "records_v": {str(code): [float(value) for value in samples]
                                                  for code, samples in records.items()}}, indent=1) + "\n")
    return offsets


def superpose(offsets):
    """Every code's offset from the mid-code reading and the one-bit readings of a sign-magnitude DAC."""
    middle = offsets[32]
    up = [offsets[32 + (1 << bit)] - middle for bit in range(5)]
    extra = middle - offsets[31]
    down = [offsets[1 << bit] - offsets[0] for bit in range(5)]
    table = np.empty(64)
    for code in range(64):
        if code >= 32:
            table[code] = middle + sum(up[bit] for bit in range(5) if (code >> bit) & 1)
        else:
            table[code] = middle - extra - sum(down[bit] for bit in range(5) if not (code >> bit) & 1)
    return table


def range_figures(offsets):
    table = superpose(offsets)
    steps = np.diff(table)
    return {"range_down_mv": 1e3 * (offsets[32] - offsets[0]), "range_up_mv": 1e3 * (offsets[63] - offsets[32]),
            "step_max_mv": 1e3 * float(steps.max()), "step_min_mv": 1e3 * float(steps.min()),
            "step_max_at_code": int(np.argmax(steps)),
            "superposition_error_0_uv": 1e6 * (table[0] - offsets[0]),
            "superposition_error_63_uv": 1e6 * (table[63] - offsets[63])}
