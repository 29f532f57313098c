import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import trim_flow  # noqa: E402
import trim_logic  # noqa: E402
from impscf import trim  # noqa: E402

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 29.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 34.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
"""

DRC_REPORT = """\
  violation type: Short
    srcs: net12 net14
    bbox = ( 20.1, 31.4 ) - ( 20.3, 31.6 ) on Layer met1
  violation type: Metal Spacing
    srcs: net3 net9
    bbox = ( 12.0, 8.2 ) - ( 12.1, 8.4 ) on Layer met2
"""


def test_figure_takes_exactly_one_count():
    assert trim_logic.figure("progress\nfailures = 0\n", "failures") == 0
    assert trim_logic.figure("failures = 17\ndone\n", "failures") == 17
    for text in ("no figure here\n", "failures = 1\nfailures = 0\n", "failures = -1\n",
                 "failures = 2.5\n", "failures = nan\n"):
        with pytest.raises(trim_logic.BenchError):
            trim_logic.figure(text, "failures")


def test_route_violations_come_from_the_last_iteration():
    assert trim_flow.route_violations(ROUTE_LOG, DRC_REPORT) == 2
    clean = ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 0.\n"
    assert trim_flow.route_violations(clean, "") == 0


def test_route_violations_need_a_count_that_the_report_agrees_with():
    with pytest.raises(trim_flow.FlowError):
        trim_flow.route_violations("[INFO DRT-0180] Post processing.\n", "")
    with pytest.raises(trim_flow.FlowError):
        trim_flow.route_violations(ROUTE_LOG, "")


CORNER_TEXT = """\
corner slow setup_endpoints 31
corner slow setup_slack 4.5663
corner slow hold_endpoints 31
corner slow hold_slack 0.9513
corner slow recovery_endpoints 24
corner slow recovery_slack 18.7847
corner slow removal_endpoints 24
corner slow removal_slack 0.2444
"""


def test_corner_slacks_are_read_once_and_finite():
    assert trim_flow.corner_slacks(CORNER_TEXT, "slow") == {
        "setup": 4.5663, "hold": 0.9513, "recovery": 18.7847, "removal": 0.2444}
    with pytest.raises(trim_flow.FlowError):
        trim_flow.corner_slacks(CORNER_TEXT, "fast")
    fast = CORNER_TEXT.replace("slow", "fast")
    for wrong in (fast.replace("setup_slack 4.5663", "setup_slack 1e30"),
                  fast.replace("setup_slack 4.5663", "setup_slack INF"),
                  fast + "corner fast hold_slack 0.3\n"):
        with pytest.raises(trim_flow.FlowError):
            trim_flow.corner_slacks(wrong, "fast")


def test_a_missing_or_garbled_recovery_or_removal_slack_fails():
    for kind in ("recovery", "removal"):
        missing = "".join(line + "\n" for line in CORNER_TEXT.splitlines()
                          if not line.startswith(f"corner slow {kind}_slack"))
        with pytest.raises(trim_flow.FlowError, match=kind):
            trim_flow.corner_slacks(missing, "slow")
        garbled = re.sub(rf"{kind}_slack \S+", f"{kind}_slack -", CORNER_TEXT)
        with pytest.raises(trim_flow.FlowError, match=kind):
            trim_flow.corner_slacks(garbled, "slow")


def test_worst_slack_takes_the_least_corner_in_either_order():
    slow = {"setup": 4.5, "hold": 0.7, "recovery": 18.8, "removal": 0.24}
    fast = {"setup": 5.6, "hold": 0.2, "recovery": 19.6, "removal": 0.15}
    for slacks in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        assert trim_flow.worst_slack(slacks, "setup") == 4.5
        assert trim_flow.worst_slack(slacks, "hold") == 0.2
        assert trim_flow.worst_slack(slacks, "recovery") == 18.8
        assert trim_flow.worst_slack(slacks, "removal") == 0.15


def test_rst_n_is_a_false_path_and_has_no_input_delay():
    sdc = (ROOT / "flow" / "trim_ctrl" / "constraint.sdc").read_text()
    delays = [line for line in sdc.splitlines() if line.startswith("set_input_delay")]
    assert delays and not any("rst_n" in line for line in delays)
    assert re.search(r"^set_false_path -from \[get_ports rst_n\]$", sdc, flags=re.MULTILINE)


def test_bench_final_code_matches_the_python_search():
    # The testbench expects the final code to be the complement of the answer pattern,
    # with the first decision's answer in its most significant bit.
    for pattern in range(64):
        answers = iter((pattern >> bit) & 1 for bit in reversed(range(trim.CODE_BITS)))
        code, history = trim.search(lambda trial: next(answers))
        assert code == ~pattern & 63
        assert [trial for trial, _ in history][0] == trim.ZERO_CODE


def test_waits_agree_with_the_python_reference():
    for path in (ROOT / "rtl" / "trim_ctrl.sv", ROOT / "rtl" / "tb" / "trim_ctrl_tb.sv"):
        text = path.read_text()
        assert int(re.search(r"FIRST_WAIT = (\d+)", text).group(1)) == trim.FIRST_WAIT_CYCLES
        assert int(re.search(r"NEXT_WAIT = (\d+)", text).group(1)) == trim.NEXT_WAIT_CYCLES


def rtl_ports(text):
    """Direction and name of every port of the module in text."""
    return re.findall(r"^\s*(input|output)\s+logic\s*(?:\[\d+:\d+\])?\s*(\w+)[,\s]*$", text,
                      flags=re.MULTILINE)


def test_rtl_has_the_stored_code_ports():
    ports = rtl_ports((ROOT / "rtl" / "trim_ctrl.sv").read_text())
    assert ("input", "fuse_code") in ports
    assert ("input", "fuse_valid") in ports
    assert [name for direction, name in ports if direction == "output"] == ["trim", "done"]


def test_every_input_of_the_flow_is_constrained():
    sdc = (ROOT / "flow" / "trim_ctrl" / "constraint.sdc").read_text()
    constrained = set()
    for line in sdc.splitlines():
        if re.match(r"\s*(create_clock|set_input_delay|set_false_path)\b", line):
            constrained.update(re.findall(r"\b(\w+)(?:\[\*\])?(?=[\s}\]])", line.split("get_ports", 1)[-1]))
    inputs = [name for direction, name in rtl_ports((ROOT / "rtl" / "trim_ctrl.sv").read_text())
              if direction == "input"]
    assert len(inputs) == 6
    missing = [name for name in inputs if name not in constrained]
    assert not missing, f"inputs with no clock, delay or false path: {missing}"


def test_cosim_wrapper_keeps_two_vectors_and_ties_the_fuses_off():
    text = (ROOT / "rtl" / "tb" / "trim_ctrl_cosim.sv").read_text()
    ports = re.findall(r"^\s*(input|output)\s+logic\s*(\[\d+:\d+\])?\s*(\w+)", text, flags=re.MULTILINE)
    assert ports == [("input", "[3:0]", "inputs"), ("output", "[6:0]", "outputs")]
    assert re.search(r"\.fuse_valid\(1'b0\)", text)
    assert re.search(r"\.fuse_code\(6'd\d+\)", text)


def test_late_decision_fault_still_applies_and_is_late(tmp_path):
    patch_file = ROOT / "tests" / "cases" / "faults" / "trim_ctrl_late_decision.patch"
    copy = tmp_path / "rtl" / "trim_ctrl.sv"
    copy.parent.mkdir()
    copy.write_text((ROOT / "rtl" / "trim_ctrl.sv").read_text())

    # apply it to a copy, as the sign-off does
    result = subprocess.run(["patch", "-p1", "--fuzz=0", "-i", str(patch_file)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    patched = copy.read_text()
    assert "count <= 8'(NEXT_WAIT);" in patched
    assert "count <= 8'(NEXT_WAIT - 1);" not in patched
    assert patch_file.read_text().splitlines()[0].startswith("Deliberate test bug")


def test_benches_and_flow_ask_for_one_thread():
    assert '"-j", "1"' in (ROOT / "scripts" / "trim_logic.py").read_text()
    assert '"-threads", "1"' in (ROOT / "scripts" / "trim_flow.py").read_text()
    config = (ROOT / "flow" / "trim_ctrl" / "config.mk").read_text()
    assert re.search(r"^export NUM_CORES = 1$", config, flags=re.MULTILINE)
