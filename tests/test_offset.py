import json

import numpy as np
import pytest

from impscf import decks, measure, offset


def sign_magnitude_offsets(step, middle=1.2e-3, unit_error=None):
    """Readings of an ideal sign-magnitude DAC whose higher code raises the output."""
    unit_error = unit_error or {}

    def value(code):
        if code >= 32:
            weights = [(1 << bit) * (1 + unit_error.get(("up", bit), 0)) for bit in range(5) if (code >> bit) & 1]
            return middle + step * sum(weights)
        weights = [(1 << bit) * (1 + unit_error.get(("down", bit), 0)) for bit in range(5) if not (code >> bit) & 1]
        return middle - step * (1 + sum(weights))

    return {code: value(code) for code in offset.RANGE_CODES}, value


def test_superposition_of_ideal_dac():
    readings, value = sign_magnitude_offsets(0.44e-3)
    table = offset.superpose(readings)
    assert table == pytest.approx([value(code) for code in range(64)], abs=1e-12)
    figures = offset.range_figures(readings)
    assert figures["range_down_mv"] == pytest.approx(32 * 0.44, rel=1e-9)
    assert figures["range_up_mv"] == pytest.approx(31 * 0.44, rel=1e-9)
    assert figures["step_max_mv"] == pytest.approx(0.44, rel=1e-9)
    assert figures["step_min_mv"] == pytest.approx(0.44, rel=1e-9)


def test_carry_step_found_on_either_side():
    readings, _ = sign_magnitude_offsets(0.44e-3, unit_error={("up", 4): 0.05})
    figures = offset.range_figures(readings)
    assert figures["step_max_at_code"] == 47
    assert figures["step_max_mv"] == pytest.approx(0.44 * (1 + 16 * 0.05), rel=1e-6)
    readings, _ = sign_magnitude_offsets(0.44e-3, unit_error={("down", 4): 0.05})
    figures = offset.range_figures(readings)
    assert figures["step_max_at_code"] == 15
    assert figures["step_max_mv"] == pytest.approx(0.44 * (1 + 16 * 0.05), rel=1e-6)


def test_reversed_dac_gives_negative_figures():
    readings, _ = sign_magnitude_offsets(-0.44e-3)
    figures = offset.range_figures(readings)
    assert figures["range_down_mv"] < 0
    assert figures["range_up_mv"] < 0
    assert figures["step_max_mv"] < 0


def test_missing_reading_fails():
    readings, _ = sign_magnitude_offsets(0.44e-3)
    del readings[16]
    with pytest.raises(KeyError):
        offset.range_figures(readings)


def test_netlist_source_reads_a_project_extraction_once():
    # signoff heads the project's own netlist with its cell name again on the next line
    netlist = "* impscf_bias, extracted by the project\n* impscf_bias\n.subckt impscf_bias\n* impscf_sc, extracted by Magic\n"
    assert decks.netlist_source(netlist) == "extracted layout of impscf_bias, impscf_sc"


def test_netlist_source_names_extracted_and_schematic_cells():
    netlist = ("* The cells of bench trim\n* impscf_ota, extracted by Magic\n.subckt impscf_ota INN INP OUT\n.ends\n"
               "* impscf_bias\n.subckt impscf_bias VDD VSS\n.ends\n* impscf_sc\n.subckt impscf_sc VIN\n.ends\n")
    assert decks.netlist_source(netlist) == "extracted layout of impscf_ota and schematic of impscf_bias, impscf_sc"
    assert decks.netlist_source("* impscf_bias\n* impscf_sc\n") == "schematic of impscf_bias, impscf_sc"


def test_netlist_source_refuses_a_foreign_netlist():
    with pytest.raises(ValueError):
        decks.netlist_source("* nokit_cell, extracted by Magic\n.subckt nokit_cell A\n.ends\n")


def test_tester_sample_takes_out_the_chain_history():
    pole = 20 / 21
    # a chain that changed code 7.7 mV short of settled sits 18 uV off the tester 125 cycles later
    left = 7.7e-3 * pole ** 125
    assert 1.5e-5 < left < 2.5e-5
    assert offset.tester_sample(1e-3 + left, 7.7e-3, 0.0, pole, 125) == pytest.approx(1e-3, abs=1e-12)
    assert offset.tester_sample(1e-3, 2e-3, 2e-3, pole, 125) == pytest.approx(1e-3, abs=1e-15)
    assert offset.tester_sample(1e-3, 5e-3, 0.0, pole, 0) == pytest.approx(-4e-3, abs=1e-15)



DRAWN_POLE = 0.95247
UNIT_ERRORS = {("up", 0): 0.02, ("up", 4): -0.01, ("down", 1): 0.03, ("down", 3): -0.02}


def chained_records(value, pole, cycles=offset.RANGE_CYCLES, skip=offset.RANGE_SKIP_CYCLES):
    """The samples that the sweep records, for a first-order channel that starts from VCM."""
    records = {}
    level = 0.0
    for code in offset.RANGE_CODES:
        samples = []
        for _ in range(cycles):
            level = value(code) + (level - value(code)) * pole
            samples.append(decks.VCM_V + level)
        records[code] = np.array(samples[skip:])
    return records


@pytest.mark.parametrize("middle", [-3e-3, 0.0, 3e-3])
def test_sweep_reads_each_step_with_the_drawn_pole(middle):
    print(f"die at {1e3 * middle:+.0f} mV: every step of the table within 1 uV with the drawn pole")
    _, value = sign_magnitude_offsets(0.44e-3, middle=middle, unit_error=UNIT_ERRORS)
    offsets = offset.sweep_offsets(chained_records(value, DRAWN_POLE), DRAWN_POLE, progress=lambda line: None)
    known = np.diff([value(code) for code in range(64)])
    assert np.abs(np.diff(offset.superpose(offsets)) - known).max() < 1e-6


def test_nominal_pole_misreads_the_steps():
    print("the same sweep read with 20/21 misses a step by more than 5 uV")
    _, value = sign_magnitude_offsets(0.44e-3, middle=3e-3, unit_error=UNIT_ERRORS)
    records = chained_records(value, DRAWN_POLE)
    nominal = offset.sweep_offsets(records, 20 / 21, progress=lambda line: None)
    known = np.diff([value(code) for code in range(64)])
    assert np.abs(np.diff(offset.superpose(nominal)) - known).max() > 5e-6


def test_sweep_writes_its_records_and_refuses_a_short_one(tmp_path):
    print("the sweep keeps its records and refuses one of 5 samples")
    _, value = sign_magnitude_offsets(0.44e-3, unit_error=UNIT_ERRORS)
    records = chained_records(value, DRAWN_POLE)
    offset.sweep_offsets(records, DRAWN_POLE, tmp_path / "sweep.json", progress=lambda line: None)
    written = json.loads((tmp_path / "sweep.json").read_text())
    assert written["records_v"]["63"] == pytest.approx(list(records[63]), abs=1e-15)
    assert written["pole"] == DRAWN_POLE
    records[16] = records[16][:5]
    with pytest.raises(measure.MeasurementError):
        offset.sweep_offsets(records, DRAWN_POLE, progress=lambda line: None)


def test_capacitor_pole_of_the_drawn_array():
    print("C3 208.74 fF and CA 4183.78 fF give 0.952479; a missing part is refused")
    assert offset.capacitor_pole(208.739e-15, 4183.784e-15) == pytest.approx(0.9524786, abs=1e-7)
    assert offset.capacitor_pole(200e-15, 4000e-15) == pytest.approx(20 / 21, abs=1e-15)
    with pytest.raises(ValueError):
        offset.capacitor_pole(0.0, 4e-12)
    with pytest.raises(ValueError):
        offset.capacitor_pole(2e-13, float("nan"))


# kicked records of the sweep

def chain_reader(value, pole, start, kicks=None):
    """read(code) of a first-order channel from start, whose level takes kicks (cycle: volts) at given cycles."""
    state = {"level": start, "cycle": -1}
    kicks = kicks or {}
    order = []

    def read(code):
        samples = []
        for _ in range(offset.RANGE_CYCLES):
            state["cycle"] += 1
            state["level"] = value(code) + (state["level"] - value(code)) * pole + kicks.get(state["cycle"], 0.0)
            samples.append(decks.VCM_V + state["level"])
        order.append(code)
        return np.array(samples[offset.RANGE_SKIP_CYCLES:])

    return read, order


def sweep(read):
    records = offset.sweep_records(offset.RANGE_CODES, read, DRAWN_POLE, progress=lambda line: None)
    return offset.sweep_offsets(records, DRAWN_POLE, progress=lambda line: None)


def test_clean_sweep_reads_each_code_once():
    print("a sweep that starts 40 uV off code 32 reads every code once and within 0.1 uV")
    _, value = sign_magnitude_offsets(0.44e-3, middle=-0.23e-3, unit_error=UNIT_ERRORS)
    read, order = chain_reader(value, DRAWN_POLE, value(32) + 40e-6)
    offsets = sweep(read)
    assert order == list(offset.RANGE_CODES)
    assert max(abs(offsets[code] - value(code)) for code in offset.RANGE_CODES) < 0.1e-6


@pytest.mark.parametrize("sign", [1, -1])
def test_kicked_first_record_is_read_again_after_code_zero(sign):
    print(f"kicks of {sign * 3:+d} uV in code 32's first record: read again at the end, step 47 to 48 within 0.5 uV")
    _, value = sign_magnitude_offsets(0.44e-3, middle=-0.23e-3, unit_error=UNIT_ERRORS)
    kicks = {7: sign * 3e-6, 8: sign * 2.5e-6}

    # the first record alone reads code 32 more than 10 uV off
    read, _ = chain_reader(value, DRAWN_POLE, value(32) + 40e-6, kicks)
    first, rms = measure.fit_known_pole(read(32), DRAWN_POLE)
    assert rms > offset.RECORD_RMS_V
    assert abs(first - decks.VCM_V - value(32)) > 10e-6

    read, order = chain_reader(value, DRAWN_POLE, value(32) + 40e-6, kicks)
    offsets = sweep(read)
    assert order == list(offset.RANGE_CODES) + [32]
    assert offsets[32] == pytest.approx(value(32), abs=0.5e-6)
    known = value(48) - value(47)
    assert offset.superpose(offsets)[48] - offset.superpose(offsets)[47] == pytest.approx(known, abs=0.5e-6)


def test_kicked_last_record_is_read_again_after_its_neighbour():
    print("kicks in code 0's record: code 1 is read, then code 0 again, and the step from 15 to 16 is right")
    _, value = sign_magnitude_offsets(0.44e-3, middle=-0.23e-3, unit_error=UNIT_ERRORS)
    last = 13 * offset.RANGE_CYCLES
    kicks = {last + 6: 3e-6, last + 8: -3e-6, last + 10: 3e-6}
    read, order = chain_reader(value, DRAWN_POLE, value(32), kicks)
    offsets = sweep(read)
    assert order == list(offset.RANGE_CODES) + [1, 0]
    assert offsets[0] == pytest.approx(value(0), abs=0.5e-6)
    known = value(16) - value(15)
    assert offset.superpose(offsets)[16] - offset.superpose(offsets)[15] == pytest.approx(known, abs=0.5e-6)


def test_at_most_two_records_are_read_again_worst_first():
    print("kicks in every record after the first: the two worst are read again, worst first")
    _, value = sign_magnitude_offsets(0.44e-3, middle=-0.23e-3)
    kicks = {cycle: 3e-6 * (-1) ** cycle for cycle in range(12, 14 * offset.RANGE_CYCLES, 3)}
    kicks[5 * offset.RANGE_CYCLES + 7] = 9e-6
    read, order = chain_reader(value, DRAWN_POLE, value(32) + 40e-6, kicks)
    sweep(read)
    assert len(order) == len(offset.RANGE_CODES) + 2
    assert order[len(offset.RANGE_CODES)] == offset.RANGE_CODES[5]


def test_worse_second_record_leaves_the_first():
    print("a second record of code 32 with larger kicks than the first leaves the first in the sweep")
    _, value = sign_magnitude_offsets(0.44e-3, middle=-0.23e-3)
    second = 14 * offset.RANGE_CYCLES
    kicks = {7: 3e-6, 8: 2.5e-6, second + 6: -8e-6, second + 8: 8e-6}
    read, order = chain_reader(value, DRAWN_POLE, value(32) + 40e-6, kicks)
    records = offset.sweep_records(offset.RANGE_CODES, read, DRAWN_POLE, progress=lambda line: None)
    assert order == list(offset.RANGE_CODES) + [32]
    _, rms = measure.fit_known_pole(records[32], DRAWN_POLE)
    assert offset.RECORD_RMS_V < rms < 1.5e-6


@pytest.mark.parametrize("garbled_code", [32, 36])
def test_garbled_record_fails_the_sweep(garbled_code):
    print(f"a record of code {garbled_code} with a missing sample fails the sweep")
    _, value = sign_magnitude_offsets(0.44e-3)
    read, _ = chain_reader(value, DRAWN_POLE, value(32))

    def garbled(code):
        samples = read(code)
        if code == garbled_code:
            samples[3] = np.nan
        return samples

    with pytest.raises(measure.MeasurementError):
        sweep(garbled)


# first prediction of the search

def recovery(final, pole, cycles, kicks=()):
    """VOUT of a railed recovery at each cycle, with kicks (cycle, volts) that decay with the pole."""
    cycle = np.arange(cycles)
    values = final + (1.3 - final) * pole ** cycle
    for at, size in kicks:
        values = values + np.where(cycle >= at, size * pole ** np.maximum(cycle - at, 0), 0.0)
    return values


def run_first(values, start=59):
    runs = []
    result = offset.clean_first_prediction(lambda first, last: values[first:last + 1], start, runs.append, 239,
                                           lambda: 0.95247, progress=lambda line: None)
    return result, runs


def test_clean_recovery_is_fitted_once():
    values = recovery(0.9023, 0.95247, 240)
    (value, pole, rms, last), runs = run_first(values)
    assert runs == [] and last == 59
    assert value == pytest.approx(values[239], abs=0.1e-6)
    assert pole == pytest.approx(0.95247, abs=1e-6)


def test_kicked_recovery_runs_on_until_its_fit_is_clean():
    values = recovery(0.9023, 0.95247, 240, kicks=((36, -40e-6), (42, -40e-6), (70, -30e-6)))

    # the kicks pull a fit of cycles 30 to 59 far off
    _, _, rms = offset.first_prediction(values[30:60], 209)
    assert rms > offset.FIRST_FIT_RMS_V
    (value, _, rms, last), runs = run_first(values)
    assert runs == [89, 119] and last == 119
    assert rms <= offset.FIRST_FIT_RMS_V
    assert value == pytest.approx(values[239], abs=2e-6)


def test_extensions_are_bounded_by_count():
    values = 0.9 + 20e-6 * (-1.0) ** np.arange(240) + recovery(0.0, 0.95247, 240)
    (_, _, rms, last), runs = run_first(values)
    assert len(runs) == offset.FIRST_EXTENSIONS and last == 59 + offset.FIRST_EXTENSIONS * offset.FIRST_EXTENSION_CYCLES
    assert rms > offset.FIRST_FIT_RMS_V


def test_record_kicked_to_the_end_is_read_by_the_pairs_median():
    # kicks every few cycles up to cycle 110, as a recorded chain at tt showed
    kicks = [(at, (-1) ** at * 40e-6) for at in range(34, 111, 7)]
    values = recovery(0.9023, 0.95247, 240, kicks=kicks)
    (value, pole, rms, last), runs = run_first(values)
    assert runs == [89, 119] and last == 119
    assert rms > offset.FIRST_FIT_RMS_V
    assert pole == 0.95247
    assert value == pytest.approx(values[239], abs=1e-6)
    # a least-squares fit with the same pole over the same cycles lands further off
    least_squares, _ = measure.predict_known_pole(values[90:120], 0.95247, 149)
    assert abs(least_squares - values[239]) > 5 * abs(value - values[239])


def test_garbled_first_record_fails():
    values = recovery(0.9023, 0.95247, 240)
    values[45] = np.nan
    with pytest.raises(ValueError):
        run_first(values)
