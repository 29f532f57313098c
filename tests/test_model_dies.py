"""Trim population of the model from the short bench's draws."""

import hashlib
import importlib.util
import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from impscf import dacscale, model, offset

ROOT = Path(__file__).resolve().parent.parent
CORNER = "ss_m40C_1v62"
GAIN = 2.0
UP_UNIT_V = 0.21e-3
DOWN_UNIT_V = 0.19e-3
EXTRA_V = 0.20e-3
SCALE_SIGMA = 0.04


def load_script(name):
    sys.path.insert(0, str(ROOT / "scripts"))
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model_dies = load_script("model_dies")
trim_window = load_script("trim_window")


def follower_of(offset_v, scale, up=UP_UNIT_V, down=DOWN_UNIT_V, extra=EXTRA_V):
    """Follower offsets at the short bench's codes of an ideal sign-magnitude DAC."""
    positive = [scale * up * 2 ** bit for bit in range(5)]
    negative = [scale * extra] + [scale * down * 2 ** bit for bit in range(5)]
    return {code: offset_v + model.code_shift(code, positive, negative) for code in dacscale.CODES}


def synthetic_draws(count, seed=5):
    generator = np.random.default_rng(seed)
    offsets = 1e-3 * generator.standard_normal(count)
    scales = 1 + SCALE_SIGMA * generator.standard_normal(count)
    return [follower_of(offset_v, scale) for offset_v, scale in zip(offsets, scales)]


def command_log(follower, sample, corner=CORNER, gain=GAIN):
    digest = hashlib.sha256(trim_window.signoff_header(corner, sample).encode()).hexdigest()
    lines = [f"trim DAC scale on {corner}, seed {sample}", f"header sha256 {digest}"]
    lines += [f"follower code {code}: {1e3 * value:+.6f} mV" for code, value in sorted(follower.items())]
    lines += [f"{name} = {value:.6g}" for name, value in dacscale.figures_of(follower, gain).items()]
    return "\n".join(lines + ["ngspice_cpu_s = 20.000"]) + "\n"


def write_run(folder, draws, corner=CORNER):
    for sample, follower in enumerate(draws, start=1):
        path = folder / "spec" / "dacscale" / f"{corner}_sample_{sample}"
        path.mkdir(parents=True)
        (path / "command.log").write_text(command_log(follower, sample, corner))
        (path / "cells.spice").write_text("* cells\n")
    (folder / "commit.txt").write_text("abc1234\n")
    return folder


# weights and figures


def test_weights_follow_the_short_bench_codes():
    print("weights of one draw: up from 33..48 against 32, extra unit 32 against 31, down from 1..16 against 0")
    offset_v, positive, negative = model.draw_weights(follower_of(0.5e-3, 1.0))
    assert offset_v == pytest.approx(0.5e-3)
    assert positive == pytest.approx([UP_UNIT_V * 2 ** bit for bit in range(5)])
    assert negative == pytest.approx([EXTRA_V] + [DOWN_UNIT_V * 2 ** bit for bit in range(5)])


def test_die_figures_match_the_short_bench_in_both_orders():
    print("model die figures against offset.range_figures, with up and down units swapped both ways")
    for up, down in ((UP_UNIT_V, DOWN_UNIT_V), (DOWN_UNIT_V, UP_UNIT_V)):
        follower = follower_of(0.3e-3, 1.0, up=up, down=down)
        follower[33] += 0.02e-3
        follower[63] += 0.02e-3
        _, positive, negative = model.draw_weights(follower)
        figures = model.die_figures(np.array([positive]), np.array([negative]), GAIN)
        bench = offset.range_figures({code: GAIN * value for code, value in follower.items()})
        for name in ("range_down_mv", "range_up_mv", "step_max_mv"):
            assert figures[name][0] == pytest.approx(bench[name], rel=1e-9), name
        assert figures["range_up_mv"][0] == pytest.approx(1e3 * GAIN * (31 * up + 0.02e-3), rel=1e-9)
        assert figures["range_down_mv"][0] == pytest.approx(1e3 * GAIN * (EXTRA_V + 31 * down), rel=1e-9)


def test_die_figures_refuse_a_bad_gain_or_shape():
    with pytest.raises(model.ModelError):
        model.die_figures(np.ones((1, 5)), np.ones((1, 6)), 0.0)
    with pytest.raises(model.ModelError):
        model.die_figures(np.ones((1, 6)), np.ones((1, 5)), GAIN)


def test_fit_recovers_a_known_spread():
    print(f"400 synthetic draws, scale sigma {SCALE_SIGMA}: fitted spread and model dies' range")
    draws = synthetic_draws(400)
    population = model.fit_dies(draws)
    assert population.scale_sigma == pytest.approx(SCALE_SIGMA, rel=0.1)
    assert population.offset_sigma_v == pytest.approx(1e-3, rel=0.1)
    assert population.positive_v[0] == pytest.approx(UP_UNIT_V, rel=0.01)
    assert population.negative_v[0] == pytest.approx(EXTRA_V, rel=0.01)
    assert max(population.positive_sigma + population.negative_sigma) < 1e-6

    table = model_dies.compare([{"figures": dacscale.figures_of(follower, GAIN)} for follower in draws],
                               population, GAIN, count=4000)
    for name, nominal in (("range_up_mv", 31 * UP_UNIT_V), ("range_down_mv", EXTRA_V + 31 * DOWN_UNIT_V)):
        expected = 1e3 * GAIN * nominal
        print(f"{name}: expected {expected:.3f} mV, model {table[name]['model']['mean']:.3f}, "
              f"draws {table[name]['transistors']['mean']:.3f}")
        for source in ("model", "transistors"):
            assert table[name][source]["mean"] == pytest.approx(expected, rel=0.01)
            assert table[name][source]["sigma"] == pytest.approx(SCALE_SIGMA * expected, rel=0.15)


def test_fit_keeps_the_halves_together():
    print("400 synthetic draws with the halves tilted by 1.5 %: balance and the largest step's spread")
    generator = np.random.default_rng(9)
    draws = []
    for offset_v, scale, tilt in zip(1e-3 * generator.standard_normal(400),
                                     1 + SCALE_SIGMA * generator.standard_normal(400),
                                     0.015 * generator.standard_normal(400)):
        follower = follower_of(offset_v, scale, up=UP_UNIT_V * (1 + tilt / 2), down=DOWN_UNIT_V * (1 - tilt / 2),
                               extra=EXTRA_V * (1 - tilt / 2))
        draws.append(follower)
    population = model.fit_dies(draws)
    assert population.balance_sigma == pytest.approx(0.015, rel=0.1)
    assert max(population.positive_sigma + population.negative_sigma) < 1e-3
    table = model_dies.compare([{"figures": dacscale.figures_of(follower, GAIN)} for follower in draws],
                               population, GAIN, count=4000)
    step = table["step_max_mv"]
    print(f"largest step sigma: model {step['model']['sigma']:.4f} mV, draws {step['transistors']['sigma']:.4f} mV")
    assert step["model"]["sigma"] == pytest.approx(step["transistors"]["sigma"], rel=0.15)
    assert step["model"]["mean"] == pytest.approx(step["transistors"]["mean"], rel=0.01)


def test_fit_refuses_a_reversed_code_map():
    draws = [{code: -value for code, value in follower.items()} for follower in synthetic_draws(10)]
    with pytest.raises(model.ModelError):
        model.fit_dies(draws)


def test_scaled_dies_keep_the_spreads():
    population = model.fit_dies(synthetic_draws(50))
    scaled = model.scaled_dies(population, 0.5)
    assert scaled.positive_v == pytest.approx([0.5 * value for value in population.positive_v])
    assert scaled.scale_sigma == population.scale_sigma
    with pytest.raises(model.ModelError):
        model.scaled_dies(population, -1.0)


# draws file


def test_read_draws_takes_every_sample(tmp_path):
    draws = synthetic_draws(model_dies.LEAST_DRAWS)
    read, run = model_dies.read_draws(write_run(tmp_path, draws), CORNER)
    assert len(read) == run["samples"] == model_dies.LEAST_DRAWS
    assert run["commit"] == "abc1234" and run["vdd"] == 1.62 and run["temp"] == -40
    assert read[6]["follower"][48] == pytest.approx(draws[6][48], abs=1e-9)


def test_read_draws_refuses_a_missing_folder(tmp_path):
    with pytest.raises(model_dies.DrawsError, match="missing"):
        model_dies.read_draws(tmp_path / "nowhere", CORNER)


def test_read_draws_refuses_too_few_draws(tmp_path):
    folder = write_run(tmp_path, synthetic_draws(16))
    with pytest.raises(model_dies.DrawsError, match="16 samples"):
        model_dies.read_draws(folder, CORNER)


def test_read_draws_refuses_a_gap(tmp_path):
    folder = write_run(tmp_path, synthetic_draws(model_dies.LEAST_DRAWS + 1))
    shutil.rmtree(folder / "spec" / "dacscale" / f"{CORNER}_sample_40")
    with pytest.raises(model_dies.DrawsError, match="not 1 to"):
        model_dies.read_draws(folder, CORNER)


def test_read_draws_refuses_a_garbled_log(tmp_path):
    folder = write_run(tmp_path, synthetic_draws(model_dies.LEAST_DRAWS))
    path = folder / "spec" / "dacscale" / f"{CORNER}_sample_7" / "command.log"
    path.write_text(path.read_text().replace("follower code 16:", "follower code sixteen:"))
    with pytest.raises(model_dies.DrawsError, match="code 16"):
        model_dies.read_draws(folder, CORNER)


def test_read_draws_refuses_another_corner(tmp_path):
    folder = write_run(tmp_path, synthetic_draws(model_dies.LEAST_DRAWS), corner="tt_27C_1v80")
    for sample in range(1, model_dies.LEAST_DRAWS + 1):
        old = folder / "spec" / "dacscale" / f"tt_27C_1v80_sample_{sample}"
        old.rename(old.with_name(f"{CORNER}_sample_{sample}"))
    with pytest.raises(model_dies.DrawsError, match="header"):
        model_dies.read_draws(folder, CORNER)


def test_read_draws_refuses_a_run_without_a_commit(tmp_path):
    folder = write_run(tmp_path, synthetic_draws(model_dies.LEAST_DRAWS))
    (folder / "commit.txt").unlink()
    with pytest.raises(model_dies.DrawsError, match="commit"):
        model_dies.read_draws(folder, CORNER)


# script


def run_spread(folder, tmp_path):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "model_dies.py"), "--spread", CORNER,
                           "--draws", str(folder), "--out", str(tmp_path / "spread.json")],
                          capture_output=True, text=True, cwd=ROOT)


def test_spread_script_prints_both_sources(tmp_path):
    result = run_spread(write_run(tmp_path / "run", synthetic_draws(model_dies.LEAST_DRAWS)), tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert "| Range down (mV) | transistors |" in result.stdout and "| Largest step (mV) | model |" in result.stdout
    assert (tmp_path / "spread.md").is_file()


def test_spread_script_fails_on_a_garbled_run(tmp_path):
    folder = write_run(tmp_path / "run", synthetic_draws(model_dies.LEAST_DRAWS))
    (folder / "spec" / "dacscale" / f"{CORNER}_sample_3" / "command.log").write_text("range_down_mv = 13.1\n")
    result = run_spread(folder, tmp_path)
    assert result.returncode == 1
    assert "sample 3" in result.stderr and not (tmp_path / "spread.json").exists()


# offset-trim figure


def dies_record(draws):
    population = model.fit_dies(draws)
    return {"corner": "tt, 1.8 V, 27 C, passives nom", "population": population.__dict__,
            "draws": {"corner": "tt_27C_1v80", "vdd": 1.8, "temp": 27.0, "samples": len(draws), "commit": "abc1234"},
            "tester": {"offset_v": 0.0, "charge_c": 0.0},
            "holds": [{"label": "hold_1.62V_-40C", "offset_shift_v": 1e-5, "step_scale": 1.05, "charge_shift_c": 0.0}]}


def test_trim_figure_names_the_population_run(tmp_path, monkeypatch):
    model_plots = load_script("model_plots")
    monkeypatch.setattr(model_plots, "MODEL_DIES", 50)
    parameters, _ = model.load(ROOT / "tests" / "cases" / "model" / "ideal_parameters.json")
    path = tmp_path / "dies.json"
    path.write_text(json.dumps(dies_record(synthetic_draws(20))))
    titles = []
    monkeypatch.setattr(model_plots.plt.Axes, "set_title", lambda axes, text, **_: titles.append(text))
    model_plots.trim_figure(parameters, path, tmp_path / "offset_trim.png")
    print(titles[0])
    assert "20 draws of the short bench at tt_27C_1v80 (1.8 V, 27 C)" in titles[0]
    assert "signoff samples 1 to 20, commit abc1234" in titles[0]
    assert (tmp_path / "offset_trim.png").is_file()


def test_trim_figure_refuses_a_record_without_its_run(tmp_path):
    record = dies_record(synthetic_draws(20))
    del record["draws"]
    path = tmp_path / "dies.json"
    path.write_text(json.dumps(record))
    result = subprocess.run([sys.executable, "-c", "import sys; sys.path.insert(0, 'scripts'); import model_plots; "
                             f"model_plots.load_dies({str(path)!r})"], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1 and "garbled" in result.stderr
