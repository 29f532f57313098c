# Make target input checks
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

CASES = [
    (["sim", "CORNER=nokit"], "allowed: tt, ss, ff"),
    (["sim", "CORNER=ss", "VDD=2.5"], "allowed: supply 1.62 to 1.98 V"),
    (["sim", "VDD=1.5"], "allowed: supply 1.62 to 1.98 V"),
    (["sim", "TEMP=130"], "temperature -40 to 85 C"),
    (["sim", "TEMP=cold"], "temperature -40 to 85 C"),
    (["trim", "SEED=abc"], "whole number"),
    (["trim", "SEED=1.5"], "whole number"),
    (["trim", "SEED=3", "CORNER=nokit"], "allowed: tt, ss, ff"),
]


def files_under(folder):
    return sorted(str(path) for path in folder.rglob("*")) if folder.exists() else []


@pytest.mark.parametrize("arguments, message", CASES)
def test_bad_input_stops_and_writes_nothing(arguments, message):
    before = files_under(ROOT / "build")
    result = subprocess.run(["make", "-s", "-C", str(ROOT), *arguments], capture_output=True, text=True,
                            timeout=120)
    assert result.returncode != 0
    assert message in result.stderr
    assert files_under(ROOT / "build") == before
