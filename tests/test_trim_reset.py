import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "trim_ctrl.sv"
DIRECT_RESET_RTL = ROOT / "tests" / "cases" / "logic" / "trim_ctrl_direct_reset.sv"

# flops and latches of Yosys's internal gate library, and their asynchronous control pins
STATE_CELL = re.compile(r"^\$_(DFF|DFFE|DFFSR|DFFSRE|ALDFF|ALDFFE|SDFF|SDFFE|SDFFCE|DLATCH|DLATCHSR)_")
ASYNC_PINS = ("R", "S", "AD", "L")


class NetlistError(RuntimeError):
    pass


def synthesise(rtl, folder):
    """Generic Yosys synthesis of trim_ctrl, as a JSON netlist."""
    yosys = shutil.which("yosys")
    if yosys is None:
        raise NetlistError("yosys is not on the path")
    netlist = folder / "trim_ctrl.json"
    script = f"read_slang {rtl}; synth -top trim_ctrl; write_json {netlist}"
    print(f"synthesising {rtl.name}", flush=True)
    result = subprocess.run([yosys, "-q", "-p", script], capture_output=True, text=True)
    if result.returncode != 0 or not netlist.is_file():
        raise NetlistError(f"yosys failed on {rtl}: {result.stdout[-2000:]}{result.stderr[-2000:]}")
    return json.loads(netlist.read_text())


def state_cells(netlist):
    """Every flop of trim_ctrl, named after the signal on its Q pin, with its connections."""
    try:
        module = netlist["modules"]["trim_ctrl"]
        cells = module["cells"]
        netnames = module["netnames"]
        ports = module["ports"]
    except (KeyError, TypeError) as error:
        raise NetlistError(f"the netlist has no trim_ctrl module with cells and nets: {error}")
    names = {}
    for name, net in netnames.items():
        for index, bit in enumerate(net["bits"]):
            label = name if len(net["bits"]) == 1 else f"{name}[{index}]"
            if isinstance(bit, int) and (bit not in names or name in ports):
                names[bit] = label
    flops = []
    for cell in cells.values():
        if not STATE_CELL.match(cell["type"]):
            continue
        pins = cell["connections"]
        if len(pins.get("Q", [])) != 1:
            raise NetlistError(f"a {cell['type']} cell has no single Q bit")
        flops.append({"name": names.get(pins["Q"][0], str(pins["Q"][0])), "type": cell["type"],
                      "pins": {pin: bits[0] for pin, bits in pins.items() if len(bits) == 1}})
    if not flops:
        raise NetlistError("the netlist holds no flop")
    return flops, ports


def reset_problems(netlist):
    """Flops on rst_n, and what breaks the rule that only a two-flop synchronizer sees it."""
    flops, ports = state_cells(netlist)
    if "rst_n" not in ports or len(ports["rst_n"]["bits"]) != 1:
        raise NetlistError("trim_ctrl has no one-bit rst_n port")
    rst_n = ports["rst_n"]["bits"][0]

    on_rst_n = [flop for flop in flops if rst_n in (flop["pins"].get(pin) for pin in ASYNC_PINS)]
    problems = []
    if len(on_rst_n) != 2:
        problems.append(f"{len(on_rst_n)} flops take rst_n on a reset pin: "
                        + ", ".join(sorted(flop["name"] for flop in on_rst_n)))
        return on_rst_n, problems

    # find the chain: a constant one into the first stage, its Q into the second
    first = [flop for flop in on_rst_n if flop["pins"].get("D") == "1"]
    if len(first) != 1:
        problems.append("no synchronizer stage takes a constant one")
        return on_rst_n, problems
    second = [flop for flop in on_rst_n if flop is not first[0]][0]
    if second["pins"].get("D") != first[0]["pins"]["Q"]:
        problems.append(f"{second['name']} does not take {first[0]['name']}")
    synchronized = second["pins"]["Q"]

    # every other flop is reset by the synchronizer's output alone
    for flop in flops:
        if flop in on_rst_n:
            continue
        controls = [flop["pins"][pin] for pin in ASYNC_PINS if pin in flop["pins"]]
        if controls != [synchronized]:
            problems.append(f"{flop['name']} ({flop['type']}) is not reset by {second['name']}")
    return on_rst_n, problems


def test_only_the_synchronizer_takes_rst_n(tmp_path):
    netlist = synthesise(RTL, tmp_path)
    on_rst_n, problems = reset_problems(netlist)
    flops, _ = state_cells(netlist)
    print(f"{len(flops)} flops, on rst_n: {', '.join(flop['name'] for flop in on_rst_n)}")
    assert not problems, "\n".join(problems)
    assert len(flops) > 20


def test_a_controller_with_rst_n_on_every_flop_is_refused(tmp_path):
    netlist = synthesise(DIRECT_RESET_RTL, tmp_path)
    on_rst_n, problems = reset_problems(netlist)
    flops, _ = state_cells(netlist)
    assert len(on_rst_n) == len(flops) == 23
    assert problems and problems[0].startswith("23 flops take rst_n")


def flop(name, kind, **pins):
    return {"type": kind, "connections": {pin: [bit] for pin, bit in pins.items()}, "name": name}


def handmade(cells, rst_n=3):
    """A small JSON netlist in Yosys's form with rst_n on bit 3."""
    netnames = {"clk": {"bits": [2]}, "rst_n": {"bits": [rst_n]}}
    for cell in cells.values():
        netnames.setdefault(cell.pop("name"), {"bits": cell["connections"]["Q"]})
    ports = {"clk": {"bits": [2]}, "rst_n": {"bits": [rst_n]}}
    return {"modules": {"trim_ctrl": {"ports": ports, "cells": cells, "netnames": netnames}}}


def test_the_check_reads_a_known_synchronizer():
    good = handmade({
        "a": flop("sync0", "$_DFF_PN0_", C=2, D="1", Q=10, R=3),
        "b": flop("sync1", "$_DFF_PN0_", C=2, D=10, Q=11, R=3),
        "c": flop("code", "$_DFFE_PN1P_", C=2, D=20, E=21, Q=12, R=11),
    })
    on_rst_n, problems = reset_problems(good)
    assert sorted(flop["name"] for flop in on_rst_n) == ["sync0", "sync1"]
    assert problems == []


def test_the_check_refuses_the_first_stage_as_reset_and_flops_outside_it():
    # the second stage's output must reset the rest, not the first stage's
    early = handmade({
        "a": flop("sync0", "$_DFF_PN0_", C=2, D="1", Q=10, R=3),
        "b": flop("sync1", "$_DFF_PN0_", C=2, D=10, Q=11, R=3),
        "c": flop("code", "$_DFF_PN0_", C=2, D=20, Q=12, R=10),
    })
    assert reset_problems(early)[1] == ["code ($_DFF_PN0_) is not reset by sync1"]

    # a flop without a reset, and a third flop on rst_n
    loose = handmade({
        "a": flop("sync0", "$_DFF_PN0_", C=2, D="1", Q=10, R=3),
        "b": flop("sync1", "$_DFF_PN0_", C=2, D=10, Q=11, R=3),
        "c": flop("code", "$_DFF_P_", C=2, D=20, Q=12),
    })
    assert reset_problems(loose)[1] == ["code ($_DFF_P_) is not reset by sync1"]
    three = handmade({
        "a": flop("sync0", "$_DFF_PN0_", C=2, D="1", Q=10, R=3),
        "b": flop("sync1", "$_DFF_PN0_", C=2, D=10, Q=11, R=3),
        "c": flop("code", "$_DFF_PN1_", C=2, D=20, Q=12, R=3),
    })
    assert reset_problems(three)[1][0].startswith("3 flops take rst_n")


def test_a_garbled_netlist_fails():
    for netlist in ({}, {"modules": {"other": {}}}, handmade({})):
        with pytest.raises(NetlistError):
            reset_problems(netlist)
    with pytest.raises(NetlistError):
        reset_problems({"modules": {"trim_ctrl": {"ports": {}, "netnames": {},
                                                  "cells": {"a": flop("q", "$_DFF_PN0_", C=2, D=5, Q=6, R=7)}}}})
