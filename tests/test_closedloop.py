import re

import pytest

from impscf import closedloop, decks, trim


def logic_deck(tmp_path, threshold_v=decks.VCM_V + trim.THRESHOLD_V):
    setup = decks.Setup(".param vdd=1.8\n.temp 27\n", "", tmp_path, "tt")
    return closedloop.deck(setup, tmp_path / closedloop.LIBRARY, closedloop.decision_edges(), threshold_v)


@pytest.fixture
def settings(tmp_path):
    return closedloop.deck_settings(logic_deck(tmp_path))


def quiet(line):
    pass


def logic_readings(offset_mv, bit_order=range(trim.CODE_BITS), invert_above=False, threshold_mv=0.22, sense=1,
                   slope_v_per_s=0.0):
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
                         "vout_v": decks.VCM_V + output_mv / 1e3, "slope_v_per_s": slope_v_per_s})
        clear = above != invert_above
        code = (code & ~trial if clear else code) | (trial >> 1)
        trial >>= 1
    pins = sum(((code >> bit) & 1) << position for position, bit in enumerate(bit_order))
    readings.append({"edge": edges[-1] + 1, "code": pins, "above": 0, "done": 1, "vout_v": decks.VCM_V})
    return readings


# decision and read edges

def test_decision_edges_follow_the_waits_from_the_entry_edge():
    assert closedloop.decision_edges(entry=0) == [240, 365, 490, 615, 740, 865]
    assert closedloop.ENTRY_EDGE == closedloop.SYNCHRONIZER_EDGES == 2
    assert closedloop.decision_edges() == [242, 367, 492, 617, 742, 867]
    assert closedloop.read_edges(closedloop.decision_edges()) == [241, 242, 243, 367, 492, 617, 742, 867, 868]


def pins_of_logic(entry, edges):
    """Pins before each read edge of a trim_ctrl that entered its search on edge entry, for a die above VCM."""
    decided = closedloop.decision_edges(entry)
    readings = {}
    for edge in closedloop.read_edges(edges):
        taken = sum(decision < edge for decision in decided)
        code = 32 if taken == 0 else 16 if taken == 1 else 8
        readings[edge] = {"edge": edge, "code": code, "above": 1, "done": int(taken == trim.CODE_BITS)}
    return readings


def test_entry_check_passes_the_logic_that_it_expects():
    edges = closedloop.decision_edges()
    closedloop.check_entry(pins_of_logic(closedloop.ENTRY_EDGE, edges), edges)


@pytest.mark.parametrize("entry", [0, 1])
def test_entry_check_refuses_an_earlier_search(entry):
    edges = closedloop.decision_edges()
    with pytest.raises(closedloop.ClosedLoopError, match="started before edge 2"):
        closedloop.check_entry(pins_of_logic(entry, edges), edges)


@pytest.mark.parametrize("entry", [3, 4])
def test_entry_check_refuses_a_later_search(entry):
    edges = closedloop.decision_edges()
    with pytest.raises(closedloop.ClosedLoopError, match="still drives code 32 after edge 242: its search started after"):
        closedloop.check_entry(pins_of_logic(entry, edges), edges)


def test_entry_check_refuses_done_before_the_search():
    edges = closedloop.decision_edges()
    readings = pins_of_logic(closedloop.ENTRY_EDGE, edges)
    readings[edges[0] - 1]["done"] = 1
    with pytest.raises(closedloop.ClosedLoopError, match=r"DONE 1\) before edge 241"):
        closedloop.check_entry(readings, edges)


# replay of the search

@pytest.mark.parametrize("offset_mv, code", [(1.0, 30), (-3.5, 40), (0.0, 32), (13.0, 2)])
def test_replay_accepts_a_correct_search(offset_mv, code, settings):
    assert closedloop.replay(logic_readings(offset_mv), settings, progress=quiet) == code


def test_replay_refuses_reversed_trim_pins(settings):
    with pytest.raises(closedloop.ClosedLoopError, match="decision 1"):
        closedloop.replay(logic_readings(1.0, bit_order=reversed(range(trim.CODE_BITS))), settings, progress=quiet)


def test_replay_refuses_an_inverted_above(settings):
    with pytest.raises(closedloop.ClosedLoopError, match="decision 2"):
        closedloop.replay(logic_readings(1.0, invert_above=True), settings, progress=quiet)


def test_replay_refuses_done_raised_early(settings):
    readings = logic_readings(-3.5)
    readings[3]["done"] = 1
    with pytest.raises(closedloop.ClosedLoopError, match="DONE"):
        closedloop.replay(readings, settings, progress=quiet)


def test_replay_refuses_a_short_record(settings):
    with pytest.raises(closedloop.ClosedLoopError, match="readings"):
        closedloop.replay(logic_readings(1.0)[:-1], settings, progress=quiet)


def test_level_refuses_a_pin_between_rails():
    with pytest.raises(closedloop.ClosedLoopError, match="between the rails"):
        closedloop.level({"trim3_0": 0.9}, "trim3_0", 1.8)
    assert closedloop.level({"trim3_0": 1.79}, "trim3_0", 1.8) == 1
    with pytest.raises(closedloop.ClosedLoopError, match="no reading"):
        closedloop.level({}, "trim3_0", 1.8)


# comparator check

def test_comparator_check_passes_a_correct_comparator(settings):
    for offset_mv in (1.0, -3.5, 0.0, 13.0, 0.2201, 0.2199):
        lines = []
        closedloop.replay(logic_readings(offset_mv), settings, progress=lines.append)
        assert not any("latch" in line for line in lines)


def test_comparator_check_fails_a_reversed_comparator(settings):
    with pytest.raises(closedloop.ClosedLoopError, match="decision 1: ABOVE latched 0"):
        closedloop.replay(logic_readings(1.0, sense=-1), settings, progress=quiet)


@pytest.mark.parametrize("offset_mv", [0.01, 0.12, 0.21])
def test_comparator_check_fails_a_sign_only_comparator(offset_mv, settings):
    # VOUT lies between VCM and VCM + 0.22 mV, where a comparator at VCM disagrees
    margin = f"{1e3 * (offset_mv - 0.22):+.3f}"
    with pytest.raises(closedloop.ClosedLoopError, match=f"decision 1: ABOVE latched 1 with VOUT {re.escape(margin)} uV"):
        closedloop.replay(logic_readings(offset_mv, threshold_mv=0.0), settings, progress=quiet)


@pytest.mark.parametrize("offset_mv, threshold_mv, latched", [(0.23, 0.24, 0), (0.2201, 0.24, 0), (0.21, 0.20, 1),
                                                               (0.2199, 0.20, 1)])
def test_comparator_check_fails_a_threshold_20_uv_off(offset_mv, threshold_mv, latched, settings):
    with pytest.raises(closedloop.ClosedLoopError, match=f"decision 1: ABOVE latched {latched}"):
        closedloop.replay(logic_readings(offset_mv, threshold_mv=threshold_mv), settings, progress=quiet)


def test_comparator_check_fails_a_doubled_threshold(settings):
    with pytest.raises(closedloop.ClosedLoopError, match="ABOVE latched 0"):
        closedloop.replay(logic_readings(0.40, threshold_mv=0.44), settings, progress=quiet)


def test_comparator_disagreement_within_the_latch_window_is_reported(settings):
    # VOUT 0.05 uV above the threshold, moving 100 V/s, moves 0.3 uV over the 3 ns latch delay
    lines = []
    readings = logic_readings(0.22005, threshold_mv=0.2201, slope_v_per_s=-100.0)
    code = closedloop.replay(readings, settings, progress=lines.append)
    assert code == closedloop.replay(logic_readings(0.22005), settings, progress=quiet) + 1
    reported = [line for line in lines if "latch delay" in line]
    assert len(reported) == 1
    assert reported[0].startswith("decision 1: ABOVE latched 0 with VOUT +0.050 uV")
    assert "within the 0.300 uV" in reported[0]


def test_comparator_disagreement_past_the_latch_window_fails(settings):
    readings = logic_readings(0.22005, threshold_mv=0.2201, slope_v_per_s=10.0)
    with pytest.raises(closedloop.ClosedLoopError, match="outside the 0.030 uV that VOUT moves over the 3.0 ns"):
        closedloop.replay(readings, settings, progress=quiet)


def test_comparator_check_uses_the_threshold_of_the_deck(tmp_path):
    # a comparator moved 60 uV by the correction agrees with a latch at VCM + 0.28 mV
    moved = closedloop.deck_settings(logic_deck(tmp_path, decks.VCM_V + 0.28e-3))
    assert moved["threshold_v"] == pytest.approx(decks.VCM_V + 0.28e-3, abs=1e-9)
    closedloop.replay(logic_readings(0.25, threshold_mv=0.28), moved, progress=quiet)
    with pytest.raises(closedloop.ClosedLoopError, match="ABOVE latched 0 with VOUT \\+10.000 uV"):
        closedloop.replay(logic_readings(0.29, threshold_mv=0.30), moved, progress=quiet)


def test_comparator_check_refuses_a_missing_reading(settings):
    reading = logic_readings(1.0)[0]
    del reading["vout_v"]
    with pytest.raises(KeyError):
        closedloop.check_comparator(reading, 1, settings)


# settings read from the deck

def test_deck_settings_of_the_bench_deck(settings):
    assert settings["threshold_v"] == pytest.approx(0.90022, abs=1e-9)
    assert settings["edge"] == "fall"
    assert settings["latch_delay_s"] == pytest.approx(3e-9)
    strobe = decks.CLOCK_DELAY_S + 241 * decks.PERIOD_S + decks.PERIOD_S / 2 + 1e-9
    assert closedloop.strobe_of(settings, 242) == pytest.approx(strobe, abs=1e-12)


def test_deck_settings_follow_the_deck(tmp_path):
    text = logic_deck(tmp_path)
    slower = text.replace(".model strobe_inverter d_inverter", ".model strobe_inverter d_inverter rise_delay=5n")
    assert closedloop.deck_settings(slower)["latch_delay_s"] == pytest.approx(7e-9)
    rising = text.replace("ALATCH dcompare dstrobe", "ALATCH dcompare dclk")
    assert closedloop.deck_settings(rising)["edge"] == "rise"
    assert closedloop.deck_settings(rising)["latch_delay_s"] == pytest.approx(2e-9)


@pytest.mark.parametrize("old, new, message", [
    ("VTESTREF tester_ref 0 0.9002200", "", "no VTESTREF"),
    ("VTESTREF tester_ref 0 0.9002200", "VTESTREF tester_ref 0 0.9oo22", "not a number"),
    ("ALATCH dcompare", "ALATCH dother", "not the comparator's output"),
    ("ACOMPARE [%vd(vout tester_ref)]", "ACOMPARE [%vd(vout other_ref)]", "not VTESTREF's node"),
    (".model strobe_inverter d_inverter", ".model strobe_inverter d_inverter rise_delay=x", "not a number"),
    (".model latch d_dff", ".model latch d_latch", "not a d_dff"),
    ("VCLK clk_src 0 PULSE(0 {vdd} ", "VCLK clk_src 0 PULSE({vdd} ", "6 fields"),
])
def test_deck_settings_refuse_a_garbled_or_missing_value(tmp_path, old, new, message):
    text = logic_deck(tmp_path)
    assert old in text
    with pytest.raises(closedloop.ClosedLoopError, match=message):
        closedloop.deck_settings(text.replace(old, new))


def strobe_figures(edge, strobe, vout, early):
    return {f"strobe_{edge}": strobe, f"vout_{edge}": vout, f"early_{edge}": early}


def test_strobe_reading_gives_the_slope(settings):
    strobe = closedloop.strobe_of(settings, 242)
    lead = strobe - closedloop.slope_time(242)
    assert lead == pytest.approx(51e-9, abs=1e-12)
    reading = closedloop.strobe_reading(strobe_figures(242, strobe, 0.9003, 0.9003 - 2e-6), 242, settings)
    assert reading["vout_v"] == 0.9003
    assert reading["slope_v_per_s"] == pytest.approx(2e-6 / lead, rel=1e-9)
    falling = closedloop.strobe_reading(strobe_figures(242, strobe, 0.9003, 0.9003 + 2e-6), 242, settings)
    assert falling["slope_v_per_s"] == pytest.approx(-2e-6 / lead, rel=1e-9)


def test_strobe_reading_refuses_another_edge(settings):
    rising = closedloop.strobe_of(settings, 242) - decks.PERIOD_S / 2
    with pytest.raises(closedloop.ClosedLoopError, match="latch is clocked"):
        closedloop.strobe_reading(strobe_figures(242, rising, 0.9, 0.9), 242, settings)
    late = closedloop.strobe_of(settings, 243)
    with pytest.raises(closedloop.ClosedLoopError, match="latch is clocked"):
        closedloop.strobe_reading(strobe_figures(242, late, 0.9, 0.9), 242, settings)
    with pytest.raises(closedloop.ClosedLoopError, match="no reading of early_242"):
        closedloop.strobe_reading({f"strobe_242": closedloop.strobe_of(settings, 242), "vout_242": 0.9}, 242, settings)


def test_deck_saves_every_node_that_its_measures_read(tmp_path):
    text = logic_deck(tmp_path)
    saved = set(re.findall(r"v\((\w+)\)", re.search(r"^save (.*)$", text, re.M)[1]))
    measured = {node for line in re.findall(r"^meas .*$", text, re.M) for node in re.findall(r"v\((\w+)\)", line)}
    assert {"vout", "clk_src", "above"} <= measured
    assert measured <= saved
    strobes = re.findall(r"^meas tran vout_(\d+) find v\(vout\) when v\(clk_src\)=0\.9000 fall=1 td=(\S+)$", text, re.M)
    assert [int(edge) for edge, _ in strobes] == closedloop.decision_edges()
    assert len(re.findall(r"^meas tran early_\d+ find v\(vout\) at=", text, re.M)) == trim.CODE_BITS


# correction from the first decision's cycles

def settling_file(path, final_v, pole, start_v=1.3):
    """A wrdata file of VOUT settling from start_v to final_v by pole a cycle, with a repeated time point."""
    from impscf import offset
    lines = []
    for cycle in range(offset.SEARCH_CYCLES[0]):
        time = offset.sample_time(cycle)
        value = final_v + (start_v - final_v) * pole ** cycle
        lines += [f"{time - 100e-9:.12e} {value:.12e}", f"{time:.12e} {value:.12e}", f"{time:.12e} {value:.12e}"]
    path.write_text("\n".join(lines) + "\n")


def test_correction_is_the_search_less_the_accurate_reading(tmp_path, monkeypatch):
    pole = 0.95247
    final = decks.VCM_V + 2.3e-3
    monkeypatch.setattr(closedloop.spice, "run",
                        lambda deck, workdir, keep: settling_file(workdir / "trim_first.txt", final, pole))
    setup = decks.Setup(".param vdd=1.8\n.temp 27\n", "", tmp_path, "tt")
    expected = final - decks.VCM_V + (1.3 - final) * pole ** (closedloop.decision_edges()[0] - 1)
    correction = closedloop.first_decision_correction(setup, tmp_path / "lib.so", 2.38e-3, progress=quiet)
    assert correction == pytest.approx(expected - 2.38e-3, abs=0.05e-6)
    # 80 uV low, less the 3.2 uV that the recovery has left at the strobe of edge 242
    assert correction == pytest.approx(-76.8e-6, abs=0.1e-6)


def test_correction_refuses_a_missing_record(tmp_path, monkeypatch):
    monkeypatch.setattr(closedloop.spice, "run", lambda deck, workdir, keep: None)
    setup = decks.Setup(".param vdd=1.8\n.temp 27\n", "", tmp_path, "tt")
    with pytest.raises(closedloop.ClosedLoopError, match="trim_first.txt was not written"):
        closedloop.first_decision_correction(setup, tmp_path / "lib.so", 0.0, progress=quiet)
    (tmp_path / "trim_first.txt").write_text("1e-6\n2e-6\n")
    with pytest.raises(closedloop.ClosedLoopError, match="no VOUT column"):
        closedloop.first_decision_correction(setup, tmp_path / "lib.so", 0.0, progress=quiet)
