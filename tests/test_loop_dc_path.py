import pytest

from impscf import benchrun, measure, spice
from impscf import loop as loop_bench



def loop_deck(corner, keep_dc_path):
    text = benchrun.assemble("loop1", corner)
    lines = text.splitlines()
    assert any(line.startswith("LDC ") for line in lines), "the loop deck has no DC path to remove"
    if not keep_dc_path:
        lines = [line for line in lines if not line.startswith("LDC ")]
    return "\n".join(lines) + "\n"


def test_loop_deck_biases_vout_at_vcm(tmp_path, monkeypatch):
    corner = spice.Corner("ss", 1.62, -40)
    figures, log = spice.run(loop_deck(corner, True), workdir=tmp_path)
    (tmp_path / "run.log").write_text(log)
    assert abs(figures["vout_op_mv"]) < loop_bench.OPERATING_POINT_LIMIT_MV
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    loop_bench.post()


def test_loop_deck_without_dc_path_is_refused(tmp_path, monkeypatch):
    corner = spice.Corner("ss", 1.62, -40)
    figures, log = spice.run(loop_deck(corner, False), workdir=tmp_path)
    (tmp_path / "run.log").write_text(log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasurementError, match="not biased as in use"):
        loop_bench.post()
