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


def test_fault_reruns_add_up_by_fault_bench_and_corner(tmp_path):
    faults = tmp_path / "faults"
    make_run(faults / "s6" / "spec" / "model" / "tt_27C_1v80", 100, 400)
    make_run(faults / "s6" / "spec" / "model" / "ss_m40C_1v62", 100, 350)
    make_run(faults / "rz" / "copy" / "spec" / "loop1" / "tt_27C_1v80", 500, 530)
    post = faults / "rz" / "copy" / "spec" / "loop1" / "tt_27C_1v80" / "post.log.cmd"
    post.write_text("python3 post.py\n")
    os.utime(post, (520, 520))
    reruns = bench_times.fault_runs(faults, CORNERS)
    assert reruns[("s6", "model", "tt_27C_1v80")] == [pytest.approx(300), 1]
    assert reruns[("s6", "model", "ss_m40C_1v62")] == [pytest.approx(250), 1]
    assert reruns[("rz", "loop1", "tt_27C_1v80")] == [pytest.approx(30), 1]
    assert len(reruns) == 3


def test_fault_without_a_run_fails(tmp_path):
    faults = tmp_path / "faults"
    make_run(faults / "s6" / "spec" / "model" / "tt_27C_1v80", 100, 400)
    (faults / "late" / "spec").mkdir(parents=True)
    (faults / "late" / "spec" / "report.json").write_text("{}\n")
    with pytest.raises(ValueError):
        bench_times.fault_runs(faults, CORNERS)


def test_script_adds_the_fault_reruns_to_the_total(tmp_path):
    import subprocess
    config = tmp_path / "signoff" / "impscf"
    make_run(config / "spec" / "trim" / "tt_27C_1v80_sample_1", 0, 1000)
    make_run(config / "faults" / "s6" / "spec" / "model" / "ff_85C_1v98", 2000, 2300)
    script = Path(bench_times.__file__)
    result = subprocess.run([sys.executable, str(script), str(config / "spec")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "s6 model ff_85C_1v98: 300 s in 1 runs" in result.stdout
    assert "bench runs and fault reruns: 1300 s" in result.stdout
    (config / "faults" / "empty").mkdir()
    result = subprocess.run([sys.executable, str(script), str(config / "spec")], capture_output=True, text=True)
    assert result.returncode != 0 and "empty" in result.stderr


def test_waiting_sample_counts_from_its_own_first_file(tmp_path):
    folder = tmp_path / "trim" / "tt_27C_1v80_sample_2"
    folder.mkdir(parents=True)
    for name, moment in (("command.log.cmd", 100), ("cells.spice", 100), ("header.spice", 100),
                         ("untrimmed.sp", 400), ("untrimmed.log", 450), ("command.log", 700)):
        (folder / name).write_text("x\n")
        os.utime(folder / name, (moment, moment))
    assert bench_times.run_seconds(folder) == pytest.approx(300)

    # a command that wrote nothing of its own counts from its command file
    for name in ("untrimmed.sp", "untrimmed.log"):
        (folder / name).unlink()
    assert bench_times.run_seconds(folder) == pytest.approx(600)


def test_fault_logs_at_the_top_are_not_a_rerun(tmp_path):
    faults = tmp_path / "faults"
    make_run(faults / "s6" / "run" / "spec" / "modelgain" / "tt_27C_1v80", 200, 280)
    for name, moment in (("patch.log.cmd", 100), ("build.log.cmd", 110), ("run.log.cmd", 120), ("run.log", 900)):
        (faults / "s6" / name).write_text("x\n")
        os.utime(faults / "s6" / name, (moment, moment))
    reruns = bench_times.fault_runs(faults, CORNERS)
    assert reruns == {("s6", "modelgain", "tt_27C_1v80"): [pytest.approx(80), 1]}

    # a fault with only its own logs has no rerun to sum
    top = faults / "bare"
    top.mkdir()
    (top / "run.log.cmd").write_text("x\n")
    with pytest.raises(ValueError):
        bench_times.fault_runs(faults, CORNERS)


def test_command_that_writes_below_its_folder_counts_from_there(tmp_path):
    folder = tmp_path / "model" / "tt_27C_1v80"
    (folder / "array").mkdir(parents=True)
    for name, moment in (("command.log.cmd", 100), ("cells.spice", 100), ("array/array.sp", 110),
                         ("array/array.log", 150), ("array_charges.json", 300), ("command.log", 301)):
        (folder / name).write_text("x\n")
        os.utime(folder / name, (moment, moment))
    assert bench_times.run_seconds(folder) == pytest.approx(191)
