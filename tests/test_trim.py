import pytest

from impscf import trim

POLE = 20 / 21


def straight_line(crossing_code, step_v):
    """Offset against code for a DAC whose higher code raises the output."""
    return lambda code: step_v * (code - crossing_code)


def trimmed_code(offset_of_code):
    code, _ = trim.search(lambda trial: trim.is_above(0.9 + offset_of_code(trial), 0.9))
    return code


@pytest.mark.parametrize("step_mv", [0.39, 0.50])
@pytest.mark.parametrize("crossing, expected", [(43.98, 44), (43.40, 43), (20.02, 20), (20.60, 21)])
def test_search_rounds_to_nearest_code(step_mv, crossing, expected):
    offset = straight_line(crossing, step_mv * 1e-3)
    code = trimmed_code(offset)
    assert code == expected
    assert abs(offset(code)) <= 0.28e-3


@pytest.mark.parametrize("crossing", [0.3, 5.7, 31.6, 32.4, 47.1, 62.8])
def test_residual_bounded_over_range(crossing):
    for step_mv in (0.39, 0.44, 0.50):
        offset = straight_line(crossing, step_mv * 1e-3)
        assert abs(offset(trimmed_code(offset))) <= 0.28e-3


def test_sign_only_search_would_stop_a_step_short():
    # A plain sign decision stops below the crossing; the rounding threshold picks 44.
    offset = straight_line(43.98, 0.44e-3)
    sign_only, _ = trim.search(lambda trial: offset(trial) > 0)
    assert sign_only == 43
    assert trimmed_code(offset) == 44


def test_decision_order_and_untrimmed_reading():
    offset = straight_line(16.23, 0.44e-3)
    code, history = trim.search(lambda trial: offset(trial) > trim.THRESHOLD_V)
    assert [trial for trial, _ in history] == [32, 16, 24, 20, 18, 17]
    assert code == 16


def test_reversed_dac_runs_to_the_end_of_the_range():
    # A DAC that lowers the output with code walks away from zero.
    offset = lambda code: 3e-3 - 0.44e-3 * (code - 32)
    assert trimmed_code(offset) == 0


def chained_search(offset_of_code, start_output_v, first_wait, next_wait):
    """Channel output settling by the sampled pole between decisions, chained from the last state."""
    output = start_output_v
    decision = 0

    def decide(trial):
        nonlocal output, decision
        waited = first_wait if decision == 0 else next_wait
        target = offset_of_code(trial)
        output = target + (output - target) * POLE ** waited
        decision += 1
        return trim.is_above(0.9 + output, 0.9)

    return trim.search(decide)[0]


def test_chained_settling_ends_at_code_16():
    offset = straight_line(32 - 6.94 / 0.44, 0.44e-3)
    assert offset(16) == pytest.approx(-0.10e-3, abs=0.01e-3)
    assert chained_search(offset, offset(32), trim.FIRST_WAIT_CYCLES, trim.NEXT_WAIT_CYCLES) == 16
    # the 60-cycle wait of the first plan clears bit 4 wrongly
    assert chained_search(offset, offset(32), 60, 60) != 16


def test_first_wait_recovers_from_a_railed_input():
    # VIN was 0.5 V, so VOUT sat at 1.3 V when trim mode was entered.
    offset = straight_line(32 + 3.0 / 0.44, 0.44e-3)
    expected = trimmed_code(offset)
    assert chained_search(offset, 0.4, trim.FIRST_WAIT_CYCLES, trim.NEXT_WAIT_CYCLES) == expected
    assert chained_search(offset, 0.4, 90, 90) != expected


def test_waits_leave_small_remainders():
    assert 0.4 * POLE ** trim.FIRST_WAIT_CYCLES < 5e-6
    assert 8e-3 * POLE ** trim.NEXT_WAIT_CYCLES < 0.05e-3
    assert trim.wait_cycles(0) == trim.FIRST_WAIT_CYCLES
    assert trim.wait_cycles(5) == trim.NEXT_WAIT_CYCLES
    with pytest.raises(trim.TrimError):
        trim.wait_cycles(6)


def test_code_bits_and_bad_codes():
    assert trim.code_bits(32) == [1, 0, 0, 0, 0, 0]
    assert trim.code_bits(43) == [1, 0, 1, 0, 1, 1]
    with pytest.raises(trim.TrimError):
        trim.code_bits(64)
    with pytest.raises(trim.TrimError):
        trim.code_bits(-1)


def test_search_errors_are_corrected_and_signed():
    searched = {32: -78e-6, 16: 1e-3, 24: 0.5e-3, 27: 0.1e-3}
    errors = trim.search_errors(searched, {27: 0.18e-3}, correction_v=-78e-6)
    assert errors == {27: pytest.approx(-2e-6, abs=1e-12)}
    errors = trim.search_errors(searched, {27: 0.18e-3, 24: 0.5e-3})
    assert errors == {27: pytest.approx(-80e-6, abs=1e-12), 24: pytest.approx(0.0, abs=1e-12)}


def test_search_errors_refuse_a_code_the_search_never_read():
    with pytest.raises(trim.TrimError, match="never read code 31"):
        trim.search_errors({32: 0.0, 27: 0.0}, {31: 0.0})
    with pytest.raises(trim.TrimError, match="no accurate reading"):
        trim.search_errors({32: 0.0}, {})


def test_compared_codes_avoid_the_code_of_the_correction():
    assert trim.compared_codes(27, {32: 0, 16: 0, 24: 0, 28: 0, 26: 0, 27: 0}) == [27]
    assert trim.compared_codes(32, {32: 0, 48: 0, 40: 0, 36: 0, 34: 0, 33: 0}) == [33]
    assert trim.compared_codes(0, {32: 0, 16: 0, 8: 0, 4: 0, 2: 0, 1: 0}) == [1]
    with pytest.raises(trim.TrimError):
        trim.compared_codes(32, {32: 0})
