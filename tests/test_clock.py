"""Phase timing measurements on made-up waveforms."""

import numpy as np
import pytest

from impscf import clock

VDD = 1.8
PERIOD = 4e-6


def square(time, rise, fall, edge=1e-9):
    """One pulse a period, high from rise to fall, with linear edges."""
    phase = np.mod(time, PERIOD)
    up = np.clip((phase - rise) / edge, 0, 1)
    down = np.clip((phase - fall) / edge, 0, 1)
    return VDD * (up - down)


TIME = np.arange(0, 3 * PERIOD, 0.1e-9)


def test_gap_between_sides():
    phase1 = square(TIME, 10e-9, 2.0e-6)
    phase1_delayed = square(TIME, 12e-9, 2.004e-6)
    phase2 = square(TIME, 2.010e-6, 3.99e-6)
    gap = clock.gaps(TIME, [phase1, phase1_delayed], [phase2], VDD, PERIOD)
    assert gap == pytest.approx(6e-9, abs=0.05e-9)


def test_gap_picks_the_latest_fall_in_both_orders():
    early = square(TIME, 10e-9, 2.000e-6)
    late = square(TIME, 12e-9, 2.004e-6)
    phase2 = square(TIME, 2.010e-6, 3.99e-6)
    assert clock.gaps(TIME, [early, late], [phase2], VDD, PERIOD) == pytest.approx(
        clock.gaps(TIME, [late, early], [phase2], VDD, PERIOD))


def test_overlap_is_negative():
    phase1 = square(TIME, 10e-9, 2.005e-6)
    phase2 = square(TIME, 2.002e-6, 3.99e-6)
    assert clock.gaps(TIME, [phase1], [phase2], VDD, PERIOD) == pytest.approx(-3e-9, abs=0.05e-9)


def test_edge_time_is_ten_to_ninety():
    wave = square(TIME, 10e-9, 2.0e-6, edge=2.5e-9)
    assert clock.edge_time(TIME, wave, VDD) == pytest.approx(2e-9, abs=0.05e-9)


def test_fall_lead_sign():
    early = square(TIME, 10e-9, 2.000e-6)
    late = square(TIME, 12e-9, 2.0015e-6)
    assert clock.fall_lead(TIME, early, late, VDD) == pytest.approx(1.5e-9, abs=0.05e-9)
    with pytest.raises(ValueError):
        clock.fall_lead(TIME[:20000], late[:20000], early[:20000] * 0, VDD)


def test_flat_wave_fails():
    with pytest.raises(ValueError):
        clock.edge_time(TIME, np.zeros_like(TIME), VDD)
    with pytest.raises(ValueError):
        clock.crossings(TIME, TIME[:-1], 0.9, True)


# Bench figures on eight made-up phases: side 1 on from 10 ns to 2.0 us of each period, side 2 from 2.010 us
PHASE_TIMES = {
    "p1": (10e-9, 2.000e-6), "p1b": (11e-9, 2.001e-6), "p1d": (12e-9, 2.004e-6), "p1db": (13e-9, 2.005e-6),
    "p2": (2.010e-6, 3.990e-6), "p2b": (2.011e-6, 3.991e-6), "p2d": (2.012e-6, 3.993e-6), "p2db": (2.013e-6, 3.995e-6),
}
START = 0.75 * PERIOD


def phases(**changes):
    """Phase waveforms as the bench writes them, complements low when on."""
    waves = {}
    for name, (rise, fall) in {**PHASE_TIMES, **changes}.items():
        on = square(TIME, rise, fall)
        waves[name] = VDD - on if name.endswith("b") else on
    return waves


def test_bench_figures_known_answer():
    print("gaps of 5 and 15 ns and leads of 3 and 2 ns read as such")
    figures = clock.timing_figures(TIME, phases(), VDD, PERIOD, START)
    assert figures["gap_p1_p2_ns"] == pytest.approx(5.0, abs=0.05)
    assert figures["gap_p2_p1_ns"] == pytest.approx(15.0, abs=0.05)
    assert figures["gap_ns"] == pytest.approx(5.0, abs=0.05)
    assert figures["lead_p1_ns"] == pytest.approx(3.0, abs=0.05)
    assert figures["lead_p2_ns"] == pytest.approx(2.0, abs=0.05)
    assert figures["lead_ns"] == pytest.approx(2.0, abs=0.05)


def test_least_gap_and_lead_in_both_orders():
    print("the worse side binds whichever side it is")
    figures = clock.timing_figures(TIME, phases(p1=(1e-9, 2.000e-6), p2db=(2.013e-6, 3.999e-6)), VDD, PERIOD, START)
    assert figures["gap_p2_p1_ns"] == pytest.approx(2.0, abs=0.05)
    assert figures["gap_ns"] == pytest.approx(2.0, abs=0.05)
    assert figures["gap_p1_p2_ns"] == pytest.approx(5.0, abs=0.05)
    figures = clock.timing_figures(TIME, phases(p1d=(12e-9, 2.0015e-6), p1db=(13e-9, 2.0025e-6)), VDD, PERIOD, START)
    assert figures["lead_p1_ns"] == pytest.approx(0.5, abs=0.05)
    assert figures["lead_ns"] == pytest.approx(0.5, abs=0.05)
    assert figures["lead_p2_ns"] == pytest.approx(2.0, abs=0.05)


def test_late_complement_binds_the_lead():
    print("a complement that turns off after its true phase shortens the lead")
    figures = clock.timing_figures(TIME, phases(p2b=(2.011e-6, 3.9925e-6)), VDD, PERIOD, START)
    assert figures["lead_p2_ns"] == pytest.approx(0.5, abs=0.05)


def test_swapped_edges_read_negative():
    print("a delayed phase that falls first and sides that overlap read negative")
    figures = clock.timing_figures(TIME, phases(p1d=(12e-9, 1.998e-6)), VDD, PERIOD, START)
    assert figures["lead_p1_ns"] == pytest.approx(-3.0, abs=0.05)
    figures = clock.timing_figures(TIME, phases(p2=(1.990e-6, 3.990e-6)), VDD, PERIOD, START)
    assert figures["gap_p1_p2_ns"] == pytest.approx(-15.0, abs=0.05)


def test_missing_or_short_records_fail():
    print("a missing phase, a flat phase and a record under two periods are refused")
    waves = phases()
    del waves["p2d"]
    with pytest.raises(ValueError, match="p2d"):
        clock.timing_figures(TIME, waves, VDD, PERIOD, START)
    waves = phases()
    waves["p1d"] = np.zeros_like(TIME)
    with pytest.raises(ValueError):
        clock.timing_figures(TIME, waves, VDD, PERIOD, START)
    with pytest.raises(ValueError, match="two periods"):
        clock.timing_figures(TIME, phases(), VDD, PERIOD, 2 * PERIOD)


def write_bench_run(folder, waves, log=" supply_v = 1.8\n period_s = 4e-06\n clock_delay_s = 0\n"):
    columns = []
    for name in clock.PHASES:
        columns += [TIME, waves[name]]
    np.savetxt(folder / "phases.txt", np.column_stack(columns))
    (folder / "run.log").write_text(log)


def test_post_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    print("the post script prints the figures of a written run")
    write_bench_run(tmp_path, phases())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figures = clock.post()
    assert figures["gap_ns"] == pytest.approx(5.0, abs=0.05)
    assert "lead_ns = 2" in capsys.readouterr().out


def test_post_fails_on_a_missing_or_garbled_run(tmp_path, monkeypatch):
    print("a missing log, a log without its settings and a missing record are refused")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="run log"):
        clock.post()
    write_bench_run(tmp_path, phases(), log=" supply_v = 1.8\n period_s = 4e-06\n")
    with pytest.raises(ValueError, match="clock_delay_s"):
        clock.post()
    write_bench_run(tmp_path, phases())
    (tmp_path / "phases.txt").unlink()
    with pytest.raises(ValueError, match="missing waveform"):
        clock.post()
