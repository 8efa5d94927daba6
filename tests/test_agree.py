import pytest

from model import agree
from model import array as dac
from model import converter, spice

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


@pytest.mark.parametrize("high, low", [(0.5, 0.2), (0.2, 0.5)])
def test_memory_moves_the_predicted_carries(high, low):
    front = {"comparator_offset_lsb": 0.1, "sample_offset_lsb": -0.05}
    memory = converter.Memory(high, low, -220.0, 220.0)
    ideal = dac.ideal()
    assert agree.predicted_lsb(ideal, front, VREF, 256, memory) == pytest.approx(255.95 + high, abs=1e-9)
    assert agree.predicted_lsb(ideal, front, VREF, 768, memory) == pytest.approx(767.95 + low, abs=1e-9)
    # 384 follows the trial at 256, about 128 LSB below: T = 383.9 + low (T - 256) / 220
    held = (383.9 - low / 220 * 256) / (1 - low / 220)
    assert agree.predicted_lsb(ideal, front, VREF, 384, memory) == pytest.approx(held + 0.05, abs=1e-9)
    assert agree.predicted_lsb(ideal, front, VREF, 512, memory) == pytest.approx(511.95, abs=1e-9)


def test_memory_enters_only_after_a_trial():
    assert not agree.has_trial_before(512)
    assert all(agree.has_trial_before(code) for code in (256, 384, 768, 65, 1, 1023))


def test_carry_without_the_memory_deck_fails(tmp_path, monkeypatch):
    # the memory deck is asked for only where a trial comes before
    asked = []

    def front_end(header, netlist, folder, ngspice="ngspice", wanted=()):
        asked.append(tuple(wanted))
        raise spice.SimulationError("deck benches/memory.sp: no such file")

    monkeypatch.setattr(agree.dac, "from_extraction", lambda *args: dac.ideal())
    monkeypatch.setattr(agree.spice, "front_end", front_end)
    with pytest.raises(spice.SimulationError, match="memory.sp"):
        agree.prediction(tmp_path / "h", tmp_path / "n", tmp_path, VREF, 256)
    with pytest.raises(spice.SimulationError):
        agree.prediction(tmp_path / "h", tmp_path / "n", tmp_path, VREF, 512)
    assert set(spice.MEMORY) <= set(asked[0])
    assert not set(spice.MEMORY) & set(asked[1])
