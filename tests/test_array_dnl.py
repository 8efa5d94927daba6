"""Short tests of the array_dnl bench: its DNL arithmetic, and the deck on an ideal array in ngspice."""

import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import array_dnl  # noqa: E402

CO = 75e-15


def log_text(weights):
    return "\n".join(f"weight_b{bit} = {weight:.12e}" for bit, weight in enumerate(weights)) + "\n"


def run(tmp_path, capsys, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    status = array_dnl.main(["--log", str(log)])
    captured = capsys.readouterr()
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in captured.out.splitlines() if " = " in line}
    return status, figures, captured.err


def binary(scale=1.0):
    return [scale * 2**bit for bit in range(10)]


def test_binary_weights_give_no_dnl(tmp_path, capsys):
    status, figures, _ = run(tmp_path, capsys, log_text(binary(1e-3)))
    assert status == 0
    assert figures["dnl_worst_lsb"] == pytest.approx(0, abs=1e-9)
    assert len([name for name in figures if re.fullmatch(r"dnl_\d+", name)]) == 63


def test_heavy_msb_shows_at_mid_scale_only(tmp_path, capsys):
    weights = binary()
    weights[9] += 0.5
    status, figures, _ = run(tmp_path, capsys, log_text(weights))
    average = 1023.5 / 1023
    assert status == 0
    assert figures["dnl_mid_lsb"] == pytest.approx(1.5 / average - 1, abs=1e-6)
    assert figures["dnl_496"] == pytest.approx(1 / average - 1, abs=1e-6)
    assert figures["dnl_worst_lsb"] == pytest.approx(1.5 / average - 1, abs=1e-6)
    assert figures["worst_code"] == 512


def test_light_lsb_bank_raises_every_carry(tmp_path, capsys):
    weights = binary()
    for bit in range(4):
        weights[bit] *= 0.9
    status, figures, _ = run(tmp_path, capsys, log_text(weights))
    average = (1023 - 1.5) / 1023
    assert status == 0
    for code in (16, 48, 512, 1008):
        assert figures[f"dnl_{code}"] == pytest.approx((1 + 1.5) / average - 1, abs=1e-6)


@pytest.mark.parametrize("carry, mid", [(-0.6, 0.3), (-0.3, 0.6), (0.3, -0.6), (0.6, -0.3)])
def test_worst_is_the_largest_magnitude_in_either_order(tmp_path, capsys, carry, mid):
    # The LSB bank's scale moves every carry alike, and C9 alone moves the mid-scale carry.
    weights = binary()
    for bit in range(4):
        weights[bit] *= 1 - carry / 15
    weights[9] += mid - carry
    status, figures, _ = run(tmp_path, capsys, log_text(weights))
    assert status == 0
    assert figures["dnl_16"] == pytest.approx(carry, abs=0.01)
    assert figures["dnl_mid_lsb"] == pytest.approx(mid, abs=0.01)
    assert figures["dnl_worst_lsb"] == pytest.approx(max(abs(carry), abs(mid)), abs=0.01)
    assert (figures["worst_code"] == 512) == (abs(mid) > abs(carry))


def test_missing_garbled_and_dead_weights_fail(tmp_path, capsys):
    text = log_text(binary())
    assert run(tmp_path, capsys, text.replace("weight_b3 =", "other ="))[0] == 2
    assert run(tmp_path, capsys, text.replace("weight_b3 = 8", "weight_b3 = x8"))[0] == 2
    assert run(tmp_path, capsys, text + "weight_b3 = 8\n")[0] == 2
    assert run(tmp_path, capsys, text.replace("weight_b0 = 1.0", "weight_b0 = -1.0"))[0] == 2
    assert run(tmp_path, capsys, "")[0] == 2
    assert array_dnl.main(["--log", str(tmp_path / "absent.log")]) == 2


def ideal_weights(bridge):
    """VTOP's response to each bottom plate of the ideal array, by charge balance on VTOP and VX."""
    msb = {9: 32, 8: 16, 7: 8, 6: 4, 5: 2, 4: 1}
    lsb = {3: 8, 2: 4, 1: 2, 0: 1}
    top, x = (64 * CO + bridge), (16 * CO + bridge)
    weights = []
    for bit in range(10):
        # top*VT - bridge*VX = C_k(MSB), x*VX - bridge*VT = C_k(LSB)
        a = msb.get(bit, 0) * CO
        b = lsb.get(bit, 0) * CO
        weights.append((a * x + bridge * b) / (top * x - bridge**2))
    return weights


@pytest.mark.parametrize("bridge", [16 / 15 * CO, 16 / 15 * CO + 1e-15])
def test_deck_on_the_ideal_array(tmp_path, bridge):
    deck = (ROOT / "benches" / "array_dnl.sp").read_text()
    case = ROOT / "tests" / "cases" / "dac_array_ideal.spice"
    assert ".include ../ip/dac_array.spice" in deck
    deck = deck.replace(".include ../ip/dac_array.spice", f".include {case}\n.param cbridge = {bridge!r}")
    (tmp_path / "array_dnl.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "array_dnl.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    weights = array_dnl.read_weights(result.stdout)
    for found, expected in zip(weights, ideal_weights(bridge)):
        assert found == pytest.approx(expected, rel=1e-6)
    dnl = array_dnl.carry_dnl(weights)
    if bridge == 16 / 15 * CO:
        assert max(map(abs, dnl.values())) < 1e-5
    else:
        # 1 fF more bridge makes the LSB bank heavier, so every carry step is short
        assert all(-0.25 < value < -0.1 for value in dnl.values())
