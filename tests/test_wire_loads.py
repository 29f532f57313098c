import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "wire_loads.py"
spec = importlib.util.spec_from_file_location("wire_loads", SCRIPT)
wire_loads = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wire_loads)


def leaf(cell, extra=0.0):
    nets = {name.lower(): 1e-15 for net, names in wire_loads.NETS.items() for owner, name in names.items()
            if owner == cell}
    nets = {name: value + extra for name, value in nets.items()}
    return nets


def leaves():
    return {cell: leaf(cell) for cell in wire_loads.CELLS}


def macro(extra):
    totals = {}
    for net, names in wire_loads.NETS.items():
        totals[net.lower()] = len(names) * 1e-15 + extra.get(net, 0.0)
    return totals


def test_net_capacitance_sums_both_ends():
    text = "* x\nCw0 VX VSS 2e-15\nCw1 vx VOUT 3e-15\nC2 VOUT VSS 1e-15\nX0 a b c d nfet\n"
    totals = wire_loads.net_capacitance(text)
    assert totals["vx"] == pytest.approx(5e-15)
    assert totals["vout"] == pytest.approx(4e-15)
    assert totals["vss"] == pytest.approx(3e-15)


def test_wire_load_is_macro_less_cells():
    loads = wire_loads.wire_loads(macro({"VX": 7e-15, "P2B": 30e-15}), leaves())
    assert loads["VX"] == pytest.approx(7e-15)
    assert loads["P2B"] == pytest.approx(30e-15)
    assert loads["VOUT"] == pytest.approx(0.0, abs=1e-21)


def test_loads_do_not_trade_places():
    loads = wire_loads.wire_loads(macro({"P1": 5e-15, "P2": 9e-15}), leaves())
    assert (loads["P1"], loads["P2"]) == (pytest.approx(5e-15), pytest.approx(9e-15))
    loads = wire_loads.wire_loads(macro({"P1": 9e-15, "P2": 5e-15}), leaves())
    assert (loads["P1"], loads["P2"]) == (pytest.approx(9e-15), pytest.approx(5e-15))


def test_missing_net_or_cell_fails():
    totals = macro({})
    del totals["vx"]
    with pytest.raises(wire_loads.WireLoadError):
        wire_loads.wire_loads(totals, leaves())
    cells = leaves()
    del cells["impscf_clkgen"]
    with pytest.raises(wire_loads.WireLoadError):
        wire_loads.wire_loads(macro({}), cells)
    cells = leaves()
    del cells["impscf_ota"]["inn"]
    with pytest.raises(wire_loads.WireLoadError):
        wire_loads.wire_loads(macro({}), cells)


def test_less_in_macro_than_in_cells_fails():
    with pytest.raises(wire_loads.WireLoadError):
        wire_loads.wire_loads(macro({"VIN": -0.5e-15}), leaves())
    assert wire_loads.wire_loads(macro({"VIN": -0.002e-15}), leaves())["VIN"] == 0.0


def test_garbled_netlist_fails():
    with pytest.raises(wire_loads.WireLoadError):
        wire_loads.net_capacitance("Cw0 VX VSS two\n")
    with pytest.raises(wire_loads.WireLoadError):
        wire_loads.net_capacitance("Cw0 VX\n")
    with pytest.raises(wire_loads.WireLoadError):
        wire_loads.net_capacitance("X0 a b c d nfet\n")


def test_deck_writes_femtofarads_to_vss():
    loads = {net: 1e-15 * (index + 1) for index, net in enumerate(wire_loads.NETS)}
    text = wire_loads.deck(loads, "a test")
    assert ".subckt impscf_wires VX VOUT VIN IB IT P1 P1B P1D P1DB P2 P2B P2D P2DB VSS" in text
    assert "cvx VX VSS 1.00f" in text
    assert "cp2db P2DB VSS 13.00f" in text



def test_committed_loads_fit_every_deck():
    root = SCRIPT.parent.parent
    text = (root / "cells" / "impscf_wires.spice").read_text()
    header = [line for line in text.splitlines() if line.lower().startswith(".subckt")]
    assert header == [".subckt impscf_wires " + " ".join(wire_loads.NETS) + " VSS"]
    assert "written by scripts/wire_loads.py" in text.lower()

    # every instance in the decks has one node for each port
    from impscf import decks
    lines = [decks.WIRES]
    for name in ("benches/step.sp", "benches/sine.sp", "benches/loop_network.sp", "benches/noise.py"):
        lines += [line for line in (root / name).read_text().splitlines() if line.lower().startswith("xwires ")]
    assert len(lines) == 5
    for line in lines:
        nodes = line.split()
        assert nodes[-1] == "impscf_wires" and len(nodes) == len(wire_loads.NETS) + 3, line
