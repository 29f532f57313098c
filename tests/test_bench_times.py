import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import bench_times  # noqa: E402

CORNERS = ("tt_27C_1v80", "ss_m40C_1v62")


def make_run(folder, start, end):
    folder.mkdir(parents=True)
    command = folder / "run.log.cmd"
    log = folder / "run.log"
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (end, end))


def test_runs_add_up_by_bench_and_corner(tmp_path):
    make_run(tmp_path / "trim" / "tt_27C_1v80_sample_1", 1000, 1400)
    make_run(tmp_path / "trim" / "tt_27C_1v80_sample_2", 1000, 1100)
    make_run(tmp_path / "step" / "ss_m40C_1v62", 2000, 2030)
    times = bench_times.table(tmp_path, CORNERS)
    assert times[("trim", "tt_27C_1v80")] == [pytest.approx(500), 2]
    assert times[("step", "ss_m40C_1v62")] == [pytest.approx(30), 1]
    assert ("step", "tt_27C_1v80") not in times


def test_unknown_corner_is_kept_apart_and_missing_command_fails(tmp_path):
    make_run(tmp_path / "step" / "nokit_corner", 0, 10)
    assert bench_times.table(tmp_path, CORNERS)[("step", "other")] == [pytest.approx(10), 1]
    empty = tmp_path / "other" / "tt_27C_1v80"
    empty.mkdir(parents=True)
    with pytest.raises(ValueError):
        bench_times.run_seconds(empty)


def test_deck_and_post_count_from_the_first_command(tmp_path):
    folder = tmp_path / "loop1" / "tt_27C_1v80"
    make_run(folder, 100, 160)
    post = folder / "post.log.cmd"
    post.write_text("python3 post.py\n")
    os.utime(post, (150, 150))
    os.utime(folder / "run.log", (170, 170))
    assert bench_times.run_seconds(folder) == pytest.approx(70)


def test_span_covers_every_file_below_and_empty_fails(tmp_path):
    make_run(tmp_path / "faults" / "one", 500, 520)
    make_run(tmp_path / "faults" / "two" / "spec", 530, 590)
    assert bench_times.span_seconds(tmp_path / "faults") == pytest.approx(90)
    (tmp_path / "empty").mkdir()
    with pytest.raises(ValueError):
        bench_times.span_seconds(tmp_path / "empty")
