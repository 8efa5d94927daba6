"""The carry trace on a fake converter: one row a carry, and the corners joined in one table."""

import pytest

from model import array as dac
from model import carry_trace, converter

VREF = 0.9
FRONT = {"comparator_offset_lsb": 0.1, "sample_offset_lsb": -0.05, "memory_shift_high_lsb": 0.4,
         "memory_shift_low_lsb": -0.2, "memory_overdrive_high_lsb": -220.0, "memory_overdrive_low_lsb": 220.0}
# where the fake transistors put each transition, against the model's
SHIFT = {512: 0.07, 256: -1.9, 384: -0.6, 768: 0.2}


class FakeTransistors:
    """A converter whose transition lies SHIFT from the model's; 640 reads backwards."""

    def __init__(self, code, level):
        self.code, self.level, self.cpu_seconds = code, level, {}

    def __call__(self, vin_lsb, folder):
        self.cpu_seconds[vin_lsb] = 20.0
        if self.code == 640:
            return vin_lsb < self.level
        return vin_lsb >= self.level


@pytest.fixture
def fake_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(carry_trace.dac, "from_extraction", lambda *args: dac.ideal())
    monkeypatch.setattr(carry_trace.spice, "front_end", lambda *args, wanted=(): {name: FRONT[name] for name in wanted})

    def transistors(header, netlist, folder, code, ngspice, spiceinit):
        memory = converter.Memory.from_figures(FRONT)
        model = carry_trace.agree.predicted_lsb(dac.ideal(), FRONT, VREF, code, memory)
        return FakeTransistors(code, model + SHIFT.get(code, 0.0))

    monkeypatch.setattr(carry_trace.agree_search, "Converter", transistors)
    monkeypatch.setenv("SIGNOFF_VREF", str(VREF))
    monkeypatch.setenv("SIGNOFF_CORNER", "slow_hot")
    return tmp_path


def test_carries_of_bits_9_to_6():
    assert carry_trace.carries() == [512, 256, 768, 128, 384, 640, 896,
                                     64, 192, 320, 448, 576, 704, 832, 960]


def test_trace_rows_hold_model_transistor_and_difference(fake_corner):
    codes = [512, 256, 384, 768]
    _, rows = carry_trace.trace("h", "n", fake_corner, VREF, "slow_hot", codes, jobs=3)
    assert [row["code"] for row in rows] == codes
    by_code = {row["code"]: row for row in rows}
    # 256 after the trial at 512: 256 - 0.1 + 0.4 + 0.05
    assert float(by_code[256]["model_lsb"]) == pytest.approx(256.35, abs=1e-4)
    assert float(by_code[512]["model_lsb"]) == pytest.approx(511.95, abs=1e-4)
    for code, shift in SHIFT.items():
        assert float(by_code[code]["difference_lsb"]) == pytest.approx(shift, abs=0.02)
        assert float(by_code[code]["transistor_lsb"]) == pytest.approx(
            float(by_code[code]["model_lsb"]) + shift, abs=0.02)
    assert int(by_code[256]["points"]) == 2 + 2 + 3 + 3 + 2
    assert not any(row["failure"] for row in rows)


def test_failed_search_keeps_its_row_and_fails_the_run(fake_corner, capsys):
    status = carry_trace.main(["--header", "h", "--netlist", "n", "--out", str(fake_corner),
                               "--codes", "640", "256"])
    assert status == 1
    rows = carry_trace.read_table(fake_corner / carry_trace.TABLE)
    assert [row["code"] for row in rows] == ["640", "256"]
    assert "low end" in rows[0]["failure"] and rows[0]["transistor_lsb"] == ""
    assert float(rows[1]["difference_lsb"]) == pytest.approx(-1.9, abs=0.02)
    captured = capsys.readouterr()
    assert "1 of 2 searches failed" in captured.err
    assert "carry_diff_max_lsb = 1.9" in captured.out


def test_garbled_code_fails(fake_corner, capsys):
    assert carry_trace.main(["--header", "h", "--netlist", "n", "--out", str(fake_corner), "--codes", "1024"]) == 2
    assert "no transition below it" in capsys.readouterr().err


def write_corner(folder, corner, rows):
    place = folder / corner / "spec" / "carry_trace" / corner
    place.mkdir(parents=True)
    carry_trace.write_table([dict(zip(carry_trace.COLUMNS, [corner, *row])) for row in rows], place / carry_trace.TABLE)


def test_corners_join_in_corner_and_carry_order(tmp_path, capsys):
    write_corner(tmp_path, "slow_hot", [(384, "383.9", "383.3", "-0.6", "12", "300", ""),
                                        (256, "256.3", "254.4", "-1.9", "14", "350", "")])
    write_corner(tmp_path, "typ", [(512, "511.9", "512.0", "+0.1", "10", "250", "")])
    assert carry_trace.main(["--collect", str(tmp_path)]) == 0
    rows = carry_trace.read_table(tmp_path / carry_trace.TABLE)
    assert [(row["corner"], row["code"]) for row in rows] == [("typ", "512"), ("slow_hot", "256"), ("slow_hot", "384")]
    assert "carry_diff_max_lsb = 1.9000" in capsys.readouterr().out


def test_collect_fails_without_tables_or_on_a_garbled_one(tmp_path, capsys):
    assert carry_trace.main(["--collect", str(tmp_path)]) == 2
    write_corner(tmp_path, "typ", [(512, "511.9", "fast", "+0.1", "10", "250", "")])
    assert carry_trace.main(["--collect", str(tmp_path)]) == 2
    assert "no number" in capsys.readouterr().err
