# Merged fingers of an extracted cell
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import merge_fingers  # noqa: E402

CELL = """* cell, extracted by Magic
.subckt cell A B VSS
X0 vp vn rs VSS sky130_fd_pr__nfet_01v8 ad=2.175 pd=15.58 as=2.175 ps=15.58 w=7.5 l=1
X1 rs vn vp VSS sky130_fd_pr__nfet_01v8 ad=1.0 pd=8 as=2.175 ps=15.58 w=7.5 l=1
X2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=2.175 pd=15.58 as=2.175 ps=15.58 w=7.5 l=1
X3 vp vn rs VSS sky130_fd_pr__nfet_01v8 ad=2.175 pd=15.58 as=2.175 ps=15.58 w=7.5 l=2
X4 rs VSS VSS sky130_fd_pr__res_high_po_0p35 l=43
X5 VSS VSS VSS sky130_fd_pr__res_high_po_0p35 l=43
X6 A vn B VSS sky130_fd_pr__pfet_01v8
+ ad=1 pd=4 as=1 ps=4 w=2 l=2
Cw0 vp VSS 1e-15
.ends cell
"""


def instances(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_parallel_fingers_become_one_instance():
    netlist, merged, dropped = merge_fingers.merge(CELL)
    lines = instances(netlist)
    assert merged == 1 and dropped == 2
    assert set(lines) == {"X0", "X3", "X4", "X6"}

    # the swapped finger joins, the longer one stays apart
    _, _, _, parameters = merge_fingers.split_instance(lines["X0"])
    assert parameters["nf"] == "2"
    assert float(parameters["w"]) == pytest.approx(15.0)
    assert float(parameters["ad"]) == pytest.approx(3.175)
    assert float(parameters["ps"]) == pytest.approx(31.16)
    assert "nf=" not in lines["X3"]
    assert "Cw0 vp VSS 1e-15" in netlist


def test_continued_line_is_joined():
    netlist, _, _ = merge_fingers.merge(CELL)
    assert instances(netlist)["X6"].endswith("w=2 l=2")


def test_multiplier_and_garbled_lines_fail():
    with pytest.raises(merge_fingers.NetlistError, match="multiplier"):
        merge_fingers.merge(CELL.replace("w=7.5 l=2", "w=7.5 l=2 m=2"))
    with pytest.raises(merge_fingers.NetlistError, match="not a number"):
        merge_fingers.merge(CELL.replace("ad=1.0", "ad=one"))
    with pytest.raises(merge_fingers.NetlistError, match="continuation"):
        merge_fingers.merge("+ w=1\n" + CELL)


def test_missing_source_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0 and "missing" in result.stderr
