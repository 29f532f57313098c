import pytest

from impscf import closedloop, decks, trim


def logic_readings(offset_mv, bit_order=range(trim.CODE_BITS), invert_above=False):
    """Pins that a correct (or a faulty) trim_ctrl shows to the bench for a die of a given offset."""
    step_mv = 0.44
    edges = closedloop.decision_edges()
    readings = []
    code, trial = 32, 32
    for index in range(trim.CODE_BITS):
        output_mv = offset_mv + (code - 32) * step_mv
        above = int(output_mv > step_mv / 2)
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
