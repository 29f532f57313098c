# Centroids of the drawn matched groups

import copy
import json
import re
from itertools import combinations
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "gds"
CASES = ROOT / "tests" / "cases" / "layout"

# A group fails when two of its members' centroids lie further apart than this
# fraction of the group's pitch, along x or along y. Grid rounding alone gives
# under 0.002 of a pitch, and the one-row pair was 0.14 apart.
BOUND = 0.01

# Matched groups of each drawn cell, as members made of the placement's slot names.
# The DAC's bit 0 and extra unit are one unit each, so neither can sit on the
# array's centre. They are placed either side of it and checked as one member.
GROUPS = {
    "impscf_bias": {
        "core": {"MN1": ["MN1"], "MN2": ["MN2"]},
        "mirror": {"MP1": ["MP1"], "MP2": ["MP2"], "MB": ["MB"]},
        "vtoi": {"MD": ["MD"], "MIT": ["MIT"]},
        "resistors": {"RB": ["RB"], "RT": ["RT"], "RM": ["RM"]},
    },
    "impscf_ota": {
        "pair": {"M1": ["M1"], "M2": ["M2"]},
        "load": {"M3": ["M3"], "M4": ["M4"], "M5": ["M5"]},
        "mirror": {"MB": ["MB"], "MT": ["MT"], "M6": ["M6"]},
        "dac": {"reference": ["reference"], "bit1": ["bit1"], "bit2": ["bit2"], "bit3": ["bit3"],
                "bit4": ["bit4"], "bit0 and extra": ["bit0", "extra"]},
    },
    "impscf_sc": {
        "quad": {"C2": ["C2"], "C3": ["C3"]},
        "integrator": {"CA": ["CA"], "C3": ["C3"]},
    },
}

# Schematic instances of each slot name, with the width of one drawn finger (None for a unit)
BIAS = ROOT / "cells" / "impscf_bias.spice"
OTA = ROOT / "cells" / "impscf_ota.spice"
DAC = ROOT / "cells" / "impscf_trimdac.spice"
SC = ROOT / "cells" / "impscf_sc.spice"
INSTANCES = {
    "impscf_bias": {
        "MN1": (BIAS, r"XMN1", 7.5), "MN2": (BIAS, r"XMN2", 7.5),
        "MP1": (BIAS, r"XMP1[A-Z]", None), "MP2": (BIAS, r"XMP2[A-Z]", None), "MB": (BIAS, r"XMB\d+", None),
        "MD": (BIAS, r"XMD\d+", None), "MIT": (BIAS, r"XMIT", None),
        "RB": (BIAS, r"XRB\d+", None), "RT": (BIAS, r"XRT\d+", None), "RM": (BIAS, r"XRM\d+", None),
    },
    "impscf_ota": {
        "M1": (OTA, r"XM1[A-Z]", 7.5), "M2": (OTA, r"XM2[A-Z]", 7.5),
        "M3": (OTA, r"XM3", 5), "M4": (OTA, r"XM4", 5), "M5": (OTA, r"XM5[A-Z]", 5),
        "MB": (OTA, r"XMB", 5), "MT": (OTA, r"XMT\d+", 5), "M6": (OTA, r"XM6[A-Z]", 5),
        "reference": (DAC, r"XD\d+", None), "bit0": (DAC, r"XU0_\d+", None), "bit1": (DAC, r"XU1_\d+", None),
        "bit2": (DAC, r"XU2_\d+", None), "bit3": (DAC, r"XU3_\d+", None), "bit4": (DAC, r"XU4_\d+", None),
        "extra": (DAC, r"XUE", None),
    },
    "impscf_sc": {
        "C2": (SC, r"XC2_r\dc\d", None), "C3": (SC, r"XC3_r\dc\d", None), "CA": (SC, r"XCA_r\dc\d", None),
    },
}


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


def centroid(slots, where):
    try:
        points = [(float(x), float(y)) for x, y in slots]
    except (TypeError, ValueError):
        raise ValueError(f"{where}: a slot is not an x, y pair") from None
    return sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)


def offsets(placement, groups):
    """Largest distance between two members' centroids in each group, in the group's own pitch."""
    found = set(placement["groups"])
    if found - set(groups):
        raise ValueError(f"groups the schematic does not match: {', '.join(sorted(found - set(groups)))}")
    worst = {}
    for group, members in groups.items():
        if group not in found:
            raise ValueError(f"{group}: missing from the placement list")
        entry = placement["groups"][group]
        pitch_x, pitch_y = (float(value) for value in entry["pitch"])
        if pitch_x <= 0 or pitch_y <= 0:
            raise ValueError(f"{group}: pitch must be positive")
        centres = []
        for member, names in members.items():
            slots = [slot for name in names for slot in entry["slots"].get(name, [])]
            if not slots:
                raise ValueError(f"{group}: member {member} has no slots")
            centres.append(centroid(slots, f"{group} {member}"))
        worst[group] = max(max(abs(a[0] - b[0]) / pitch_x, abs(a[1] - b[1]) / pitch_y)
                           for a, b in combinations(centres, 2))
    return worst


def fingers(path, pattern, width):
    count = 0
    for line in path.read_text().splitlines():
        if not re.match(pattern + r"\s", line):
            continue
        if width is None:
            count += 1
        else:
            count += round(float(re.search(r"\bw=([\d.]+)", line).group(1)) / width)
    return count


@pytest.mark.parametrize("cell", sorted(GROUPS))
def test_drawn_groups_share_their_centroid(cell):
    worst = offsets(read(BUILT / f"{cell}.placement.json"), GROUPS[cell])
    for group, offset in worst.items():
        print(f"{cell} {group}: centroids {offset:.4f} of a pitch apart")
    assert all(offset <= BOUND for offset in worst.values()), worst


@pytest.mark.parametrize("cell", sorted(GROUPS))
def test_slots_follow_the_schematic(cell):
    placement = read(BUILT / f"{cell}.placement.json")
    drawn = {}
    for entry in placement["groups"].values():
        for name, slots in entry["slots"].items():
            drawn[name] = max(drawn.get(name, 0), len(slots))
    expected = {name: fingers(*source) for name, source in INSTANCES[cell].items()}
    print(f"{cell}: {expected}")
    assert all(count > 0 for count in expected.values())
    assert drawn == expected


@pytest.mark.parametrize("cell", ["impscf_bias", "impscf_ota"])
def test_slots_are_the_drawn_devices(cell):
    layout = gdstk.read_gds(str(BUILT / f"{cell}.gds")).top_level()[0]
    origins = {(round(ref.origin[0], 3), round(ref.origin[1], 3)) for ref in layout.references}
    placement = read(BUILT / f"{cell}.placement.json")
    slots = [(round(x, 3), round(y, 3)) for entry in placement["groups"].values()
             for member in entry["slots"].values() for x, y in member]
    assert slots and all(slot in origins for slot in slots)


def test_slots_are_the_drawn_capacitors():
    sc = gdstk.read_gds(str(BUILT / "impscf_sc.gds")).top_level()[0]
    boxes = [polygon.bounding_box() for polygon in sc.get_polygons(layer=89, datatype=44)]
    centres = {(round((a[0] + b[0]) / 2, 3), round((a[1] + b[1]) / 2, 3)) for a, b in boxes}
    placement = read(BUILT / "impscf_sc.placement.json")
    slots = [(round(x, 3), round(y, 3)) for entry in placement["groups"].values()
             for member in entry["slots"].values() for x, y in member]
    assert slots and all(slot in centres for slot in slots)


def test_one_row_pair_is_refused():
    worst = offsets(read(CASES / "impscf_ota_one_row.placement.json"), GROUPS["impscf_ota"])
    print(f"one-row layout: {worst}")
    assert worst["pair"] == pytest.approx(1 / 7, abs=1e-3)
    assert worst["load"] == pytest.approx(1 / 7, abs=1e-3)
    assert worst["mirror"] == pytest.approx(4 / 7, abs=1e-3)
    assert worst["dac"] <= BOUND
    assert {group for group, offset in worst.items() if offset > BOUND} == {"pair", "load", "mirror"}


def synthetic(first, second, third=None):
    slots = {"A": [first], "B": [second]}
    if third:
        slots["C"] = [third]
    return {"groups": {"pair": {"pitch": [2.0, 4.0], "slots": slots}}}


def test_offset_is_read_in_each_axis_pitch():
    groups = {"pair": {"A": ["A"], "B": ["B"]}}
    assert offsets(synthetic([0, 0], [1, 0]), groups)["pair"] == pytest.approx(0.5)
    assert offsets(synthetic([1, 0], [0, 0]), groups)["pair"] == pytest.approx(0.5)
    assert offsets(synthetic([0, 0], [0, -1]), groups)["pair"] == pytest.approx(0.25)
    assert offsets(synthetic([0, 0], [0, 0]), groups)["pair"] == 0


def test_worst_pair_of_members_is_taken_in_any_order():
    groups = {"pair": {"A": ["A"], "B": ["B"], "C": ["C"]}}
    assert offsets(synthetic([0, 0], [0.1, 0], [0.6, 0]), groups)["pair"] == pytest.approx(0.3)
    assert offsets(synthetic([0.6, 0], [0.1, 0], [0, 0]), groups)["pair"] == pytest.approx(0.3)


def test_members_merge_their_slots():
    placement = {"groups": {"pair": {"pitch": [1.0, 1.0], "slots": {"A": [[0, 0]], "L": [[-1, 0]], "R": [[1, 0]]}}}}
    assert offsets(placement, {"pair": {"A": ["A"], "ends": ["L", "R"]}})["pair"] == 0
    assert offsets(placement, {"pair": {"A": ["A"], "left": ["L"]}})["pair"] == 1


def test_missing_or_empty_groups_fail():
    built = read(BUILT / "impscf_ota.placement.json")
    missing = copy.deepcopy(built)
    del missing["groups"]["pair"]
    with pytest.raises(ValueError, match="pair: missing"):
        offsets(missing, GROUPS["impscf_ota"])
    empty = copy.deepcopy(built)
    empty["groups"]["load"]["slots"]["M4"] = []
    with pytest.raises(ValueError, match="member M4 has no slots"):
        offsets(empty, GROUPS["impscf_ota"])
    stray = copy.deepcopy(built)
    stray["groups"]["switches"] = stray["groups"]["pair"]
    with pytest.raises(ValueError, match="does not match: switches"):
        offsets(stray, GROUPS["impscf_ota"])


def test_garbled_lists_fail(tmp_path):
    garbled = tmp_path / "garbled.placement.json"
    garbled.write_text('{"groups": {"pair": ')
    with pytest.raises(ValueError, match="not a placement list"):
        read(garbled)
    with pytest.raises(ValueError, match="no placement list"):
        read(tmp_path / "absent.placement.json")
    bad = synthetic([0, 0], ["x", 0])
    with pytest.raises(ValueError, match="not an x, y pair"):
        offsets(bad, {"pair": {"A": ["A"], "B": ["B"]}})
    flat = synthetic([0, 0], [1, 0])
    flat["groups"]["pair"]["pitch"] = [0, 1]
    with pytest.raises(ValueError, match="pitch must be positive"):
        offsets(flat, {"pair": {"A": ["A"], "B": ["B"]}})
