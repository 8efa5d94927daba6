"""Short tests of the capacitance report, on plain capacitors and ngspice."""

import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parent.parent / "benches"))
import cap_report  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
HEADER = CASES / "cap_header.spice"
KNOWN = CASES / "cap_known.spice"

# Figures of cap_known.spice in fF, worked out by hand from its lines
CS = 1.5 * 7.23 ** 2
C_L = 1200.4 + 6.1
KNOWN_FIGURES = {
    "cj_b9_ff": 2400, "cj_b4_ff": 75, "cj_bx_ff": 75.5, "cj_b3_ff": 600, "cj_b0_ff": 75, "cj_vrefn_ff": 75.4,
    "cj_msb_ff": 4800.5,
    "cj_lsb_ff": 1200.4,
    "cs_ff": CS,
    "c_tx_ff": 1.3,
    "cp_msb_ff": 25 + 2 + 0.7 + 0.4 + 0.25 + 0.15 + 3 + 1,
    "cp_lsb_ff": 6.1,
    "c_l_ff": C_L,
    "cs_target_ff": C_L / 15 - 1.3,
    "bridge_error_ff": CS + 1.3 - C_L / 15,
    "c_top_lsb_max_ff": 0.7,
    "c_top_rest_ff": 3,
    "c_x_rest_ff": 0,
}


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def run(capsys, tmp_path, netlist, header=HEADER, ngspice="ngspice"):
    status = cap_report.main(["--header", str(header), "--netlist", str(netlist),
                              "--out", str(tmp_path / "out"), "--ngspice", ngspice])
    captured = capsys.readouterr()
    return status, figures(captured.out), captured.err


def variant(tmp_path, values=None, drop=(), replace=None):
    """A copy of the known array with some elements changed."""
    text = KNOWN.read_text()
    for name, value in (values or {}).items():
        text, count = re.subn(rf"^({name} \S+ \S+ )\S+$", rf"\g<1>{value}", text, flags=re.MULTILINE)
        assert count == 1, name
    for name in drop:
        text, count = re.subn(rf"^{name} .*\n(\+.*\n)*", "", text, flags=re.MULTILINE)
        assert count == 1, name
    for old, new in (replace or {}).items():
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "array.spice"
    path.write_text(text)
    return path


def within(found, expected):
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=0.01, abs=1e-3), name


def test_known_array(capsys, tmp_path):
    status, found, error = run(capsys, tmp_path, KNOWN)
    assert status == 0, error
    within(found, KNOWN_FIGURES)
    assert (tmp_path / "out" / "cap_matrix.txt").is_file()


def test_bridge_coupling_and_lsb_coupling_swapped(capsys, tmp_path):
    status, found, error = run(capsys, tmp_path, variant(tmp_path, {"CTX": "0.7f", "CTOP_B3": "1.3f"}))
    assert status == 0, error
    within(found, {"c_tx_ff": 0.7, "c_top_lsb_max_ff": 1.3, "cs_ff": CS,
                   "cp_msb_ff": KNOWN_FIGURES["cp_msb_ff"] + 0.6, "bridge_error_ff": CS + 0.7 - C_L / 15})


def test_largest_lsb_coupling_in_either_place(capsys, tmp_path):
    status, found, error = run(capsys, tmp_path, variant(tmp_path, {"CTOP_B3": "0.15f", "CTOP_B0": "0.7f"}))
    assert status == 0, error
    within(found, {"c_top_lsb_max_ff": 0.7, "cp_msb_ff": KNOWN_FIGURES["cp_msb_ff"]})


def test_top_plate_parasitics_swapped(capsys, tmp_path):
    status, found, error = run(capsys, tmp_path, variant(tmp_path, {"CTOP_VSS": "5f", "CX_VSS": "25f"}))
    assert status == 0, error
    c_l = 1200.4 + 26.1
    within(found, {"cp_msb_ff": KNOWN_FIGURES["cp_msb_ff"] - 20, "cp_lsb_ff": 26.1, "c_l_ff": c_l,
                   "cs_target_ff": c_l / 15 - 1.3})


def test_bridge_either_way_round(capsys, tmp_path):
    netlist = variant(tmp_path, replace={"XCS VX VTOP": "XCS VTOP VX"})
    status, found, error = run(capsys, tmp_path, netlist)
    assert status == 0, error
    within(found, {"cs_ff": CS, "c_tx_ff": 1.3})


def test_missing_files_fail(capsys, tmp_path):
    status, found, error = run(capsys, tmp_path, tmp_path / "absent.spice")
    assert status == 2 and not found and "no such file" in error
    status, found, error = run(capsys, tmp_path, KNOWN, header=tmp_path / "absent.spice")
    assert status == 2 and not found and "no such file" in error


def test_garbled_netlists_fail(capsys, tmp_path):
    status, found, error = run(capsys, tmp_path, CASES / "cap_garbled.spice")
    assert status == 2 and not found and ".ends" in error
    binary = tmp_path / "binary.spice"
    binary.write_bytes(bytes(range(256)) * 4)
    status, found, error = run(capsys, tmp_path, binary)
    assert status == 2 and not found
    status, found, error = run(capsys, tmp_path, variant(tmp_path, replace={"CTX VX VTOP 1.3f": "CTX VX VTOP"}))
    assert status == 2 and not found and "ngspice warned" in error
    status, found, error = run(capsys, tmp_path, variant(tmp_path, replace={"CTX VX VTOP 1.3f": "XTX VX VTOP nocell"}))
    assert status == 2 and not found and "ngspice failed" in error


def test_garbled_header_fails(capsys, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.lib nowhere/cornerCAP.lib cap_typ\n")
    status, found, error = run(capsys, tmp_path, KNOWN, header=header)
    assert status == 2 and not found and "ngspice failed" in error


def test_array_and_ports_must_be_there(capsys, tmp_path):
    status, found, error = run(capsys, tmp_path, CASES / "cap_no_array.spice")
    assert status == 2 and not found and "no subcircuit dac_array" in error
    status, found, error = run(capsys, tmp_path, CASES / "cap_missing_port.spice")
    assert status == 2 and not found and "VREFN" in error
    status, found, error = run(capsys, tmp_path, variant(tmp_path, drop=["XCS"]))
    assert status == 2 and not found and "bridge" in error


def test_currents_that_ngspice_did_not_print(capsys, tmp_path):
    fake = tmp_path / "fake_ngspice"
    fake.write_text("#!/bin/sh\necho 'c0_0 = -4.9e+03'\necho 'c0_1 = 80.0'\n")
    fake.chmod(0o755)
    status, found, error = run(capsys, tmp_path, KNOWN, ngspice=str(fake))
    assert status == 2 and not found and "did not print" in error
    status, found, error = run(capsys, tmp_path, KNOWN, ngspice=str(tmp_path / "absent"))
    assert status == 2 and not found and "not found" in error
