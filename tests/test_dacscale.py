import hashlib
import importlib.util
import math
from pathlib import Path

import pytest

from impscf import dacscale, offset, spice

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = Path(__file__).resolve().parent / "fixtures"


def window_script():
    spec = importlib.util.spec_from_file_location("trim_window", ROOT / "scripts" / "trim_window.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def dac_offsets(up_step, down_step, middle=0.7e-3):
    """Follower offsets of a sign-magnitude DAC with one step up from mid-code and another below it."""
    return {code: middle + (code - 32) * (up_step if code >= 32 else down_step) for code in offset.RANGE_CODES}


# follower copy of the top cell


def test_follower_keeps_every_instance_in_order():
    text = dacscale.TOP.read_text()
    follower = dacscale.follower_top(text)
    print(f"{len(dacscale.instance_names(text))} instances kept in order")
    assert dacscale.instance_names(follower) == dacscale.instance_names(text)
    assert dacscale.instance_names(text)[:4] == ["xclk", "xbias", "xota", "xsc"]
    ota = [line for line in follower.splitlines() if line.lower().startswith("xota ")]
    assert ota[0].split()[1:4] == ["VOUT", "VCM", "VOUT"]
    assert f".subckt {dacscale.FOLLOWER_CELL} VDD VSS VIN VCM VOUT CLK TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VX" in follower
    assert f".include {spice.CELLS / 'impscf_trimdac.spice'}" in follower


def test_follower_refuses_a_top_it_does_not_know():
    text = dacscale.TOP.read_text()
    with pytest.raises(dacscale.DacScaleError, match="xota sits on"):
        dacscale.follower_top(text.replace("xota VX VCM VOUT", "xota VCM VX VOUT"))
    with pytest.raises(dacscale.DacScaleError, match="0 xota lines"):
        dacscale.follower_top(text.replace("xota VX", "xamp VX"))


# gain from the OTA's offset to the channel's


def test_offset_gain_is_one_plus_c2_and_cb_over_c3():
    assert dacscale.offset_gain(200e-15, 200e-15, 0.0) == pytest.approx(2.0, rel=1e-12)
    assert dacscale.offset_gain(208e-15, 209e-15, 20e-15) == pytest.approx(1 + 228 / 209, rel=1e-12)
    with pytest.raises(dacscale.DacScaleError):
        dacscale.offset_gain(200e-15, 0.0, 20e-15)
    with pytest.raises(dacscale.DacScaleError):
        dacscale.offset_gain(200e-15, 200e-15, -1e-15)


# channel figures from a known code table


@pytest.mark.parametrize("up_step, down_step", [(0.21e-3, 0.20e-3), (0.20e-3, 0.21e-3)])
def test_channel_figures_of_a_known_dac(up_step, down_step):
    gain = 1 + (208 + 20) / 209
    figures = dacscale.figures_of(dac_offsets(up_step, down_step), gain)
    print(f"up {up_step}, down {down_step}: {figures}")
    assert figures["range_down_mv"] == pytest.approx(1e3 * gain * 32 * down_step, rel=1e-9)
    assert figures["range_up_mv"] == pytest.approx(1e3 * gain * 31 * up_step, rel=1e-9)
    assert figures["step_max_mv"] == pytest.approx(1e3 * gain * max(up_step, down_step), rel=1e-9)
    assert figures["step_min_mv"] == pytest.approx(1e3 * gain * min(up_step, down_step), rel=1e-9)
    assert figures["follower_range_down_mv"] == pytest.approx(1e3 * 32 * down_step, rel=1e-9)
    assert figures["follower_step_max_mv"] == pytest.approx(1e3 * max(up_step, down_step), rel=1e-9)
    assert figures["offset_gain"] == gain


def test_a_dac_that_lowers_the_output_fails():
    falling = {code: -value for code, value in dac_offsets(0.2e-3, 0.2e-3).items()}
    with pytest.raises(dacscale.DacScaleError, match="code map"):
        dacscale.figures_of(falling, 2.0)


# ngspice output


def good_figures():
    figures = {f"offset_{code}_v": value for code, value in dac_offsets(0.2e-3, 0.2e-3).items()}
    figures.update(c2_units_f=199e-15, c3_units_f=199e-15)
    figures.update({f"it_{code}_v": 0.55 for code in offset.RANGE_CODES})
    return figures


def test_reference_outliers_are_found_in_either_direction():
    figures = good_figures()
    assert dacscale.reference_outliers(figures) == []
    figures["it_8_v"] = 0.38
    figures["it_63_v"] = 0.58
    assert dacscale.reference_outliers(figures) == [63, 8]
    figures["it_63_v"] = 0.565
    assert dacscale.reference_outliers(figures) == [8]


def test_a_missing_reference_fails():
    figures = good_figures()
    del figures["it_16_v"]
    with pytest.raises(dacscale.DacScaleError, match="it_16_v"):
        dacscale.read_figures(figures)


def test_nodeset_is_written_only_when_asked(tmp_path):
    from impscf import decks
    setup = decks.Setup(".param vdd=1.8\n.temp 27\n", "* impscf_sc\n", tmp_path, "tt")
    units = {"C2": ["xc2_r3c4"], "C3": ["xc3_r3c5"]}
    assert ".nodeset" not in dacscale.deck(setup, units)
    assert ".nodeset v(xdut.it)=0.553600" in dacscale.deck(setup, units, reference_v=0.5536)


def test_read_figures_takes_every_code():
    follower, c2, c3 = dacscale.read_figures(good_figures())
    assert sorted(follower) == sorted(offset.RANGE_CODES)
    assert c2 == c3 == 199e-15


@pytest.mark.parametrize("damage", ["missing code", "nan", "no capacitance"])
def test_missing_or_garbled_output_fails(damage):
    figures = good_figures()
    if damage == "missing code":
        del figures["offset_48_v"]
    elif damage == "nan":
        figures["offset_0_v"] = math.nan
    else:
        del figures["c3_units_f"]
    with pytest.raises(dacscale.DacScaleError, match="ngspice printed no"):
        dacscale.read_figures(figures)


def test_garbled_log_fails():
    log = "\n".join(f"{name} = {value:.6e}" for name, value in good_figures().items())
    log = log.replace("offset_63_v = ", "offset_63_v = x")
    with pytest.raises(dacscale.DacScaleError, match="offset_63_v"):
        dacscale.read_figures(spice.parse_figures(log))


def test_failed_simulation_fails(monkeypatch, tmp_path):
    from impscf import decks

    def broken(*arguments, **keywords):
        raise spice.SimulationError("ngspice failed: no convergence")

    netlist = (ROOT / "cells" / "impscf_sc.spice").read_text()
    monkeypatch.setattr(spice, "run", broken)
    setup = decks.Setup(".param vdd=1.8\n.temp 27\n", "* impscf_sc\n" + netlist, tmp_path, "tt")
    with pytest.raises(dacscale.DacScaleError, match="no convergence"):
        dacscale.measure(setup)


# spread and the make target's choices


def test_scale_spread():
    spread = dacscale.scale_spread([26.0, 28.0, 30.0])
    assert spread["scale"] == pytest.approx([26 / 28, 1.0, 30 / 28])
    assert spread["sigma"] == pytest.approx(2 / 28)
    with pytest.raises(dacscale.DacScaleError):
        dacscale.scale_spread([28.0, -1.0])


def test_picks_hold_the_extremes_in_either_order():
    window = window_script()
    for flip in (False, True):
        rows = {}
        for sample in range(1, 21):
            span = 26 + 0.1 * (sample if not flip else 21 - sample)
            rows[sample] = {"figures": {"range_down_mv": span / 2, "range_up_mv": span / 2, "span_mv": span,
                                        "step_max_mv": 0.40 + 0.001 * ((7 * sample) % 20)}}
        rows[5]["figures"]["range_up_mv"] = 11.0
        chosen = window.pick(rows, 8)
        assert len(chosen) == 8 == len(set(chosen))
        assert 5 in chosen
        assert max(rows, key=lambda sample: rows[sample]["figures"]["step_max_mv"]) in chosen
        assert (20 if not flip else 1) in chosen


def test_header_is_signoffs():
    window = window_script()
    fixture = (FIXTURES / "signoff_header_ss_m40C_1v62_sample_3.spice").read_text()
    header = window.signoff_header("ss_m40C_1v62", 3)
    assert header.replace("/opt/pdk", str(spice.PDK_ROOT)) == fixture.replace("/opt/pdk", str(spice.PDK_ROOT))
    assert hashlib.sha256(window.signoff_header("ss_m40C_1v62", 4).encode()).hexdigest() != \
        hashlib.sha256(header.encode()).hexdigest()


def test_agreement_limits():
    window = window_script()
    long = {"range_down_mv": 14.0, "range_up_mv": 13.7, "step_max_mv": 0.470}
    assert window.agreement({"range_down_mv": 14.27, "range_up_mv": 13.5, "step_max_mv": 0.479}, long)["agrees"]
    assert not window.agreement({"range_down_mv": 14.3, "range_up_mv": 13.7, "step_max_mv": 0.470}, long)["agrees"]
    assert not window.agreement({"range_down_mv": 14.0, "range_up_mv": 13.7, "step_max_mv": 0.4811}, long)["agrees"]
    assert not window.agreement({"range_down_mv": 13.7, "range_up_mv": 14.0, "step_max_mv": 0.470}, long)["agrees"]


def test_unread_command_log_fails(tmp_path, monkeypatch):
    window = window_script()
    monkeypatch.setattr(window, "OUT", tmp_path)
    folder = tmp_path / "dacscale_tt_27C_1v80" / "spec" / "dacscale" / "tt_27C_1v80_sample_1"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("range_down_mv = 13.8\nrange_up_mv = garbled\n")
    with pytest.raises(window.WindowError, match="lacks"):
        window.collect_dacscale("tt_27C_1v80", 1)
    (folder / "command.log").unlink()
    with pytest.raises(window.WindowError, match="missing"):
        window.collect_dacscale("tt_27C_1v80", 1)


# summing-node charge of the array transient


def write_counters(path, per_cycle_c):
    """An array.txt whose two counters take the given charge every cycle, read as the array bench writes it."""
    import numpy as np
    from impscf import blocks, decks
    time = np.linspace(0, decks.CLOCK_DELAY_S + 3 * decks.PERIOD_S, 4001)
    cycles = np.clip((time - decks.CLOCK_DELAY_S) / decks.PERIOD_S, 0, None)
    columns = [time, 0 * time, 0 * time] + [charge * cycles / blocks.CHARGE_SCALE_F for charge in per_cycle_c]
    columns += [0 * time] * 4
    np.savetxt(path, np.column_stack(columns), header="time p1 p1d q0 q1 a2 a3 a2 a3", comments="")


@pytest.mark.parametrize("taken_f", [442e-15, 400e-15])
def test_summing_charge_of_known_counters(monkeypatch, tmp_path, taken_f):
    from impscf import blocks, decks
    step = dacscale.SHARE_STEP_V

    # the counters take minus the charge that the array draws from VX
    def simulate(*arguments, **keywords):
        write_counters(tmp_path / "array.txt", [taken_f * step, -taken_f * step])
        return {"c2_units_f": 200e-15, "c3_units_f": 200e-15}, ""

    (tmp_path / "array.txt").write_text("left from another run\n")
    monkeypatch.setattr(blocks, "simulate", simulate)
    setup = decks.Setup(".param MC_MM_SWITCH=1\n", "", tmp_path, "tt")
    per_volt, share = dacscale.summing_charge(setup, {}, {"C2": 5e-15, "C3": 5e-15, "Cb": 20e-15}, step_v=step)
    assert per_volt == pytest.approx(taken_f, rel=1e-3)
    assert share == pytest.approx(taken_f - 430e-15, abs=0.5e-15)


def test_summing_charge_without_its_record_fails(monkeypatch, tmp_path):
    from impscf import blocks, decks
    write_counters(tmp_path / "array.txt", [1e-15, -1e-15])
    monkeypatch.setattr(blocks, "simulate", lambda *a, **k: ({"c2_units_f": 200e-15, "c3_units_f": 200e-15}, ""))
    with pytest.raises(dacscale.DacScaleError, match="missing"):
        dacscale.summing_charge(decks.Setup(".param MC_MM_SWITCH=1\n", "", tmp_path, "tt"), {},
                                {"C2": 0, "C3": 0, "Cb": 0})


def test_share_runs_without_mismatch(tmp_path):
    from impscf import decks
    setup = decks.Setup(".param MC_MM_SWITCH=1\n.option seed=3\n", "", tmp_path, "ss")
    assert dacscale.without_mismatch(setup).header == ".param MC_MM_SWITCH=0\n.option seed=3\n"
    nominal = decks.Setup(".param MC_MM_SWITCH=0\n.option seed=1\n", "", tmp_path, "ss")
    assert dacscale.without_mismatch(nominal).header == nominal.header
    with pytest.raises(dacscale.DacScaleError, match="MC_MM_SWITCH"):
        dacscale.without_mismatch(decks.Setup(".option seed=3\n", "", tmp_path, "ss"))


def test_share_deck_holds_vx_either_side_of_vcm():
    from impscf import decks
    netlist = "* impscf_sc\n" + (ROOT / "cells" / "impscf_sc.spice").read_text()
    setup = decks.Setup(".param vdd=1.8\n.temp 27\n", netlist, Path("."), "tt")
    units = {"C2": ["xc2"], "C3": ["xc3"], "CA": ["xca"]}
    text = dacscale.share_deck(setup, units)
    assert f"VX_0 vx_0 0 {decks.VCM_V - dacscale.SHARE_STEP_V:.6f}" in text
    assert f"VX_1 vx_1 0 {decks.VCM_V + dacscale.SHARE_STEP_V:.6f}" in text
