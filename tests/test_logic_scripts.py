import re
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


def test_corner_slacks_are_read_once_and_finite():
    text = "corner slow setup_slack 4.5663\ncorner slow hold_slack 0.9513\n"
    assert trim_flow.corner_slacks(text, "slow") == {"setup": 4.5663, "hold": 0.9513}
    with pytest.raises(trim_flow.FlowError):
        trim_flow.corner_slacks(text, "fast")
    with pytest.raises(trim_flow.FlowError):
        trim_flow.corner_slacks("corner fast setup_slack 1e30\ncorner fast hold_slack 0.3\n", "fast")
    with pytest.raises(trim_flow.FlowError):
        trim_flow.corner_slacks("corner fast setup_slack INF\ncorner fast hold_slack 0.3\n", "fast")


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
