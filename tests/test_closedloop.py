import pytest

from impscf import closedloop, decks, trim


def logic_readings(offset_mv, bit_order=range(trim.CODE_BITS), invert_above=False, threshold_mv=0.22, sense=1):
    """Pins that a correct (or a faulty) trim_ctrl and comparator show to the bench for a die of a given offset."""
    step_mv = 0.44
    edges = closedloop.decision_edges()
    readings = []
    code, trial = 32, 32
    for index in range(trim.CODE_BITS):
        output_mv = offset_mv + (code - 32) * step_mv
        above = int(sense * (output_mv - threshold_mv) > 0)
        pins = sum(((code >> bit) & 1) << position for position, bit in enumerate(bit_order))
        readings.append({"edge": edges[index], "code": pins, "above": above, "done": 0,
                         "vout_v": decks.VCM_V + output_mv / 1e3})
        clear = above != invert_above
        code = (code & ~trial if clear else code) | (trial >> 1)
        trial >>= 1
    pins = sum(((code >> bit) & 1) << position for position, bit in enumerate(bit_order))
    readings.append({"edge": edges[-1] + 1, "code": pins, "above": 0, "done": 1, "vout_v": decks.VCM_V})
    return readings


def test_decision_edges_follow_the_waits():
    assert closedloop.decision_edges() == [240, 365, 490, 615, 740, 865]


@pytest.mark.parametrize("offset_mv, code", [(1.0, 30), (-3.5, 40), (0.0, 32), (13.0, 2)])
def test_replay_accepts_a_correct_search(offset_mv, code):
    assert closedloop.replay(logic_readings(offset_mv), progress=lambda line: None) == code


def test_replay_refuses_reversed_trim_pins():
    with pytest.raises(closedloop.ClosedLoopError, match="decision 1"):
        closedloop.replay(logic_readings(1.0, bit_order=reversed(range(trim.CODE_BITS))),
                          progress=lambda line: None)


def test_replay_refuses_an_inverted_above():
    with pytest.raises(closedloop.ClosedLoopError, match="decision 2"):
        closedloop.replay(logic_readings(1.0, invert_above=True), progress=lambda line: None)


def test_replay_refuses_done_raised_early():
    readings = logic_readings(-3.5)
    readings[3]["done"] = 1
    with pytest.raises(closedloop.ClosedLoopError, match="DONE"):
        closedloop.replay(readings, progress=lambda line: None)


def test_replay_refuses_a_short_record():
    with pytest.raises(closedloop.ClosedLoopError, match="readings"):
        closedloop.replay(logic_readings(1.0)[:-1], progress=lambda line: None)


def test_level_refuses_a_pin_between_rails():
    with pytest.raises(closedloop.ClosedLoopError, match="between the rails"):
        closedloop.level({"trim3_0": 0.9}, "trim3_0", 1.8)
    assert closedloop.level({"trim3_0": 1.79}, "trim3_0", 1.8) == 1
    with pytest.raises(closedloop.ClosedLoopError, match="no reading"):
        closedloop.level({}, "trim3_0", 1.8)


def test_comparator_check_passes_a_correct_comparator():
    for offset_mv in (1.0, -3.5, 0.0, 13.0, 0.23, 0.21):
        lines = []
        closedloop.replay(logic_readings(offset_mv), progress=lines.append)
        assert not any("tolerance" in line for line in lines)


def test_comparator_check_fails_a_reversed_comparator():
    with pytest.raises(closedloop.ClosedLoopError, match="decision 1: ABOVE latched 0"):
        closedloop.replay(logic_readings(1.0, sense=-1), progress=lambda line: None)


def test_comparator_check_fails_a_threshold_at_vcm():
    # VOUT 0.05 mV above VCM is 0.17 mV below the tester's threshold
    with pytest.raises(closedloop.ClosedLoopError, match="decision 1: ABOVE latched 1 with VOUT -170.0 uV"):
        closedloop.replay(logic_readings(0.05, threshold_mv=0.0), progress=lambda line: None)


def test_comparator_check_fails_a_doubled_threshold():
    with pytest.raises(closedloop.ClosedLoopError, match="ABOVE latched 0"):
        closedloop.replay(logic_readings(0.40, threshold_mv=0.44), progress=lambda line: None)


def test_comparator_disagreement_near_the_threshold_is_reported():
    # 30 uV above the threshold is inside the search tolerance, so it is reported and not failed
    lines = []
    code = closedloop.replay(logic_readings(0.25, threshold_mv=0.30), progress=lines.append)
    assert code == closedloop.replay(logic_readings(0.25, threshold_mv=0.30), progress=lambda line: None)
    reported = [line for line in lines if "tolerance" in line]
    assert len(reported) == 1 and reported[0].startswith("decision 1: ABOVE latched 0 with VOUT +30.0 uV")
    assert trim.SEARCH_TOLERANCE_V < 0.22e-3 - 0.05e-3


def test_comparator_check_refuses_a_missing_reading():
    reading = logic_readings(1.0)[0]
    del reading["vout_v"]
    with pytest.raises(KeyError):
        closedloop.check_comparator(reading, 1)


def test_deck_saves_every_node_that_its_measures_read(tmp_path):
    import re
    setup = decks.Setup(".param vdd=1.8\n.temp 27\n", "", tmp_path, "tt")
    text = closedloop.deck(setup, tmp_path / closedloop.LIBRARY, closedloop.decision_edges())
    saved = set(re.findall(r"v\((\w+)\)", re.search(r"^save (.*)$", text, re.M)[1]))
    measured = {node for line in re.findall(r"^meas .*$", text, re.M) for node in re.findall(r"v\((\w+)\)", line)}
    assert {"vout", "clk_src", "above"} <= measured
    assert measured <= saved
    strobes = re.findall(r"^meas tran vout_\d+ find v\(vout\) when v\(clk_src\)=0\.9000 fall=1 td=(\S+)$", text, re.M)
    assert len(strobes) == trim.CODE_BITS + 1
