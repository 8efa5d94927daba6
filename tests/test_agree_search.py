"""Short tests of the agree transition search, on fake converters instead of ngspice."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import agree_search  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
HEADER = CASES / "agree_header.spice"
NETLIST = CASES / "agree_netlist.spice"
FAKE = CASES / "agree_fake_ngspice.py"


def threshold_at(level):
    def simulate(vin_lsb, folder):
        return vin_lsb >= level
    return simulate


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice stand-in with a transition at 511.8 LSB, and the files that a Converter needs."""
    wrapper = tmp_path / "ngspice"
    wrapper.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{FAKE}" "$@"\n')
    wrapper.chmod(0o755)
    library = tmp_path / "sar_logic.so"
    library.write_text("")
    monkeypatch.setattr(agree_search, "LOGIC_LIBRARY", library)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("AGREE_THRESHOLD", "511.8")
    monkeypatch.setenv("AGREE_FAKE", "good")
    return wrapper


def converter(tmp_path, ngspice, code=512):
    return agree_search.Converter(HEADER, NETLIST, tmp_path / "out", code, str(ngspice), tmp_path / ".spiceinit")


# Bisection

@pytest.mark.parametrize("level", [511.23, 511.5, 511.77, 511.96])
def test_bisection_finds_threshold(tmp_path, level):
    transition, points = agree_search.search(None, None, tmp_path, 512, 511.5, simulate=threshold_at(level))
    assert transition == pytest.approx(level, abs=0.015)
    assert [vin for vin, _ in points[:2]] == [511.0, 512.0]
    assert [decision for _, decision in points[:2]] == [False, True]
    assert len(points) == 2 + 3 + 3 + 2
    assert all(decision == (vin >= level) for vin, decision in points)


@pytest.mark.parametrize("level", [511.23, 511.96])
def test_one_point_a_round_is_bisection(tmp_path, level):
    transition, points = agree_search.search(None, None, tmp_path, 512, 511.5, simulate=threshold_at(level), jobs=1)
    assert transition == pytest.approx(level, abs=0.015)
    assert [vin for vin, _ in points[2:4]] == [511.5, 511.25 if level < 511.5 else 511.75]
    assert len(points) == 2 + 6


def test_finer_resolution(tmp_path):
    transition, points = agree_search.search(None, None, tmp_path, 65, 64.6, 0.5, 0.005, simulate=threshold_at(64.4321))
    assert transition == pytest.approx(64.4321, abs=0.0025)
    assert len(points) == 2 + 3 + 3 + 3 + 3


def test_decisions_that_do_not_rise_fail(tmp_path):
    def simulate(vin_lsb, folder):
        return vin_lsb >= 512.0 or abs(vin_lsb - 511.25) < 1e-9

    with pytest.raises(agree_search.SearchError, match="do not rise"):
        agree_search.search(None, None, tmp_path, 512, 511.5, simulate=simulate)


@pytest.mark.parametrize("level", [510.9, 512.2, 600.0])
def test_threshold_outside_bracket_fails(tmp_path, level):
    with pytest.raises(agree_search.SearchError, match="outside the bracket"):
        agree_search.search(None, None, tmp_path, 512, 511.5, simulate=threshold_at(level))


def test_falling_converter_fails(tmp_path):
    def simulate(vin_lsb, folder):
        return vin_lsb < 511.5

    with pytest.raises(agree_search.SearchError, match="low end"):
        agree_search.search(None, None, tmp_path, 512, 511.5, simulate=simulate)


def test_bracket_outside_input_range_fails(tmp_path):
    with pytest.raises(agree_search.SearchError, match="input range"):
        agree_search.search(None, None, tmp_path, 1, 0.2, simulate=threshold_at(0.1))


@pytest.mark.parametrize("level, steps", [(510.2, 1), (509.6, 2), (513.7, 2), (512.4, 1)])
def test_bracket_steps_out_to_the_transition(tmp_path, level, steps):
    transition, points = agree_search.search(None, None, tmp_path, 256, 511.5, simulate=threshold_at(level), widen=3)
    assert transition == pytest.approx(level, abs=0.015)
    assert len(points) == 2 + steps + 3 + 3 + 2
    assert all(decision == (vin >= level) for vin, decision in points)


def test_bracket_steps_out_no_more_than_asked(tmp_path):
    with pytest.raises(agree_search.SearchError, match="after 2 steps out"):
        agree_search.search(None, None, tmp_path, 512, 511.5, simulate=threshold_at(508.2), widen=2)


def test_bracket_stepping_out_of_the_input_range_fails(tmp_path):
    with pytest.raises(agree_search.SearchError, match="input range"):
        agree_search.search(None, None, tmp_path, 1, 0.8, simulate=threshold_at(0.1), widen=3)


# When a point stops

@pytest.mark.parametrize("code, stop_ns", [(512, 1592.5), (256, 1655.0), (768, 1655.0), (384, 1717.5),
                                           (64, 1780.0), (2, 2092.5), (65, 2222.5), (1023, 2222.5)])
def test_stop_time_follows_the_deciding_bit(code, stop_ns):
    assert agree_search.stop_time(code) == pytest.approx(stop_ns * 1e-9, abs=1e-15)


@pytest.mark.parametrize("code", [0, 1024, -512, 256.0, "256", True, None])
def test_garbled_code_fails(tmp_path, code):
    with pytest.raises(agree_search.SearchError, match="no transition below it"):
        agree_search.stop_time(code)
    with pytest.raises(agree_search.SearchError, match="no transition below it"):
        agree_search.search(None, None, tmp_path, code, 511.5, simulate=threshold_at(511.2))


def plates_table(bits, code):
    """RST and the bottom plates of a judged conversion that ends with the given bits on B9 down."""
    time, rst = [0.0], [1.2]
    for conversion in (0, 1):
        fall = agree_search.edge(conversion, 2)
        time += [fall - 1e-9, fall + 1e-9, agree_search.edge(conversion, 15) - 1e-9, agree_search.edge(conversion, 15)]
        rst += [1.2, 0.0, 0.0, 1.2]
    time.append(agree_search.stop_time(code))
    rst.append(0.0)
    table = {"time": time, "rst": rst}
    for bit in range(10):
        table[f"b{bit}"] = [0.9 * (bits >> bit & 1)] * len(time)
    return table


@pytest.mark.parametrize("bits, code, expected", [
    (0b0100000000, 256, True), (0b0011111111, 256, False),
    (0b0110000000, 384, True), (0b0101111111, 384, False),
    (0b1000000000, 384, True), (0b0010000000, 384, False),
    (0b1100000000, 768, True), (0b1011111111, 768, False),
])
def test_plates_above_the_deciding_bit_count(bits, code, expected):
    # A higher bit that went the other way decides the side on its own.
    assert agree_search.plate_decision(plates_table(bits, code), 1.2, 0.9, code) is expected


# Reading a point

def test_range_note_of_the_load_resistors_passes(tmp_path, fake_ngspice, monkeypatch):
    monkeypatch.setenv("AGREE_FAKE", "range_note")
    assert converter(tmp_path, fake_ngspice)(511.9, tmp_path / "above") is True


def test_bit9_read_on_both_sides(tmp_path, fake_ngspice):
    point = converter(tmp_path, fake_ngspice)
    assert point(511.9, tmp_path / "above") is True
    assert point(511.7, tmp_path / "below") is False
    assert (tmp_path / "above" / ".spiceinit").is_file()
    assert "tran 0.5n 1592.50n" in (tmp_path / "above" / "agree.sp").read_text()


@pytest.mark.parametrize("code, stop", [(256, "1655.00n"), (384, "1717.50n")])
def test_carry_read_from_the_plates(tmp_path, fake_ngspice, monkeypatch, code, stop):
    monkeypatch.setenv("AGREE_THRESHOLD", f"{code - 0.3}")
    monkeypatch.setenv("AGREE_CODE", str(code))
    point = converter(tmp_path, fake_ngspice, code=code)
    assert point(code - 0.2, tmp_path / "above") is True
    assert point(code - 0.4, tmp_path / "below") is False
    assert f"tran 0.5n {stop}" in (tmp_path / "above" / "agree.sp").read_text()


def test_low_code_read_from_dout(tmp_path, fake_ngspice, monkeypatch):
    monkeypatch.setenv("AGREE_THRESHOLD", "64.3")
    monkeypatch.setenv("AGREE_CODE", "65")
    point = converter(tmp_path, fake_ngspice, code=65)
    assert point(64.4, tmp_path / "above") is True
    assert point(64.2, tmp_path / "below") is False
    assert "tran 0.5n 2222.50n" in (tmp_path / "above" / "agree.sp").read_text()


@pytest.mark.parametrize("fault, message", [
    ("exit", "exit 1"),
    ("error", "unknown subckt"),
    ("warning", "warned"),
    ("missing", "no such file"),
    ("garbled", "not a number"),
    ("no_b9", "no vector b9"),
    ("unknown", "neither VREFN nor VREFP"),
    ("late", "cycle map"),
])
def test_bad_run_fails(tmp_path, fake_ngspice, monkeypatch, fault, message):
    monkeypatch.setenv("AGREE_FAKE", fault)
    point = converter(tmp_path, fake_ngspice)
    with pytest.raises(agree_search.SearchError, match=message):
        point(511.9, tmp_path / "point")


def test_missing_ngspice_fails(tmp_path, fake_ngspice):
    point = converter(tmp_path, tmp_path / "no_ngspice")
    with pytest.raises(agree_search.SearchError, match="no_ngspice"):
        point(511.9, tmp_path / "point")


def test_netlist_without_array_fails(tmp_path, fake_ngspice):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(NETLIST.read_text().replace("dac_array", "dac_array_schematic"))
    with pytest.raises(agree_search.SearchError, match="no dac_array"):
        agree_search.Converter(HEADER, netlist, tmp_path / "out", 512, str(fake_ngspice), tmp_path / ".spiceinit")


# Command line

def cli(tmp_path, ngspice, center):
    return agree_search.main(["--code", "512", "--center", str(center), "--header", str(HEADER), "--netlist", str(NETLIST),
                              "--out", str(tmp_path / "out"), "--spiceinit", str(tmp_path / ".spiceinit"),
                              "--ngspice", str(ngspice)])


def test_cli_prints_transition(tmp_path, fake_ngspice, capsys):
    assert cli(tmp_path, fake_ngspice, 511.5) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["transition_lsb"]) == pytest.approx(511.8, abs=0.03)
    assert printed["points"] == "10"
    assert len(list((tmp_path / "out").glob("point*/agree.sp"))) == 10


def test_cli_fails_outside_bracket(tmp_path, fake_ngspice, capsys):
    assert cli(tmp_path, fake_ngspice, 510.5) == 2
    captured = capsys.readouterr()
    assert "outside the bracket" in captured.err
    assert "transition_lsb" not in captured.out


def test_cli_fails_on_garbled_point(tmp_path, fake_ngspice, monkeypatch, capsys):
    monkeypatch.setenv("AGREE_FAKE", "garbled")
    assert cli(tmp_path, fake_ngspice, 511.5) == 2
    assert "transition_lsb" not in capsys.readouterr().out
