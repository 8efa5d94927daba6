"""Tests of scripts/datasheet_plots.py on small hand-made inputs."""

import json
import math
import pathlib
import sys

import gdstk
import pytest
from PIL import Image

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_plots  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
MODEL = CASES / "datasheet_model.json"
VALUES = CASES / "datasheet_run" / "spec" / "values.csv"
POWER_LOG = CASES / "datasheet_run" / "spec" / "power" / "typ" / "run.log"


@pytest.fixture
def gds(tmp_path):
    """One square on each layer that layout/plot_array.py draws."""
    library = gdstk.Library()
    cell = library.new_cell("dac_array")
    for index, ((layer, datatype), *_) in enumerate(datasheet_plots.plot_array.LAYERS):
        cell.add(gdstk.rectangle((index, index), (index + 10, index + 10), layer=layer, datatype=datatype))
    path = tmp_path / "dac_array.gds"
    library.write_gds(str(path))
    return path


def run(capsys, tmp_path, model=MODEL, values=VALUES, gds_path=None):
    status = datasheet_plots.main(["--model", str(model), "--values", str(values), "--gds", str(gds_path),
                                   "--out", str(tmp_path / "doc"), "--work", str(tmp_path / "work")])
    return status, capsys.readouterr()


def changed_model(tmp_path, change):
    data = json.loads(MODEL.read_text())
    change(data)
    path = tmp_path / "model.json"
    path.write_text(json.dumps(data))
    return path


# Good inputs

def test_good_inputs_write_every_plot(capsys, tmp_path, gds):
    status, output = run(capsys, tmp_path, gds_path=gds)
    assert status == 0, output.err
    for name in datasheet_plots.PLOTS:
        path = tmp_path / "doc" / name
        assert path.is_file(), name
        assert path.stat().st_size < 60_000, name
        width, height = Image.open(path).size
        assert 450 <= width <= 650 and 330 <= height <= 400, name
    assert "dnl_yield_pct = 75\n" in output.out
    assert "sndr_median_db = 58.45\n" in output.out


def test_model_figures_are_known():
    model = datasheet_plots.read_model(MODEL)
    # one instance at 0.65 LSB fails, the one at exactly 0.6 LSB passes
    assert model["dnl_yield_pct"] == pytest.approx(75.0)
    assert model["sndr_median_db"] == pytest.approx(58.45)
    # -1 dBFS against seven bins that add up to -61 dBFS, DC left out
    assert model["spectrum"]["sndr_db"] == pytest.approx(60.0, abs=0.005)


def test_doubled_noise_costs_3_db():
    spectrum = datasheet_plots.read_model(MODEL)["spectrum"]
    signal = 3
    spectrum["power_dbfs"] = [level + 10 * math.log10(2) if index != signal else level
                              for index, level in enumerate(spectrum["power_dbfs"])]
    sndr, bin_index = datasheet_plots.spectrum_sndr(spectrum)
    assert bin_index == signal
    assert sndr == pytest.approx(60.0 - 10 * math.log10(2), abs=0.005)


def test_supply_currents_are_the_logged_ones():
    power = datasheet_plots.read_power(VALUES)
    assert power["total"] == 48.5
    assert power["corner"] == "typ"
    # VCM sinks 0.75 uA, so the current drawn from it is negative
    assert power["currents"] == pytest.approx({"VDD": 41.25, "VREFP": 6.5, "VCM": -0.75})


def test_supply_currents_swapped(tmp_path):
    text = POWER_LOG.read_text()
    for old, new in (("i_vdd", "i_swap"), ("i_vrefp", "i_vdd"), ("i_swap", "i_vrefp")):
        text = text.replace(old, new)
    log = tmp_path / "run.log"
    log.write_text(text)
    power = datasheet_plots.read_power(VALUES, log)
    assert power["currents"] == pytest.approx({"VDD": 6.5, "VREFP": 41.25, "VCM": -0.75})


def test_logic_trace_follows_the_pattern(tmp_path):
    trace, code = datasheet_plots.run_logic(tmp_path)
    assert code == 0b10_1100_1010
    starts = datasheet_plots.rising_edges(trace, "CLK")
    release = datasheet_plots.rising_edges(trace, "RST_N")[0]
    cycles = [time for time in starts if time > release][1:]
    driven = []
    for start in cycles[3:15]:
        state = max((time, value) for time, value in trace if time <= start + 1)[1]
        driven.append(datasheet_plots.driven_code(state))
    assert driven == [0x200, 0x300, 0x280, 0x2C0, 0x2E0, 0x2D0, 0x2C8, 0x2CC, 0x2CA, 0x2CB, 0x2CA, 0x2C0]


# Missing and garbled inputs

@pytest.mark.parametrize("missing", ["model", "values", "gds"])
def test_missing_input_fails(capsys, tmp_path, gds, missing):
    paths = {"model": MODEL, "values": VALUES, "gds_path": gds}
    paths["gds_path" if missing == "gds" else missing] = tmp_path / "absent"
    status, output = run(capsys, tmp_path, **paths)
    assert status != 0
    assert "no such file" in output.err
    assert not (tmp_path / "doc").exists()


@pytest.mark.parametrize("case, expected", [
    ("truncated", "not JSON"),
    ("short_dnl", "worst dnl_lsb: 5 values, expected 6"),
    ("text_in_spectrum", "spectrum power_dbfs[2]"),
    ("instance_out_of_range", "spectrum instance"),
    ("spectrum_of_another_instance", "the spectrum gives an SNDR of 60.00 dB"),
    ("worst_not_worst", "the worst curve is not of the worst instance"),
    ("median_not_median", "the median curve is not of the median instance"),
    ("figures_disagree", "dnl_yield_pct is 100"),
])
def test_garbled_model_fails(capsys, tmp_path, gds, case, expected):
    changes = {
        "short_dnl": lambda data: data["worst"]["dnl_lsb"].pop(),
        "text_in_spectrum": lambda data: data["spectrum"]["power_dbfs"].__setitem__(2, "nan"),
        "instance_out_of_range": lambda data: data["spectrum"].__setitem__("instance", 4),
        "spectrum_of_another_instance": lambda data: data["spectrum"].__setitem__("instance", 3),
        "worst_not_worst": lambda data: data["dnl_worst_lsb"].__setitem__(1, 0.7),
        "median_not_median": lambda data: data["dnl_worst_lsb"].__setitem__(1, 0.62),
        "figures_disagree": lambda data: data["figures"].__setitem__("dnl_yield_pct", 100),
    }
    model = CASES / "datasheet_model_garbled.json" if case == "truncated" else changed_model(tmp_path, changes[case])
    status, output = run(capsys, tmp_path, model=model, gds_path=gds)
    assert status != 0
    assert expected in output.err


def test_garbled_values_fail(capsys, tmp_path, gds):
    status, output = run(capsys, tmp_path, values=CASES / "datasheet_values_garbled.csv", gds_path=gds)
    assert status != 0
    assert "header" in output.err


def test_log_of_another_run_fails(tmp_path):
    run_folder = tmp_path / "spec"
    (run_folder / "power" / "typ").mkdir(parents=True)
    (run_folder / "values.csv").write_text(VALUES.read_text().replace("power,typ,48.5", "power,typ,52.6"))
    (run_folder / "power" / "typ" / "run.log").write_text(POWER_LOG.read_text())
    with pytest.raises(datasheet_plots.PlotError, match="not of the same run"):
        datasheet_plots.read_power(run_folder / "values.csv")


def test_failed_measure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(POWER_LOG.read_text().replace("i_vcm               =  7.500000e-07", "i_vcm = failed"))
    with pytest.raises(datasheet_plots.PlotError, match="i_vcm is 'failed'"):
        datasheet_plots.read_power(VALUES, log)


def test_garbled_gds_fails(capsys, tmp_path):
    path = tmp_path / "dac_array.gds"
    path.write_bytes(b"not a GDSII stream\n" * 20)
    status, output = run(capsys, tmp_path, gds_path=path)
    assert status != 0
    assert "not a GDSII file" in output.err


def test_no_icarus_fails(capsys, tmp_path, gds, monkeypatch):
    monkeypatch.setenv("IVERILOG", str(tmp_path / "no_iverilog"))
    status, output = run(capsys, tmp_path, gds_path=gds)
    assert status != 0
    assert "not found" in output.err
    assert not (tmp_path / "doc").exists()
