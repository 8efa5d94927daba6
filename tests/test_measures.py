"""Short tests of the benches' own measurements."""

import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parent.parent / "benches"))
import conv_codes  # noqa: E402
import settle_time  # noqa: E402
from waveform import WaveformError, crossings, read_table  # noqa: E402

VDD, VREF = 1.2, 0.9
LSB = VREF / 1024
PERIOD = 1e-6


def write_table(path, columns):
    names = list(columns)
    rows = zip(*columns.values())
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def conv_table(path, inputs, codes, step=1e-9):
    """Conversions of one microsecond: RST falls at 150 ns, EOC is high from 800 to 860 ns."""
    columns = {name: [] for name in ["time", "vsrc", "rst", "eoc", "vtop", "vx", "vh", *conv_codes.BITS]}
    count = int(len(inputs) * PERIOD / step) + 1
    for index in range(count):
        time = index * step
        number, phase = min(int(time / PERIOD), len(inputs) - 1), time % PERIOD
        columns["time"].append(time)
        columns["vsrc"].append(inputs[number])
        columns["rst"].append(VDD if phase < 150e-9 else 0.0)
        columns["eoc"].append(VDD if 800e-9 <= phase < 860e-9 else 0.0)
        columns["vtop"].append(0.45 + 1e-4 * (number + 1) - (0.3 if phase < 100e-9 else 0.2 if 300e-9 <= phase < 310e-9 else 0))
        columns["vx"].append(0.5 + 0.1 * math.sin(time * 1e7))
        columns["vh"].append(0.45)
        code = codes[number] if phase >= 790e-9 else 0
        for bit, name in enumerate(conv_codes.BITS):
            columns[name].append(VDD if code >> (9 - bit) & 1 else 0.0)
    return write_table(path, columns)


def run_conv(path, judged="1,2", pair="0,1", steps=""):
    return conv_codes.main(["--table", str(path), "--vref", str(VREF), "--vdd", str(VDD),
                            "--judged", judged, "--first-pair", pair, "--steps", steps])


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_codes_are_read_msb_first(tmp_path, capsys):
    path = conv_table(tmp_path / "conv.txt", [65.5 * LSB, 65.5 * LSB, 324.5 * LSB], [65, 65, 324])
    assert run_conv(path) == 0
    out = capsys.readouterr().out
    assert "code 65," in out and "code 324," in out
    assert figures(out)["err_lsb"] == 0


def test_worst_error_in_both_orders(tmp_path, capsys):
    inputs = [100.5 * LSB, 100.5 * LSB, 300.5 * LSB]
    for codes in ([100, 102, 299], [100, 99, 302]):
        path = conv_table(tmp_path / "conv.txt", inputs, codes)
        assert run_conv(path) == 0
        assert figures(capsys.readouterr().out)["err_lsb"] == 2


def test_first_conversion_difference(tmp_path, capsys):
    path = conv_table(tmp_path / "conv.txt", [200.5 * LSB, 200.5 * LSB, 300.5 * LSB], [203, 200, 300])
    assert run_conv(path) == 0
    found = figures(capsys.readouterr().out)
    assert found["first_diff"] == 3 and found["err_lsb"] == 0


def test_residue_and_extremes(tmp_path, capsys):
    path = conv_table(tmp_path / "conv.txt", [200.5 * LSB, 200.5 * LSB, 300.5 * LSB], [200, 200, 300])
    assert run_conv(path) == 0
    found = figures(capsys.readouterr().out)
    assert found["residue_mv"] == pytest.approx(0.3, abs=1e-6)
    assert found["vx_min"] == pytest.approx(0.4, abs=1e-3) and found["vx_max"] == pytest.approx(0.6, abs=1e-3)
    assert found["vtop_held_min"] == pytest.approx(0.2501, abs=1e-6)
    assert found["vtop_min"] == pytest.approx(0.1502, abs=1e-6)


def test_step_figure(tmp_path, capsys):
    path = conv_table(tmp_path / "conv.txt", [200.5 * LSB, 200.5 * LSB, 900.5 * LSB], [200, 200, 896])
    assert run_conv(path, judged="1", steps="2") == 0
    found = figures(capsys.readouterr().out)
    assert found["step_err_lsb"] == 4 and found["err_lsb"] == 0


def test_input_outside_range_is_refused(tmp_path, capsys):
    path = conv_table(tmp_path / "conv.txt", [100.5 * LSB, 100.5 * LSB, 1000.5 * LSB], [100, 100, 1000])
    assert run_conv(path) == 2
    assert "outside VREF/16" in capsys.readouterr().err


def test_too_few_conversions_fail(tmp_path, capsys):
    path = conv_table(tmp_path / "conv.txt", [100.5 * LSB, 100.5 * LSB], [100, 100])
    assert run_conv(path, judged="1,2") == 2


def test_missing_and_garbled_tables_fail(tmp_path, capsys):
    assert run_conv(tmp_path / "absent.txt") == 2
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time vsrc rst\n0 0.1\n1e-9 0.1 nonsense\n")
    assert run_conv(garbled) == 2
    path = conv_table(tmp_path / "conv.txt", [100.5 * LSB] * 3, [100] * 3)
    text = path.read_text().replace("dout3", "other")
    path.write_text(text)
    assert run_conv(path) == 2


def test_crossings_keep_their_direction():
    time = [0, 1, 2, 3, 4]
    values = [0, 1, 0, 1, 0]
    assert crossings(time, values, 0.5, rising=True) == [0.5, 2.5]
    assert crossings(time, values, 0.5, rising=False) == [1.5, 3.5]


MSB, SWAP, HEIGHT = 100e-9, 162.5e-9, 0.44


def settle_table(path, tau, lag=0.0, lag_tau=10e-9, sign=1, step=0.05e-9, stop=240e-9, clock=True):
    """The step pair: VTOP rises by HEIGHT at MSB and falls by half of it at SWAP.

    The reference copy steps by half at MSB. VH of the pair copy dips by lag
    at SWAP and recovers with lag_tau, as a lagging VH would.
    """
    columns = {name: [] for name in ["time", "g9", "clkc", "vtop", "vh", "vtop_ref", "vh_ref"]}
    for index in range(int(stop / step) + 1):
        time = index * step
        rise = 1 - math.exp(-(time - MSB) / tau) if time >= MSB else 0.0
        fall = 1 - math.exp(-(time - SWAP) / tau) if time >= SWAP else 0.0
        columns["time"].append(time)
        columns["g9"].append(0.0 if MSB <= time < SWAP else VDD)
        columns["clkc"].append(VDD if clock and time >= MSB and (time - MSB) % 62.5e-9 >= 31.25e-9 else 0.0)
        columns["vtop"].append(0.45 + sign * HEIGHT * (rise - fall / 2))
        columns["vh"].append(0.45 - (lag * math.exp(-(time - SWAP) / lag_tau) if time >= SWAP else 0.0))
        columns["vtop_ref"].append(0.45 + sign * HEIGHT / 2 * rise)
        columns["vh_ref"].append(0.45)
    return write_table(path, columns)


def run_settle(path, capsys):
    assert settle_time.main(["--table", str(path), "--vdd", str(VDD), "--window", "60e-9"]) == 0
    return figures(capsys.readouterr().out)


def test_settle_of_exponential_steps(tmp_path, capsys):
    found = run_settle(settle_table(tmp_path / "settle.txt", 2e-9), capsys)
    assert found["msb_step_mv"] == pytest.approx(440, rel=1e-3)
    assert found["t_vtop_ns"] == pytest.approx(2 * math.log(1024), rel=0.02)
    assert found["t_vtop_vh_ns"] == pytest.approx(2 * math.log(512), rel=0.02)
    assert found["t_settle_ns"] == found["t_vtop_ns"]
    assert abs(found["residue_lsb"]) < 1e-3


def test_settle_scales_with_tau(tmp_path, capsys):
    found = run_settle(settle_table(tmp_path / "settle.txt", 4e-9), capsys)
    assert found["t_vtop_ns"] == pytest.approx(4 * math.log(1024), rel=0.02)


def test_lagging_vh_sets_the_later_time_and_the_residue(tmp_path, capsys):
    lsb = HEIGHT / 512
    for lag in (2e-3, -2e-3):
        found = run_settle(settle_table(tmp_path / "settle.txt", 2e-9, lag=lag, lag_tau=20e-9), capsys)
        expected = 20 * math.log(2e-3 / (lsb / 2))
        assert found["t_vtop_vh_ns"] == pytest.approx(expected, rel=0.02)
        assert found["t_settle_ns"] == found["t_vtop_vh_ns"] > found["t_vtop_ns"]
        residue = lag * math.exp(-31.25 / 20) / lsb
        assert found["residue_lsb"] == pytest.approx(residue, rel=0.02)


def test_settle_refuses_a_falling_step(tmp_path):
    path = settle_table(tmp_path / "settle.txt", 2e-9, sign=-1)
    assert settle_time.main(["--table", str(path), "--vdd", str(VDD)]) == 2


def test_settle_without_input_fails(tmp_path):
    assert settle_time.main(["--table", str(tmp_path / "absent.txt"), "--vdd", "1.2"]) == 2
    flat = write_table(tmp_path / "flat.txt", {"time": [0, 1e-9, 2e-9], "g9": [VDD] * 3, "clkc": [0] * 3,
                                               "vtop": [0.45] * 3, "vh": [0.45] * 3, "vtop_ref": [0.45] * 3,
                                               "vh_ref": [0.45] * 3})
    assert settle_time.main(["--table", str(flat), "--vdd", "1.2"]) == 2
    unclocked = settle_table(tmp_path / "unclocked.txt", 2e-9, clock=False)
    assert settle_time.main(["--table", str(unclocked), "--vdd", "1.2"]) == 2
    short = settle_table(tmp_path / "short.txt", 2e-9, stop=200e-9)
    assert settle_time.main(["--table", str(short), "--vdd", "1.2"]) == 2


def test_settle_with_a_garbled_table_fails(tmp_path):
    path = settle_table(tmp_path / "settle.txt", 2e-9)
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0].replace("vh_ref", "vhref")] + lines[1:]) + "\n")
    assert settle_time.main(["--table", str(path), "--vdd", "1.2"]) == 2
    lines[400] = lines[400].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert settle_time.main(["--table", str(path), "--vdd", "1.2"]) == 2


def test_time_must_rise(tmp_path):
    path = write_table(tmp_path / "back.txt", {"time": [0, 2e-9, 1e-9], "vtop": [0, 0, 0]})
    with pytest.raises(WaveformError):
        read_table(path)
