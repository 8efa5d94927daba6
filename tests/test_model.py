import json
import pathlib

import numpy as np
import pytest

from model import array as dac
from model import bench, converter, spice

CASES = pathlib.Path(__file__).parent / "cases"
VREF = 0.9
LSB = VREF / 1024
UNIT = 74.6


def carry_widths(cs_total, c_l):
    """Predicted width in endpoint LSB of a 16-code carry and of any other code.

    An LSB unit moves VTOP by Cs'/(C_L + Cs') of an MSB unit, where Cs' is the
    whole coupling from VX to VTOP.
    """
    weight = cs_total / (c_l + cs_total)
    lsb = (63 + 14 * weight) / 1022
    return (1 - 15 * weight) / lsb, weight / lsb


def carry_dnl(levels):
    dnl, _, _ = converter.linearity(levels)
    return dnl[..., 14::16]


# Charge balance

def test_ideal_array_gives_exact_binary_weights():
    levels = dac.ideal().dac_levels(VREF)[0]
    assert np.allclose(levels, np.arange(1024) * LSB, rtol=0, atol=1e-12)
    dnl, inl, missing = converter.linearity(levels)
    assert np.abs(dnl).max() < 1e-9 and np.abs(inl).max() < 1e-9 and missing == 0


@pytest.mark.parametrize("cp_msb, cp_lsb", [(30.0, 8.0), (8.0, 30.0)])
def test_parasitics_move_the_carries_as_predicted(cp_msb, cp_lsb):
    # Cs stays drawn for no LSB parasitic, so Cp,LSB lowers an LSB unit's weight
    cs = 16 * UNIT / 15
    levels = dac.ideal(cs_ff=cs, cp_msb_ff=cp_msb, cp_lsb_ff=cp_lsb).dac_levels(VREF)[0]
    carry, other = carry_widths(cs, 16 * UNIT + cp_lsb)
    assert np.allclose(carry_dnl(levels), carry - 1, atol=1e-9)
    dnl, _, _ = converter.linearity(levels)
    assert np.allclose(dnl[0:14], other - 1, atol=1e-9)
    assert carry - 1 > 0.01


def test_only_the_lsb_parasitic_moves_the_carries():
    cs = 16 * UNIT / 15
    low_lsb = carry_dnl(dac.ideal(cs_ff=cs, cp_msb_ff=30.0, cp_lsb_ff=8.0).dac_levels(VREF)[0])
    high_lsb = carry_dnl(dac.ideal(cs_ff=cs, cp_msb_ff=8.0, cp_lsb_ff=30.0).dac_levels(VREF)[0])
    assert np.all(high_lsb > low_lsb + 0.05)

    # Cp,MSB scales the signal at the comparator and nothing else
    bare = carry_dnl(dac.ideal(cs_ff=cs, cp_lsb_ff=8.0).dac_levels(VREF)[0])
    assert np.allclose(low_lsb, bare, atol=1e-9)


def test_c_tx_moves_every_16_code_carry_as_predicted():
    found = []
    for c_tx in (0.0, 1.6, 3.0):
        array = dac.ideal(c_tx_ff=c_tx)
        carry, _ = carry_widths(array.cs(), 16 * UNIT)
        shifts = carry_dnl(array.dac_levels(VREF)[0])
        assert np.allclose(shifts, carry - 1, atol=1e-9)
        found.append(shifts.mean())
    assert abs(found[0]) < 1e-9
    slope = (found[2] - found[0]) / 3.0
    assert -0.25 < slope < -0.15
    assert found[2] < found[1] < found[0]


def test_mismatch_draw_has_the_kit_sigma():
    array = dac.ideal()
    deviation = array.draw_mismatch(np.random.default_rng(1), 20000)
    # one unit of 49 um2: 1 % um over 7 um
    sigma = deviation["B4"].std() / UNIT
    assert sigma == pytest.approx(0.01 / 7, rel=0.03)
    # 32 units average down by the square root of their count
    assert deviation["B9"].std() / (32 * UNIT) == pytest.approx(0.01 / 7 / np.sqrt(32), rel=0.03)


# The binary search and the transitions

def test_binary_search_meets_the_transition_levels():
    array = dac.ideal()
    levels = array.dac_levels(VREF, array.draw_mismatch(np.random.default_rng(7), 1, 0.02))[0]
    dnl, _, missing = converter.linearity(levels)
    assert missing == 0 and np.abs(dnl).max() > 0.2
    offset = 0.3 * LSB
    edges = converter.transitions(levels, offset)
    for code in (1, 64, 65, 511, 512, 513, 1023):
        low, high = edges[code - 1] - 0.01 * LSB, edges[code - 1] + 0.01 * LSB
        assert converter.convert(np.array([high]), levels, lambda bit: offset)[0] == code
        assert converter.convert(np.array([low]), levels, lambda bit: offset)[0] == code - 1


def test_offset_moves_codes_up_when_positive():
    levels = dac.ideal().dac_levels(VREF)[0]
    vin = np.array([511.5 * LSB])
    assert converter.convert(vin, levels, lambda bit: 0.0)[0] == 511
    assert converter.convert(vin, levels, lambda bit: 0.6 * LSB)[0] == 512
    assert converter.convert(vin, levels, lambda bit: -0.6 * LSB)[0] == 510


@pytest.mark.parametrize("wide, narrow", [(0.5, -0.3), (-0.3, 0.5)])
def test_worst_dnl_is_the_largest_either_sign(wide, narrow):
    levels = np.arange(1024) * 1.0
    levels[300:] += wide
    levels[700:] += narrow
    dnl, _, _ = converter.linearity(levels)
    ends = (levels[1023] - levels[1]) / 1022
    assert np.abs(dnl).max() == pytest.approx(max(abs(1 + wide) / ends - 1, abs(1 + narrow) / ends - 1), rel=1e-9)


def test_missing_code_is_counted():
    levels = np.arange(1024) * 1.0
    levels[512] -= 1.2
    _, _, missing = converter.linearity(levels)
    assert missing == 1


def test_sndr_of_an_ideal_quantizer():
    codes = converter.convert(converter.sine(VREF), np.arange(1024) * LSB, lambda bit: -0.5 * LSB)
    # 6.02 N + 1.76 dB at full scale, less 1 dB
    assert converter.sndr_db(codes) == pytest.approx(6.02 * 10 + 1.76 - 1, abs=0.3)


FRONT = {"comparator_noise_lsb": 0.3, "comparator_offset_lsb": 0.1, "comparator_offset_sigma_lsb": 0.89,
         "sample_offset_lsb": -0.2}


def test_noise_stays_out_of_dnl():
    # L1: an ideal array with noise on keeps DNL at zero
    figures, _ = bench.simulate(dac.ideal(), FRONT, 2400.0, VREF, 398.15, instances=20, mismatch_um=0.0)
    assert figures["dnl_worst_lsb"] < 0.02
    assert figures["dnl_yield_pct"] == 100


def test_noise_lowers_sndr_as_its_variance_adds():
    quiet = dict(FRONT, comparator_noise_lsb=0.0)
    figures, _ = bench.simulate(dac.ideal(), quiet, 1e9, VREF, 0.0, instances=4, mismatch_um=0.0)
    noisy, _ = bench.simulate(dac.ideal(), FRONT, 1e9, VREF, 0.0, instances=4, mismatch_um=0.0)
    # quantization 1/12 LSB^2 against 1/12 + 0.09
    drop = 10 * np.log10((1 / 12 + 0.09) / (1 / 12))
    assert figures["sndr_median_db"] - noisy["sndr_median_db"] == pytest.approx(drop, abs=0.4)


def test_report_curves_have_one_value_a_code():
    _, report = bench.simulate(dac.ideal(), FRONT, 2400.0, VREF, 398.15, instances=6)
    assert len(report["median"]["dnl_lsb"]) == len(report["codes"]) == 1022
    assert len(report["worst"]["inl_lsb"]) == 1022
    assert len(report["spectrum"]["freq_hz"]) == 2049
    json.dumps(report)


# Reading the extraction

def test_units_of_the_drawn_netlist():
    units, bridge = dac.units_of((pathlib.Path(__file__).parent.parent / "ip" / "dac_array.spice").read_text())
    counts = {net: len(areas) for net, areas in units.items()}
    assert counts == {"B9": 32, "B8": 16, "B7": 8, "B6": 4, "B5": 2, "B4": 1, "BX": 1,
                      "B3": 8, "B2": 4, "B1": 2, "B0": 1, "VREFN": 1}
    assert units["B9"][0] == pytest.approx(49.0)
    assert bridge == [pytest.approx(7.345 ** 2)]


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(dac.ArrayError, match="no such file"):
        dac.from_extraction(tmp_path / "header.spice", tmp_path / "none.spice", tmp_path)


def test_garbled_extraction_fails():
    with pytest.raises(dac.ArrayError, match="no w and l"):
        dac.units_of((CASES / "model_garbled_array.spice").read_text())
    with pytest.raises(dac.cap_report.ReportError):
        dac.units_of("* no array here\n.subckt other a b\n.ends\n")


def test_bank_that_joins_unknown_nets_fails():
    with pytest.raises(dac.ArrayError, match="which no bank does"):
        dac.units_of((CASES / "model_stray_unit.spice").read_text())


def test_asymmetric_matrix_fails():
    array = dac.ideal()
    coupling = array.coupling.copy()
    coupling[0, 2] += 1.0
    with pytest.raises(dac.ArrayError, match="symmetric"):
        dac.Array(coupling, array.to_ground, array.units, array.bridge)


def test_bench_fails_without_its_files(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VREF", "0.9")
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    status = bench.main(["--header", str(tmp_path / "h.spice"), "--netlist", str(tmp_path / "n.spice"),
                         "--out", str(tmp_path)])
    assert status != 0
    assert "no such file" in capsys.readouterr().err


def test_printed_figures_must_be_numbers():
    values = spice.printed("noise_lsb = 0.182\noffset_lsb = garbled\nDoing analysis at TEMP = 125 and TNOM = 27\n")
    assert spice.figures(values, ["noise_lsb"], "comp") == {"noise_lsb": 0.182}
    with pytest.raises(spice.SimulationError, match="no finite number"):
        spice.figures(values, ["offset_lsb"], "offset")
    with pytest.raises(spice.SimulationError, match="did not print"):
        spice.figures(values, ["gain"], "comp")


def test_hold_capacitor_of_dac_reset():
    text = (pathlib.Path(__file__).parent.parent / "ip" / "dac_reset.spice").read_text()
    assert bench.hold_capacitor(text) == "xch a b cap_cmim w=57.7u l=57.7u"


# The comparator's memory

def memory(high=0.6, low=-0.3, reach=200.0):
    return converter.Memory(high, low, -reach, reach)


def ideal_transitions(memory_lsb, offset_lsb=0.0):
    levels = dac.ideal().dac_levels(VREF)[0]
    return converter.transitions(levels, offset_lsb * LSB, memory_lsb.scaled(LSB)) / LSB


def test_previous_trial_of_each_transition():
    previous = converter.previous_trials()
    assert {code: int(previous[code - 1]) for code in (1, 3, 64, 256, 384, 512, 768, 960, 1023)} == {
        1: 2, 3: 2, 64: 128, 256: 512, 384: 256, 512: 0, 768: 512, 960: 896, 1023: 1022}


def test_memory_shift_grows_with_the_residue_up_to_the_bench_overdrive():
    rule = converter.Memory(0.6, -0.3, 200.0, -150.0)
    assert rule.shift(-100.0) == pytest.approx(0.3)
    assert rule.shift(-400.0) == pytest.approx(0.6)
    assert rule.shift(75.0) == pytest.approx(-0.15)
    assert rule.shift(300.0) == pytest.approx(-0.3)
    assert rule.shift(0.0) == 0.0
    assert rule.scaled(LSB).shift(-100.0 * LSB) == pytest.approx(0.3 * LSB)


def test_transitions_with_memory_known_answer():
    edges = ideal_transitions(memory(), offset_lsb=0.1)
    # 512: first decision, no memory
    assert edges[511] == pytest.approx(511.9, abs=1e-9)
    # 256 after the trial at 512, residue beyond the overdrive
    assert edges[255] == pytest.approx(256.5, abs=1e-9)
    # 768 after the trial at 512 below it
    assert edges[767] == pytest.approx(767.6, abs=1e-9)
    # 384 after the trial at 256: T = 383.9 - 0.3 (T - 256) / 200
    assert edges[383] == pytest.approx((383.9 + 0.0015 * 256) / 1.0015, abs=1e-9)
    # 1 after the trial at 2, one LSB above the input: T = 0.9 + 0.6 (2 - T) / 200
    assert edges[0] == pytest.approx((0.9 + 0.006) / 1.003, abs=1e-9)


@pytest.mark.parametrize("high, low", [(0.5, 0.2), (0.2, 0.5), (-0.4, 0.3), (0.3, -0.4)])
def test_memory_sign_moves_each_carry_its_own_way(high, low):
    edges = ideal_transitions(memory(high, low))
    assert edges[255] - 256 == pytest.approx(high, abs=1e-9)
    assert edges[767] - 768 == pytest.approx(low, abs=1e-9)
    assert edges[511] == pytest.approx(512, abs=1e-9)


def test_memory_moves_the_decision_of_the_binary_search():
    levels = dac.ideal().dac_levels(VREF)[0]
    vin = np.array([256.3 * LSB])
    no_offset = lambda bit: 0.0  # noqa: E731
    assert converter.convert(vin, levels, no_offset)[0] == 256
    assert converter.convert(vin, levels, no_offset, memory(0.6, 0.0).scaled(LSB))[0] == 255
    assert converter.convert(vin, levels, no_offset, memory(0.0, 0.6).scaled(LSB))[0] == 256


def test_binary_search_meets_the_transitions_with_memory():
    array = dac.ideal()
    levels = array.dac_levels(VREF, array.draw_mismatch(np.random.default_rng(3), 1, 0.02))[0]
    offset = -0.2 * LSB
    rule = memory(0.7, -0.45, 150.0).scaled(LSB)
    edges = converter.transitions(levels, offset, rule)
    for code in (1, 2, 64, 65, 255, 256, 383, 384, 511, 512, 513, 767, 768, 1023):
        low, high = edges[code - 1] - 0.01 * LSB, edges[code - 1] + 0.01 * LSB
        assert converter.convert(np.array([high]), levels, lambda bit: offset, rule)[0] == code
        assert converter.convert(np.array([low]), levels, lambda bit: offset, rule)[0] == code - 1


def test_memory_moves_the_bit8_carries_in_dnl():
    levels = dac.ideal().dac_levels(VREF)[0]
    dnl, _, missing = converter.linearity(levels, memory(-2.0, 0.0, 220.0).scaled(LSB))
    # the 255 to 256 transition comes 2 LSB early, as on transistors at slow_hot
    assert dnl[254] == pytest.approx(-2.0, abs=0.01)
    # 127 to 128 and 639 to 640 follow a trial about 129 LSB above the input
    assert dnl[126] == pytest.approx(-2.0 * 129.17 / 220, abs=0.01)
    assert dnl[638] == pytest.approx(dnl[126], abs=1e-9)
    assert missing == 3


def test_zero_memory_leaves_every_figure_unchanged():
    array = dac.ideal(cs_ff=80.0, cp_lsb_ff=10.0)
    plain, plain_report = bench.simulate(array, FRONT, 2400.0, VREF, 398.15, instances=12)
    still, still_report = bench.simulate(array, FRONT, 2400.0, VREF, 398.15, instances=12,
                                         memory=converter.Memory(0.0, 0.0, -220.0, 220.0))
    assert still.keys() == plain.keys()
    for name, value in plain.items():
        assert still[name] == pytest.approx(value, rel=1e-9, abs=1e-12), name
    assert still_report["sndr_db"] == plain_report["sndr_db"]


def test_memory_enters_the_model_figures():
    array = dac.ideal()
    plain, _ = bench.simulate(array, FRONT, 2400.0, VREF, 398.15, instances=8)
    early, _ = bench.simulate(array, FRONT, 2400.0, VREF, 398.15, instances=8,
                              memory=converter.Memory(-2.0, -0.6, -220.0, 220.0))
    assert plain["missing_code_instances"] == 0
    assert early["missing_code_instances"] == 8
    assert early["dnl_systematic_lsb"] == pytest.approx(2.0, abs=0.02)
    assert early["memory_shift_high_lsb"] == -2.0
    assert early["sndr_median_db"] < plain["sndr_median_db"]


@pytest.mark.parametrize("figures, message", [
    ((float("nan"), 0.1, -220.0, 220.0), "no finite number"),
    (("0.4", 0.1, -220.0, 220.0), "no finite number"),
    ((0.4, 0.1, -220.0, -220.0), "opposite signs"),
    ((0.4, 0.1, 0.0, 220.0), "opposite signs"),
    ((150.0, 0.1, -220.0, 220.0), "not small"),
])
def test_garbled_memory_fails(figures, message):
    with pytest.raises(converter.MemoryFigureError, match=message):
        converter.Memory(*figures)


def test_missing_memory_figure_fails():
    figures = {"memory_shift_high_lsb": 0.4, "memory_shift_low_lsb": 0.1, "memory_overdrive_high_lsb": -220.0}
    with pytest.raises(converter.MemoryFigureError, match="memory_overdrive_low_lsb"):
        converter.Memory.from_figures(figures)


# Estimated wire loads of the converter's netlist

CORE_LOADS = """XCW_VTOP VTOP VSS cparasitic c=10f
XCW_VX VX VSS cparasitic c=3f
XCW_VH VH VSS cparasitic c=10f
"""


def test_wire_loads_of_the_converter_netlist():
    assert dac.wire_loads(CORE_LOADS) == {"VTOP": 10.0, "VX": 3.0}
    assert dac.wire_loads((pathlib.Path(__file__).parent.parent / "ip" / "plasar_core.spice").read_text())["VX"] > 0


def test_wire_load_missing_on_vx_fails():
    with pytest.raises(dac.ArrayError, match="no wire load on VX"):
        dac.wire_loads("XCW_VTOP VTOP VSS cparasitic c=10f\n")


def test_garbled_wire_load_fails():
    with pytest.raises(dac.ArrayError, match="not understood"):
        dac.wire_loads("XCW_VTOP VTOP VSS cparasitic c=10f\nXCW_VX VX VSS cparasitic c=3p\n")


def test_three_femtofarads_on_vx_widen_the_lsb_carry():
    # the same Cs with 3 fF more from VX to ground, as the netlist's VX load adds it
    plain = dac.ideal()
    loaded = dac.ideal(cs_ff=plain.cs(), cp_lsb_ff=3.0)

    def carry_dnl(array):
        levels = array.dac_levels(0.9)[0]
        return (levels[16] - levels[15]) / (0.9 / 1024) - 1

    assert carry_dnl(plain) == pytest.approx(0.0, abs=1e-9)
    assert 0.02 < carry_dnl(loaded) < 0.05
