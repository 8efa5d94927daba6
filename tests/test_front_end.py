"""The model's inputs from the project's decks: memory, mismatch samples and the offset sigma."""

import pathlib
import statistics
import sys

import pytest

from model import converter, spice

CASES = pathlib.Path(__file__).parent / "cases"
HEADER = CASES / "agree_header.spice"
NETLIST = CASES / "agree_netlist.spice"
KIT = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"


# Memory figures from the memory deck

def memory_figures(tmp_path, kind):
    return spice.front_end(HEADER, NETLIST, tmp_path, wanted=spice.MEMORY, decks=CASES / "memory_decks" / kind)


def test_memory_deck_gives_the_memory(tmp_path):
    figures = memory_figures(tmp_path, "good")
    memory = converter.Memory.from_figures(figures)
    assert (memory.shift_high, memory.shift_low) == (0.42, -0.17)
    assert (memory.overdrive_high, memory.overdrive_low) == (-221.5, 219.0)
    assert (tmp_path / "memory" / "memory.sp").read_text().count(".include") == 2


@pytest.mark.parametrize("kind, message", [("garbled", "shift_low_lsb as no finite number"),
                                           ("missing", "did not print overdrive_low_lsb")])
def test_bad_memory_figure_fails(tmp_path, kind, message):
    with pytest.raises(spice.SimulationError, match=message):
        memory_figures(tmp_path, kind)


def test_missing_memory_deck_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="memory.sp: no such file"):
        spice.front_end(HEADER, NETLIST, tmp_path, wanted=spice.MEMORY, decks=tmp_path)


def test_each_deck_runs_once(tmp_path, monkeypatch):
    runs = []

    def run(name, text, folder, ngspice="ngspice"):
        runs.append(name)
        return {"shift_high_lsb": 0.1, "shift_low_lsb": 0.2, "overdrive_high_lsb": -200.0,
                "overdrive_low_lsb": 200.0, "offset_high_lsb": 0.1, "offset_low_lsb": 0.3,
                "offset_lsb": -0.12}

    monkeypatch.setattr(spice, "run", run)
    decks = tmp_path / "decks"
    decks.mkdir()
    for deck in (CASES / "memory_decks" / "good" / "memory.sp", CASES / "offset_decks" / "offset.sp"):
        (decks / deck.name).write_text(deck.read_text())
    (decks / "sample_offset.sp").write_text((CASES / "offset_decks" / "offset.sp").read_text())
    found = spice.front_end(HEADER, NETLIST, tmp_path, wanted=("comparator_offset_lsb", *spice.MEMORY), decks=decks)
    # The nominal offset comes from the memory deck's small trials, not the offset deck.
    assert runs == ["memory", "sample_offset"]
    assert found["memory_overdrive_low_lsb"] == 200.0
    assert found["comparator_offset_lsb"] == pytest.approx(-0.2 + 0.12, abs=1e-12)


# The comparator's nominal offset from the front end's small trials

@pytest.mark.parametrize("high, low", [(0.1, 0.3), (0.3, 0.1)])
def test_comparator_offset_is_the_small_trials_less_the_sample_offset(high, low):
    front = {"front_offset_high_lsb": high, "front_offset_low_lsb": low, "sample_offset_lsb": -0.12}
    assert spice.comparator_offset(front) == pytest.approx(-0.08, abs=1e-12)
    front["sample_offset_lsb"] = 0.12
    assert spice.comparator_offset(front) == pytest.approx(-0.32, abs=1e-12)


def test_model_transition_lies_at_the_small_trial_threshold():
    # The model's transition is the code plus the mean small-trial offset,
    # whatever the split between sample and comparator.
    from model import agree
    from model import array as dac
    for sample in (-0.3, 0.0, 0.2):
        front = {"front_offset_high_lsb": 0.05, "front_offset_low_lsb": 0.15, "sample_offset_lsb": sample}
        front["comparator_offset_lsb"] = spice.comparator_offset(front)
        assert agree.predicted_lsb(dac.ideal(), front, 0.9) == pytest.approx(512.1, abs=1e-9)


def test_memory_deck_without_small_trial_offsets_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="did not print offset_high_lsb"):
        spice.front_end(HEADER, NETLIST, tmp_path, wanted=("front_offset_high_lsb",),
                        decks=CASES / "memory_decks" / "good")


def test_unknown_figure_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no deck gives comparator_gain"):
        spice.front_end(HEADER, NETLIST, tmp_path, wanted=("comparator_gain",), decks=CASES / "memory_decks" / "good")


# Mismatch samples from the corner's nominal header
# header_slow_hot.spice is signoff's header of a command bench at slow_hot,
# copied from the run folder of the model bench.

def test_nominal_header_becomes_a_mismatch_sample():
    sample = spice.mismatch_header((CASES / "header_slow_hot.spice").read_text(), 7).splitlines()
    assert sample[1:9] == [
        f".lib {KIT}/cornerMOSlv.lib mos_ss_mismatch",
        f".lib {KIT}/cornerMOShv.lib mos_ss_mismatch",
        f".lib {KIT}/cornerRES.lib res_wcs_mismatch",
        f".lib {KIT}/cornerCAP.lib cap_wcs_mismatch",
        f".lib {KIT}/cornerHBT.lib hbt_wcs_mismatch",
        f".lib {KIT}/cornerDIO.lib dio_ss",
        f".include {KIT}/sg13g2_bondpad.lib",
        ".option seed=7 method=gear reltol=1e-4",
    ]
    assert sample[0] == "* slow_hot" and sample[9:] == [".temp 125", ".param vdd=1.08", ".param vref=0.9"]


def test_header_without_a_seed_gets_one():
    text = (CASES / "header_slow_hot.spice").read_text().replace(".option seed=1 ", ".option ")
    sample = spice.mismatch_header(text, 3).splitlines()
    assert sample[-1] == ".option seed=3"
    assert ".option method=gear reltol=1e-4" in sample


@pytest.mark.parametrize("old, new, message", [
    ("cornerRES.lib res_wcs", "cornerRES.lib res_wcs_mismatch", "no nominal section"),
    ("cornerMOSlv.lib mos_ss\n", "cornerMOSlv.lib mos_ss_stat\n", "no nominal section"),
    (f".lib {KIT}/cornerCAP.lib cap_wcs\n", "", "no section of cornerCAP.lib"),
    (f".lib {KIT}/cornerMOSlv.lib mos_ss\n", "", "no section of cornerMOSlv.lib"),
])
def test_header_without_the_expected_sections_fails(old, new, message):
    text = (CASES / "header_slow_hot.spice").read_text()
    assert old in text
    with pytest.raises(spice.SimulationError, match=message):
        spice.mismatch_header(text.replace(old, new), 1)


# Offset sigma over fixed seeds

@pytest.fixture
def fake_ngspice(tmp_path):
    wrapper = tmp_path / "ngspice"
    wrapper.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{CASES / "offset_fake_ngspice.py"}" "$@"\n')
    wrapper.chmod(0o755)
    return str(wrapper)


@pytest.mark.parametrize("jobs", [1, 3])
def test_offset_sigma_of_known_samples(tmp_path, fake_ngspice, jobs):
    sigma, by_seed = spice.offset_sigma(CASES / "header_slow_hot.spice", NETLIST, tmp_path / "runs", range(1, 5),
                                        fake_ngspice, jobs, decks=CASES / "offset_decks")
    assert by_seed == {1: 0.3, 2: -0.5, 3: 0.9, 4: 0.1}
    # deviations 0.1, -0.7, 0.7, -0.1 about 0.2, over three degrees of freedom
    assert sigma == pytest.approx((1.0 / 3) ** 0.5, abs=1e-9)
    assert sigma == pytest.approx(statistics.stdev(by_seed.values()))
    assert "seed=3 " in (tmp_path / "runs" / "seed03" / "header.spice").read_text()


def test_offset_sigma_fails_on_a_garbled_sample(tmp_path, fake_ngspice):
    with pytest.raises(spice.SimulationError, match="seed 9 printed offset_lsb as no finite number"):
        spice.offset_sigma(CASES / "header_slow_hot.spice", NETLIST, tmp_path, [1, 9, 2], fake_ngspice, 2,
                           decks=CASES / "offset_decks")


def test_offset_sigma_fails_on_a_nominal_run(tmp_path, fake_ngspice):
    # a header that is already a sample cannot be made into one
    text = spice.mismatch_header((CASES / "header_slow_hot.spice").read_text(), 1)
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(spice.SimulationError, match="no nominal section"):
        spice.offset_sigma(header, NETLIST, tmp_path, [1, 2], fake_ngspice, decks=CASES / "offset_decks")


def test_offset_sigma_needs_two_seeds(tmp_path, fake_ngspice):
    with pytest.raises(spice.SimulationError, match="two seeds"):
        spice.offset_sigma(CASES / "header_slow_hot.spice", NETLIST, tmp_path, [1], fake_ngspice,
                           decks=CASES / "offset_decks")
