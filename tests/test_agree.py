import pytest

from model import agree
from model import array as dac

VREF = 0.9


@pytest.mark.parametrize("comparator, sample, expected", [(0.2, -0.1, 511.9), (-0.1, 0.2, 511.9),
                                                           (0.3, 0.0, 511.7), (0.0, -0.3, 512.3)])
def test_offsets_move_the_predicted_transition(comparator, sample, expected):
    front = {"comparator_offset_lsb": comparator, "sample_offset_lsb": sample}
    assert agree.predicted_lsb(dac.ideal(), front, VREF) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("scale", [1.01, 0.99])
def test_b9_bank_weight_moves_midscale(scale):
    # Only B9 against the rest of the sampled MSB bank sets the mid-scale level.
    array = dac.ideal()
    b9, top = dac.NETS.index("B9"), dac.NETS.index("VTOP")
    array.coupling[b9, top] *= scale
    array.coupling[top, b9] *= scale
    front = {"comparator_offset_lsb": 0.0, "sample_offset_lsb": 0.0}
    expected = 1024 * 32 * scale / (32 * scale + 32)
    assert agree.predicted_lsb(array, front, VREF) == pytest.approx(expected, abs=1e-6)
    assert agree.predicted_lsb(dac.ideal(cs_ff=70.0, cp_lsb_ff=20.0), front, VREF) == pytest.approx(512, abs=1e-6)


def test_low_code_uses_its_own_level():
    front = {"comparator_offset_lsb": 0.1, "sample_offset_lsb": 0.0}
    assert agree.predicted_lsb(dac.ideal(), front, VREF, code=65) == pytest.approx(64.9, abs=1e-9)


def test_missing_corner_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VREF"):
        monkeypatch.delenv(name, raising=False)
    assert agree.main([]) == 2
    assert "agree:" in capsys.readouterr().err


def test_missing_extraction_fails(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* typ\n.param vdd=1.2\n.param vref=0.9\n")
    monkeypatch.setenv("SIGNOFF_VREF", "0.9")
    code = agree.main(["--header", str(header), "--netlist", str(tmp_path / "absent.spice"),
                       "--out", str(tmp_path / "out")])
    assert code == 2
    assert "agree:" in capsys.readouterr().err
