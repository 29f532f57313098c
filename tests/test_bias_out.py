# Figures of the bias bench

from pathlib import Path

import pytest

from impscf import spice

DECK = Path(__file__).resolve().parent.parent / "benches" / "bias_out.sp"
INCLUDE = ".include ../cells/impscf_bias.spice"
REFERENCE = {"ib_ua": 2.0, "it_ua": 0.5, "ib_v": 0.7, "it_v": 0.55}


def deck(ib_ua, it_ua, params=None):
    """The bench with impscf_bias replaced by two ideal sources of known current."""
    title, _, body = DECK.read_text().partition("\n")
    assert INCLUDE in body, "the bench no longer includes impscf_bias"
    stub = (".subckt impscf_bias VDD VSS VCM IB IT\n"
            f"I1 VDD IB {ib_ua}u\nI2 VDD IT {it_ua}u\nR1 VCM VSS 1meg\n.ends\n")
    values = "".join(f".param {name}={value}\n" for name, value in (params or REFERENCE).items())
    return f"{title}\n.param vdd=1.8\n{values}{body.replace(INCLUDE, stub)}"


def figures(tmp_path, ib_ua, it_ua, params=None):
    result, _ = spice.run(deck(ib_ua, it_ua, params), workdir=tmp_path)
    print(result)
    return result


def test_exact_currents_read_zero(tmp_path):
    result = figures(tmp_path, 2.0, 0.5)
    assert result["ib_ua"] == pytest.approx(2.0, abs=1e-6)
    assert result["it_ua"] == pytest.approx(0.5, abs=1e-6)
    assert result["error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_larger_error_is_taken_in_either_order(tmp_path):
    first = figures(tmp_path / "first", 2.02, 0.485)
    assert first["ib_error_pct"] == pytest.approx(1.0, abs=1e-6)
    assert first["it_error_pct"] == pytest.approx(-3.0, abs=1e-6)
    assert first["error_pct"] == pytest.approx(3.0, abs=1e-6)
    second = figures(tmp_path / "second", 1.94, 0.505)
    assert second["ib_error_pct"] == pytest.approx(-3.0, abs=1e-6)
    assert second["it_error_pct"] == pytest.approx(1.0, abs=1e-6)
    assert second["error_pct"] == pytest.approx(3.0, abs=1e-6)


def test_doubled_or_reversed_current_fails_the_row(tmp_path):
    assert figures(tmp_path / "doubled", 4.0, 0.5)["error_pct"] == pytest.approx(100.0, abs=1e-6)
    reversed_it = figures(tmp_path / "reversed", 2.0, -0.5)
    assert reversed_it["it_error_pct"] == pytest.approx(-200.0, abs=1e-6)
    assert reversed_it["error_pct"] == pytest.approx(200.0, abs=1e-6)


def test_missing_or_garbled_level_fails(tmp_path):
    missing = {name: value for name, value in REFERENCE.items() if name != "it_v"}
    with pytest.raises(spice.SimulationError):
        figures(tmp_path / "missing", 2.0, 0.5, missing)
    garbled = {**REFERENCE, "ib_ua": "two"}
    with pytest.raises(spice.SimulationError):
        figures(tmp_path / "garbled", 2.0, 0.5, garbled)
