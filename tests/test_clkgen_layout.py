# Mirror symmetry of the drawn clock generator

import copy
import json
import re
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "gds"
SCHEMATIC = ROOT / "cells" / "impscf_clkgen.spice"

# A side's stage fails when one of its devices lies further than this fraction of
# the stage's pitch from the mirror image of its twin on the other side.
BOUND = 0.01


def read(path):
    try:
        placement = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ValueError(f"{path}: no placement list, run make gds first") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not a placement list ({error})") from None
    if not isinstance(placement, dict) or not isinstance(placement.get("groups"), dict):
        raise ValueError(f"{path}: no groups in the placement list")
    return placement


def mirror_offsets(placement):
    """Largest distance of a side 2 device from the mirror image of its side 1 twin, in the stage's pitch."""
    worst = {}
    for group, entry in placement["groups"].items():
        slots = entry["slots"]
        pitch = min(float(value) for value in entry["pitch"])
        if pitch <= 0:
            raise ValueError(f"{group}: pitch must be positive")
        first = [name for name in slots if re.match(r"X[a-z]+1", name)]
        if len(first) != 1 or len(slots) != 2:
            raise ValueError(f"{group}: expected one member on each side, found {sorted(slots)}")
        second = first[0].replace("1", "2", 1)
        if second not in slots:
            raise ValueError(f"{group}: no member {second} to mirror {first[0]}")
        left = [(-float(x), float(y)) for x, y in slots[first[0]]]
        right = [(float(x), float(y)) for x, y in slots[second]]
        if not left or len(left) != len(right):
            raise ValueError(f"{group}: {len(left)} slots on side 1 against {len(right)} on side 2")

        # take each device's nearest twin, both ways round
        def distance(a, b):
            return max(abs(a[0] - b[0]), abs(a[1] - b[1]))

        worst[group] = max(max(min(distance(a, b) for b in others) for a in ours)
                           for ours, others in ((left, right), (right, left))) / pitch
    return worst


def schematic_devices():
    """Devices under each top-level instance of the schematic, subcircuits expanded."""
    bodies, name = {}, None
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            bodies[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0].upper().startswith("X"):
            bodies[name].append((words[0], [word for word in words[1:] if "=" not in word][-1]))

    def count(cell):
        return sum(count(child) if child in bodies else 1 for _, child in bodies[cell])

    return {instance: count(child) if child in bodies else 1 for instance, child in bodies["impscf_clkgen"]}


def test_sides_are_mirror_images():
    worst = mirror_offsets(read(BUILT / "impscf_clkgen.placement.json"))
    for group, offset in worst.items():
        print(f"impscf_clkgen {group}: sides {offset:.4f} of a pitch off their mirror images")
    assert worst and all(offset <= BOUND for offset in worst.values()), worst


def test_slots_follow_the_schematic():
    placement = read(BUILT / "impscf_clkgen.placement.json")
    drawn = {name: len(slots) for entry in placement["groups"].values() for name, slots in entry["slots"].items()}
    expected = schematic_devices()
    print(f"impscf_clkgen: {expected}")
    assert drawn == expected


def test_slots_are_the_drawn_devices():
    cell = gdstk.read_gds(str(BUILT / "impscf_clkgen.gds")).top_level()[0]
    origins = {(round(ref.origin[0], 3), round(ref.origin[1], 3)) for ref in cell.references}
    boxes = [polygon.bounding_box() for polygon in cell.get_polygons(layer=89, datatype=44)]
    origins |= {(round((a[0] + b[0]) / 2, 3), round((a[1] + b[1]) / 2, 3)) for a, b in boxes}
    placement = read(BUILT / "impscf_clkgen.placement.json")
    slots = [(round(x, 3), round(y, 3)) for entry in placement["groups"].values()
             for member in entry["slots"].values() for x, y in member]
    assert len(slots) == 64 and all(slot in origins for slot in slots)


def test_shifted_device_is_refused():
    built = read(BUILT / "impscf_clkgen.placement.json")
    shifted = copy.deepcopy(built)
    shifted["groups"]["pair_late"]["slots"]["Xp2d"][0][0] += 0.1
    worst = mirror_offsets(shifted)
    print(f"one late-pair device 0.1 um out: {worst['pair_late']:.4f} of a pitch")
    assert worst["pair_late"] == pytest.approx(0.1 / 1.5, abs=1e-3)
    assert all(offset <= BOUND for group, offset in worst.items() if group != "pair_late")


def test_missing_or_garbled_lists_fail(tmp_path):
    built = read(BUILT / "impscf_clkgen.placement.json")
    lone = copy.deepcopy(built)
    del lone["groups"]["nor"]["slots"]["Xn2"]
    with pytest.raises(ValueError, match="one member on each side"):
        mirror_offsets(lone)
    short = copy.deepcopy(built)
    short["groups"]["delay_late"]["slots"]["Xd2d"].pop()
    with pytest.raises(ValueError, match="5 slots on side 1 against 4"):
        mirror_offsets(short)
    garbled = tmp_path / "garbled.placement.json"
    garbled.write_text('{"groups": {"nor": ')
    with pytest.raises(ValueError, match="not a placement list"):
        read(garbled)
    with pytest.raises(ValueError, match="no placement list"):
        read(tmp_path / "absent.placement.json")
