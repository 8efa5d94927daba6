"""Short tests of the writer of sar_io with the logic as kit cells."""

import json
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import cells_netlist  # noqa: E402

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
WIDTHS = {"SMP": 1, "RST": 1, "CLKC": 1, "PG": 11, "NG": 11, "DOUT": 10, "EOC": 1}


def netlist(path, shared_low_bits=True, skip=None):
    """sar_ctrl with each output bit driven by an inverter from CLK, as Yosys writes it."""
    ports = {"CLK": {"direction": "input", "bits": [2]},
             "RST_N": {"direction": "input", "bits": [3]},
             "CMP": {"direction": "input", "bits": [4]}}
    next_bit = 5
    for name, width in WIDTHS.items():
        bits = list(range(next_bit, next_bit + width))
        next_bit += width
        if name == "NG" and shared_low_bits:
            bits[:4] = ports["PG"]["bits"][:4]
        ports[name] = {"direction": "output", "bits": bits}
    driven = sorted({bit for port in ports.values() if port["direction"] == "output" for bit in port["bits"]})
    cells = {f"inv{bit}": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [bit]}}
             for bit in driven if bit != skip}
    path.write_text(json.dumps({"modules": {"sar_ctrl": {"ports": ports, "cells": cells}}}))
    return path


def run(tmp_path, source):
    output = tmp_path / "sar_io_cells.spice"
    status = cells_netlist.main([str(source), str(KIT), str(ROOT / "ip/sar_io.spice"), str(output)])
    return status, output


def test_shared_low_bits_drive_the_pg_buffers(tmp_path):
    status, output = run(tmp_path, netlist(tmp_path / "shared.json"))
    assert status == 0
    text = output.read_text()
    drivers = {line.split()[1] for line in text.splitlines() if line.startswith("XL")}
    assert {"pg0_a", "pg1_a", "pg2_a", "pg3_a", "ng4_a", "ng10_a", "dout0_a", "eoc_a"} <= drivers
    assert not any(net.endswith("_unused") for net in drivers)


def test_separate_low_bits_are_kept_apart(tmp_path):
    status, output = run(tmp_path, netlist(tmp_path / "separate.json", shared_low_bits=False))
    assert status == 0
    drivers = {line.split()[1] for line in output.read_text().splitlines() if line.startswith("XL")}
    assert "pg3_a" in drivers and "ng3_a_unused" in drivers


def test_undriven_buffer_input_fails(tmp_path, capsys):
    pg0_bit = 5 + 3
    status, _ = run(tmp_path, netlist(tmp_path / "open.json", skip=pg0_bit))
    assert status == 2
    assert "pg0_a" in capsys.readouterr().err


def test_missing_and_garbled_netlists_fail(tmp_path):
    assert run(tmp_path, tmp_path / "absent.json")[0] == 2
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"modules": {"sar_ctrl": {"ports": ')
    assert run(tmp_path, garbled)[0] == 2
