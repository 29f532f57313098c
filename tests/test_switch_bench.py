import math
import sys
from dataclasses import replace

import pytest

from impscf import spice

sys.path.insert(0, str(spice.ROOT / "scripts"))

import size_switches  # noqa: E402
import switch_bench as bench  # noqa: E402
from tables import read_columns  # noqa: E402

JUNCTIONS = "ad=0.29 as=0.29 pd=2.58 ps=2.58"


def switch_lines(name, left, right, phase, wn, wp):
    return [f"X{name}N {left} {phase} {right} VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.35 {JUNCTIONS}",
            f"X{name}P {left} {phase}B {right} VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 {JUNCTIONS}"]


def cell_text(s4_width=1, dummy_width=0.5, drop=None):
    lines = ["* test cell", ".subckt impscf_sc VIN VCM VX VOUT P1 P1B P2 P2B VDD VSS"]
    lines += switch_lines("S1", "VIN", "a2", "P1", 0.42, 1)
    lines += switch_lines("S2", "a2", "VCM", "P2", 0.42, 1)
    lines += switch_lines("S5", "VOUT", "a3", "P1", 0.42, 1)
    lines += switch_lines("S6", "a3", "VCM", "P2", 0.42, 1)
    lines += switch_lines("S3", "b", "VX", "P1", 1, 1)
    lines += switch_lines("S4", "b", "VCM", "P2", s4_width, 1)
    lines += [f"XD3N VX P1B VX VSS sky130_fd_pr__nfet_01v8_lvt w={dummy_width} l=0.35 {JUNCTIONS}",
              "XD3P VX P1 VX VDD sky130_fd_pr__pfet_01v8_lvt",
              f"+ w={dummy_width} l=0.35 {JUNCTIONS}"]
    lines += [f"XC2_{k} b a2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92" for k in range(2)]
    lines += [f"XC3_{k} b a3 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92" for k in range(2)]
    lines += ["XCA VX VOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92",
              "XSP VCM VCM sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92",
              "CW_a2 a2 VSS 7.5f", "CW_b b VSS 7.5f", "CBP_1 a2 VSS 2f", ".ends impscf_sc"]
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    return "\n".join(lines) + "\n"


def extracted_text(flip=False, drop=None):
    capacitors = [("X1", "b", "a2", "mim"), ("X2", "a2", "b", "mim"), ("X3", "b", "a3", "mim"),
                  ("X4", "a3", "b", "mim"), ("X5", "VX", "VOUT", "mim"), ("X6", "VSS", "VSS", "mim"),
                  ("Cw0", "a2", "VSS", "3e-15"), ("Cw1", "a2", "b", "1f"), ("Cw2", "b", "VSS", "2e-14"),
                  ("Cw3", "VX", "b", "5e-16"), ("Cw4", "VCM", "a3", "2f"), ("Cw5", "P1", "P1B", "2f")]
    lines = ["* impscf_sc, extracted by Magic",
             ".subckt impscf_sc VIN VCM VX VOUT P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS",
             "X0 VIN P1D a2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35"]
    for name, left, right, value in capacitors:
        if flip:
            left, right = right, left
        if value == "mim":
            lines.append(f"{name} {left} {right} sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92")
        else:
            lines.append(f"{name} {left} {right} {value}")
    lines.append("Cw6 VSS a3\n+ 1.5f" if flip else "Cw6 a3 VSS\n+ 1.5f")
    if drop:
        lines = [line for line in lines if drop not in line.split()[1:3]]
    return "\n".join(lines + [".ends impscf_sc"]) + "\n"


def test_parse_value_suffixes():
    assert bench.parse_value("7.5f") == pytest.approx(7.5e-15)
    assert bench.parse_value("2p") == pytest.approx(2e-12)
    assert bench.parse_value("1meg") == pytest.approx(1e6)
    assert bench.parse_value("1m") == pytest.approx(1e-3)
    assert bench.parse_value("0.42") == pytest.approx(0.42)
    with pytest.raises(bench.BenchError):
        bench.parse_value("7.5x")


def test_read_cell_sizes_and_loads():
    cell = bench.read_cell(cell_text())
    assert cell.switches["S1"]["n"].w == pytest.approx(0.42)
    assert cell.switches["S1"]["p"].w == pytest.approx(1.0)
    assert cell.dummies["D3"]["p"].w == pytest.approx(0.5)
    assert cell.switches["S3"]["n"].junctions == JUNCTIONS
    assert bench.load_node(cell, "S1") == "a2"
    assert bench.load_node(cell, "S2") == "a2"
    assert bench.load_node(cell, "S3") == "b"
    assert bench.load_node(cell, "S6") == "a3"
    units = {(6.92, 6.92): 100e-15}
    assert bench.node_capacitance(cell, "a2", units) == pytest.approx(209.5e-15)
    assert bench.node_capacitance(cell, "b", units) == pytest.approx(407.5e-15)
    assert bench.matching_problems(cell) == []


def test_matching_rules_catch_unequal_pair_and_full_size_dummy():
    problems = bench.matching_problems(bench.read_cell(cell_text(s4_width=2, dummy_width=1)))
    assert "S4 nfet differs from S3" in problems
    assert "D3 nfet is not half of S3" in problems


def test_project_cell_reads_and_keeps_its_matching():
    cell = bench.read_cell(bench.CELL.read_text())
    assert set(bench.SWITCH_NAMES) <= set(cell.switches)
    assert bench.matching_problems(cell) == []


def test_missing_junctions_fail():
    text = cell_text().replace(f"w=0.42 l=0.35 {JUNCTIONS}", "w=0.42 l=0.35", 1)
    with pytest.raises(bench.BenchError, match="lacks ad"):
        bench.read_cell(text)


def test_missing_switch_fails():
    with pytest.raises(bench.BenchError, match="S4"):
        bench.read_cell(cell_text(drop="XS4"))


def test_missing_subckt_fails():
    with pytest.raises(bench.BenchError):
        bench.read_cell(cell_text().replace("impscf_sc", "other"))


def test_missing_unit_value_fails():
    cell = bench.read_cell(cell_text())
    with pytest.raises(bench.BenchError):
        bench.node_capacitance(cell, "a2", {})


@pytest.mark.parametrize("flip", [False, True])
def test_extracted_loads_known_answer(flip):
    capacitors = bench.read_extraction(extracted_text(flip), {"a2", "a3", "b"})
    assert bench.load_parts(capacitors, "a2") == (2, pytest.approx(4e-15))
    assert bench.load_parts(capacitors, "a3") == (2, pytest.approx(3.5e-15))
    assert bench.load_parts(capacitors, "b") == (4, pytest.approx(21.5e-15))

    # Check that the schematic's estimated loads are dropped
    cell = replace(bench.read_cell(cell_text()), capacitors=capacitors)
    units = {(6.92, 6.92): 100e-15}
    assert bench.node_capacitance(cell, "a2", units) == pytest.approx(204e-15)
    assert bench.node_capacitance(cell, "a3", units) == pytest.approx(203.5e-15)
    assert bench.node_capacitance(cell, "b", units) == pytest.approx(421.5e-15)


def test_extraction_without_a_load_node_fails():
    with pytest.raises(bench.BenchError, match="no capacitor on a3"):
        bench.read_extraction(extracted_text(drop="a3"), {"a2", "a3", "b"})
    with pytest.raises(bench.BenchError, match="c9"):
        bench.read_extraction(extracted_text(), {"a2", "c9"})


def test_schematic_or_garbled_extraction_fails():
    with pytest.raises(bench.BenchError, match="not a Magic extraction"):
        bench.read_extraction(cell_text(), {"a2"})
    with pytest.raises(bench.BenchError, match="unexpected element"):
        bench.read_extraction(extracted_text().replace("Cw5 P1 P1B 2f", "R0 P1 P1B 10"), {"a2"})
    with pytest.raises(bench.BenchError, match="no .subckt"):
        bench.read_extraction(extracted_text().replace(".subckt impscf_sc", ".subckt other"), {"a2"})


@pytest.mark.parametrize("case", ["missing", "no_b"])
def test_bench_stops_without_extracted_loads(case, tmp_path, monkeypatch, capsys):
    extracted = tmp_path / "impscf_sc.spice"
    if case == "no_b":
        extracted.write_text(extracted_text(drop="b"))
    workdir = tmp_path / "work"
    monkeypatch.setattr(sys, "argv", ["switch_bench.py", "--extracted", str(extracted), "--workdir", str(workdir)])
    assert bench.main() == 2
    error = capsys.readouterr().err
    assert ("no extracted netlist" in error) if case == "missing" else ("no capacitor on b" in error)
    assert not workdir.exists()


def test_ron_curve_known_answer(tmp_path):
    resistances = (10e3, 20e3, 40e3)
    currents = [-bench.SENSE / value for value in resistances]
    path = tmp_path / "ron.txt"
    rows = "".join(f" {v:.10e} {i:.10e}\n" for v, i in zip((0.5, 0.9, 1.3), currents))
    path.write_text(" v-sweep i(VsenseS1)\n" + rows)
    curve = bench.ron_curve(read_columns(path), "i(VsenseS1)")
    assert [vterm for vterm, _ in curve] == pytest.approx([0.5, 0.9, 1.3])
    assert [ron for _, ron in curve] == pytest.approx(resistances, rel=1e-6)


def test_ron_curve_rejects_garbled_input(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.ron_curve({"v-sweep": [0.5, 0.9], "i(VsenseS1)": [-1e-7, math.nan]}, "i(VsenseS1)")
    with pytest.raises(bench.BenchError):
        bench.ron_curve({"v-sweep": [0.5, 0.9], "i(VsenseS1)": [-1e-7, -1e-7]}, "i(VsenseS2)")
    path = tmp_path / "ron.txt"
    path.write_text(" v-sweep i(VsenseS1)\n 0.5 -1e-7\n 0.9\n")
    with pytest.raises(RuntimeError):
        read_columns(path)
    with pytest.raises(RuntimeError):
        read_columns(tmp_path / "missing.txt")


def test_zero_current_is_infinite_ron():
    curve = bench.ron_curve({"v-sweep": [0.5, 0.9], "i(VsenseS1)": [-1e-7, 0.0]}, "i(VsenseS1)")
    assert curve[1][1] == math.inf


def test_worst_picks_the_highest_in_both_orders():
    low = {"switch": "S1", "tau": 5e-9}
    high = {"switch": "S3", "tau": 12e-9}
    assert bench.worst([low, high]) is high
    assert bench.worst([high, low]) is high
    with pytest.raises(bench.BenchError):
        bench.worst([])


def test_three_sigma_uses_worst_point_of_each_seed():
    records = [{"seed": seed, "tau": tau} for seed, tau in ((1, 1e-9), (1, 0.5e-9), (2, 2e-9), (3, 3e-9))]
    records.append({"seed": None, "tau": 50e-9})
    assert bench.three_sigma(records) == pytest.approx(5e-9)
    assert bench.three_sigma(list(reversed(records))) == pytest.approx(5e-9)
    with pytest.raises(bench.BenchError):
        bench.three_sigma(records[:2])


def test_seeded_run_with_identical_copies_is_flagged():
    cell = bench.read_cell(cell_text())
    curve = [{"ron": 20e3}, {"ron": 25e3}]
    records = {name: list(curve) for name in bench.SWITCH_NAMES}
    assert ("S5", "S1") in bench.identical_curves(records, cell)
    records["S5"] = [{"ron": 20e3}, {"ron": 26e3}]
    assert ("S5", "S1") not in bench.identical_curves(records, cell)


def test_sizing_worst_point_in_both_orders():
    rows = [{"switch": "tg", "vterm_v": 0.85, "ron_ohm": 25e3}, {"switch": "tg", "vterm_v": 1.3, "ron_ohm": 9e3},
            {"switch": "tg", "vterm_v": 0.4, "ron_ohm": 90e3}, {"switch": "other", "vterm_v": 0.9, "ron_ohm": 1e6}]
    assert size_switches.worst_point(rows, "tg", (0.5, 1.3)) == (0.85, 25e3)
    assert size_switches.worst_point(list(reversed(rows)), "tg", (0.5, 1.3)) == (0.85, 25e3)
    with pytest.raises(ValueError):
        size_switches.worst_point(rows, "tg", (1.4, 1.5))
