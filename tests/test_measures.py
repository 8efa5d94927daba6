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
DOWN_MSB, DOWN_SWAP, DOWN_HEIGHT = 97.5e-9, 160e-9, 0.40
CLOCK = 62.5e-9
BIT8 = 193.75e-9
SETTLE_COLUMNS = ["time", "g9", "g8_down", "clkc", "vtop", "vh", "vtop_ref", "vh_ref",
                  "vtop_down", "vh_down", "vtop_dref", "vh_dref"]


def step_pair(time, msb, swap, tau, height, lag, lag_tau):
    """VTOP and VH of a pair and its copy: the MSB step of height, then half of it back."""
    rise = 1 - math.exp(-(time - msb) / tau) if time >= msb else 0.0
    fall = 1 - math.exp(-(time - swap) / tau) if time >= swap else 0.0
    dip = lag * math.exp(-(time - swap) / lag_tau) if time >= swap else 0.0
    return 0.45 + height * (rise - fall / 2), 0.45 - dip, 0.45 + height / 2 * rise, 0.45


def settle_table(path, tau, down_tau=None, lag=0.0, down_lag=0.0, lag_tau=10e-9, sign=1, down_sign=-1,
                 down_height=DOWN_HEIGHT, step=0.05e-9, stop=240e-9, clock_from=MSB):
    """Both step pairs and their copies.

    The up pair steps by sign * HEIGHT at MSB and back by half of it at SWAP,
    the down pair by down_sign * down_height, 2.5 ns earlier, so a pair judged
    at the other's edges is off by that much. The copies step by half at the
    first edge. A pair's VH dips by lag at its second step and recovers with
    lag_tau, as a lagging VH would. CLKC runs from clock_from.
    """
    down_tau = tau if down_tau is None else down_tau
    columns = {name: [] for name in SETTLE_COLUMNS}
    for index in range(int(stop / step) + 1):
        time = index * step
        columns["time"].append(time)
        columns["g9"].append(0.0 if MSB <= time < SWAP else VDD)
        columns["g8_down"].append(VDD if DOWN_MSB <= time < DOWN_SWAP else 0.0)
        columns["clkc"].append(VDD if time >= clock_from and (time - MSB) % CLOCK >= CLOCK / 2 else 0.0)
        up = step_pair(time, MSB, SWAP, tau, sign * HEIGHT, lag, lag_tau)
        down = step_pair(time, DOWN_MSB, DOWN_SWAP, down_tau, down_sign * down_height, down_lag, lag_tau)
        for name, value in zip(SETTLE_COLUMNS[4:], up + down):
            columns[name].append(value)
    return write_table(path, columns)


def run_settle(path, capsys):
    assert settle_time.main(["--table", str(path), "--vdd", str(VDD), "--window", "60e-9"]) == 0
    return figures(capsys.readouterr().out)


def fails_settle(path, capsys):
    code = settle_time.main(["--table", str(path), "--vdd", str(VDD)])
    output = capsys.readouterr()
    assert code == 2 and output.out == ""
    return output.err


def test_settle_of_exponential_steps(tmp_path, capsys):
    found = run_settle(settle_table(tmp_path / "settle.txt", 2e-9), capsys)
    assert found["msb_step_up_mv"] == pytest.approx(440, rel=1e-3)
    assert found["msb_step_down_mv"] == pytest.approx(-400, rel=1e-3)
    for direction in ("up", "down"):
        assert found[f"t_vtop_{direction}_ns"] == pytest.approx(2 * math.log(1024), rel=0.02)
        assert found[f"t_vtop_vh_{direction}_ns"] == pytest.approx(2 * math.log(512), rel=0.02)
        assert found[f"t_settle_{direction}_ns"] == found[f"t_vtop_{direction}_ns"]
        assert abs(found[f"residue_{direction}_lsb"]) < 1e-3
    assert found["t_settle_ns"] == found["t_vtop_ns"]
    assert abs(found["residue_lsb"]) < 1e-3


def test_settle_scales_with_tau(tmp_path, capsys):
    found = run_settle(settle_table(tmp_path / "settle.txt", 4e-9), capsys)
    assert found["t_vtop_up_ns"] == pytest.approx(4 * math.log(1024), rel=0.02)
    assert found["t_vtop_down_ns"] == pytest.approx(4 * math.log(1024), rel=0.02)
    assert found["t_vtop_ns"] == pytest.approx(4 * math.log(1024), rel=0.02)


def test_settle_takes_the_slower_direction(tmp_path, capsys):
    slow, fast = 4 * math.log(1024), 2 * math.log(1024)
    for up_tau, down_tau, slower in ((4e-9, 2e-9, "up"), (2e-9, 4e-9, "down")):
        found = run_settle(settle_table(tmp_path / "settle.txt", up_tau, down_tau=down_tau), capsys)
        faster = "down" if slower == "up" else "up"
        assert found[f"t_vtop_{slower}_ns"] == pytest.approx(slow, rel=0.02)
        assert found[f"t_vtop_{faster}_ns"] == pytest.approx(fast, rel=0.02)
        assert found["t_vtop_ns"] == found[f"t_vtop_{slower}_ns"]
        assert found["t_settle_ns"] == found[f"t_settle_{slower}_ns"] == found[f"t_vtop_{slower}_ns"]
        assert found["t_vtop_vh_ns"] == found[f"t_vtop_vh_{slower}_ns"]


def test_lagging_vh_sets_the_later_time_and_the_residue(tmp_path, capsys):
    cases = (("up", HEIGHT, BIT8 - SWAP), ("down", DOWN_HEIGHT, BIT8 - DOWN_SWAP))
    for direction, height, delay in cases:
        other = "down" if direction == "up" else "up"
        lsb = height / 512
        for lag in (2e-3, -2e-3):
            lags = {"lag": lag} if direction == "up" else {"down_lag": lag}
            found = run_settle(settle_table(tmp_path / "settle.txt", 2e-9, lag_tau=20e-9, **lags), capsys)
            expected = 20 * math.log(2e-3 / (lsb / 2))
            assert found[f"t_vtop_vh_{direction}_ns"] == pytest.approx(expected, rel=0.02)
            assert found[f"t_vtop_vh_{other}_ns"] == pytest.approx(2 * math.log(512), rel=0.02)
            assert found["t_settle_ns"] == found["t_vtop_vh_ns"] == found[f"t_vtop_vh_{direction}_ns"]
            assert found["t_settle_ns"] > found["t_vtop_ns"]
            residue = lag * math.exp(-delay / 20e-9) / lsb
            assert found[f"residue_{direction}_lsb"] == pytest.approx(residue, rel=0.02)
            assert abs(found[f"residue_{other}_lsb"]) < 1e-3
            assert found["residue_lsb"] == found[f"residue_{direction}_lsb"]


def test_residue_keeps_the_sign_of_the_larger(tmp_path, capsys):
    for lag, down_lag, larger in ((2e-3, -3e-3, "down"), (-3e-3, 2e-3, "up")):
        path = settle_table(tmp_path / "settle.txt", 2e-9, lag=lag, down_lag=down_lag, lag_tau=20e-9)
        found = run_settle(path, capsys)
        assert found["residue_up_lsb"] * found["residue_down_lsb"] < 0
        assert found["residue_lsb"] == found[f"residue_{larger}_lsb"] < 0


def test_settle_refuses_a_step_in_the_wrong_direction(tmp_path, capsys):
    error = fails_settle(settle_table(tmp_path / "settle.txt", 2e-9, sign=-1), capsys)
    assert "up pair" in error and "must rise" in error
    error = fails_settle(settle_table(tmp_path / "settle.txt", 2e-9, down_sign=1), capsys)
    assert "down pair" in error and "must fall" in error
    error = fails_settle(settle_table(tmp_path / "settle.txt", 2e-9, down_height=0.045), capsys)
    assert "down pair" in error and "-45.0 mV" in error
    run_settle(settle_table(tmp_path / "settle.txt", 2e-9, down_height=0.055), capsys)


def test_settle_without_input_fails(tmp_path, capsys):
    fails_settle(tmp_path / "absent.txt", capsys)
    flat = {name: [0.45] * 3 for name in SETTLE_COLUMNS}
    flat.update(time=[0, 1e-9, 2e-9], g9=[VDD] * 3, g8_down=[0] * 3, clkc=[0] * 3)
    fails_settle(write_table(tmp_path / "flat.txt", flat), capsys)
    fails_settle(settle_table(tmp_path / "unclocked.txt", 2e-9, clock_from=math.inf), capsys)
    late = fails_settle(settle_table(tmp_path / "late.txt", 2e-9, clock_from=170e-9), capsys)
    assert "did not rise between the two steps" in late
    fails_settle(settle_table(tmp_path / "short.txt", 2e-9, stop=200e-9), capsys)


def test_settle_needs_both_pairs(tmp_path, capsys):
    path = settle_table(tmp_path / "settle.txt", 2e-9)
    table = read_table(path)
    for name in ("vtop_down", "vh_dref", "g8_down"):
        fails_settle(write_table(tmp_path / "partial.txt", {key: values for key, values in table.items()
                                                            if key != name}), capsys)
    held = dict(table, g8_down=[0.0] * len(table["time"]))
    assert "never rose" in fails_settle(write_table(tmp_path / "held.txt", held), capsys)
    unreturned = dict(table, g8_down=[VDD if time >= DOWN_MSB else 0.0 for time in table["time"]])
    assert "return of B8's gate" in fails_settle(write_table(tmp_path / "unreturned.txt", unreturned), capsys)


def test_settle_with_a_garbled_table_fails(tmp_path, capsys):
    path = settle_table(tmp_path / "settle.txt", 2e-9)
    lines = path.read_text().splitlines()
    for old, new in (("vh_ref", "vhref"), ("vh_dref", "vhdref")):
        path.write_text("\n".join([lines[0].replace(old, new)] + lines[1:]) + "\n")
        fails_settle(path, capsys)
    lines[400] = lines[400].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    fails_settle(path, capsys)


def test_time_must_rise(tmp_path):
    path = write_table(tmp_path / "back.txt", {"time": [0, 2e-9, 1e-9], "vtop": [0, 0, 0]})
    with pytest.raises(WaveformError):
        read_table(path)
