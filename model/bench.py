"""The model bench: linearity yield and SNDR of Plasar over mismatch instances at one corner."""

import argparse
import json
import os
import pathlib
import sys

import numpy as np

from model import array as dac
from model import converter, spice

INSTANCES = 500
SEED = 20261224
DNL_LIMIT = 0.6

# Fixed mismatch seeds of the offset deck's short run at the bench's corner.
# The offset moves every transition alike, so its sigma leaves DNL and INL
# alone and SNDR nearly so, and twelve seeds are enough.
OFFSET_SEEDS = range(1, 13)


class BenchError(Exception):
    pass


def hold_capacitor(netlist_text):
    """The cap_cmim line of dac_reset that holds VH, with its nodes renamed a and b."""
    ports, body = dac.cap_report.subcircuit(netlist_text, "dac_reset")
    if "VH" not in [port.upper() for port in ports]:
        raise BenchError("dac_reset has no port VH")
    for line in body:
        words = line.split()
        nodes = dac.cap_report.node_words(words[1:])
        if len(nodes) == 3 and nodes[2].lower() == "cap_cmim" and "VH" in [node.upper() for node in nodes[:2]]:
            return " ".join(["xch", "a", "b", "cap_cmim"] + words[4:])
    raise BenchError("dac_reset holds no cap_cmim on VH")


def simulate(array, front, hold_ff, vref, kelvin, instances=INSTANCES, seed=SEED, mismatch_um=dac.MISMATCH_UM,
             memory=None):
    """Every instance's linearity and SNDR; the figures and the curves for the datasheet.

    memory is the comparator's Memory in LSB, or None for none.
    """
    generator = np.random.default_rng(seed)
    lsb = vref / converter.CODES
    g_in = array.input_gain()
    memory_v = memory.scaled(lsb) if memory is not None else None

    deviation = array.draw_mismatch(generator, instances, mismatch_um)
    levels = array.dac_levels(vref, deviation)
    offset_lsb = (front["comparator_offset_lsb"]
                  + front["comparator_offset_sigma_lsb"] * generator.standard_normal(instances))

    # Mismatch, parasitics, offset and memory only: the noise-free transitions (L1)
    dnl, inl, missing = converter.linearity(levels, memory_v, offset_lsb * lsb)
    dnl_worst = np.abs(dnl).max(axis=1)
    inl_worst = np.abs(inl).max(axis=1)
    passed = (dnl_worst <= DNL_LIMIT) & (missing == 0)

    # Noise at each sample and at each decision, for SNDR alone
    ktc_top_v = np.sqrt(array.ktc_top_v2(kelvin)) / g_in
    ktc_hold_v = np.sqrt(dac.BOLTZMANN * kelvin / (hold_ff * 1e-15)) / g_in
    sample_v = np.hypot(ktc_top_v, ktc_hold_v)
    comparator_v = front["comparator_noise_lsb"] * lsb
    vin = converter.sine(vref)
    sndr = np.empty(instances)
    codes = np.empty((instances, converter.SAMPLES), dtype=int)
    for index in range(instances):
        held = vin + front["sample_offset_lsb"] * lsb + sample_v * generator.standard_normal(vin.shape)

        def threshold(bit, index=index):
            return offset_lsb[index] * lsb + comparator_v * generator.standard_normal(vin.shape)

        codes[index] = converter.convert(held, levels[index], threshold, memory_v)
        sndr[index] = converter.sndr_db(codes[index])

    # Budget in LSB rms: the median instance's INL stands for mismatch and parasitics
    by_dnl = np.argsort(dnl_worst)
    median_dnl, worst_dnl = by_dnl[instances // 2], by_dnl[-1]
    median_sndr = np.argsort(sndr)[instances // 2]
    nominal_dnl, nominal_inl, _ = converter.linearity(array.dac_levels(vref), memory_v,
                                                      front["comparator_offset_lsb"] * lsb)
    budget = {
        "quantization": 1 / np.sqrt(12),
        "ktc_top": ktc_top_v / lsb,
        "ktc_hold": ktc_hold_v / lsb,
        "comparator_noise": front["comparator_noise_lsb"],
        "linearity": float(np.std(inl[median_dnl])),
    }
    total = sum(value ** 2 for value in budget.values())

    figures = {
        "dnl_yield_pct": 100 * passed.mean(),
        "sndr_median_db": float(np.median(sndr)),
        "sndr_min_db": float(sndr.min()),
        "enob_median_bits": converter.enob_bits(float(np.median(sndr))),
        "dnl_worst_lsb": float(dnl_worst.max()),
        "inl_worst_lsb": float(inl_worst.max()),
        "dnl_median_lsb": float(np.median(dnl_worst)),
        "inl_median_lsb": float(np.median(inl_worst)),
        "missing_code_instances": int((missing > 0).sum()),
        "dnl_systematic_lsb": float(np.abs(nominal_dnl).max()),
        "inl_systematic_lsb": float(np.abs(nominal_inl).max()),
        "comparator_noise_lsb": front["comparator_noise_lsb"],
        "comparator_offset_lsb": front["comparator_offset_lsb"],
        "comparator_offset_sigma_lsb": front["comparator_offset_sigma_lsb"],
        "sample_offset_lsb": front["sample_offset_lsb"],
        "memory_shift_high_lsb": memory.shift_high if memory is not None else 0.0,
        "memory_shift_low_lsb": memory.shift_low if memory is not None else 0.0,
        "ktc_top_lsb": budget["ktc_top"],
        "ktc_hold_lsb": budget["ktc_hold"],
        "noise_total_lsb": float(np.sqrt(total)),
    }
    figures |= {f"share_{name}_pct": 100 * value ** 2 / total for name, value in budget.items()}

    def curves(index):
        return {"instance": int(index), "sndr_db": float(sndr[index]),
                "dnl_lsb": dnl[index].tolist(), "inl_lsb": inl[index][:-1].tolist()}

    power = converter.spectrum(codes[median_sndr])
    rate = 1e6
    report = {
        "instances": instances, "seed": seed, "lsb_v": lsb,
        "codes": list(range(1, converter.CODES - 1)),
        "median": curves(median_dnl), "worst": curves(worst_dnl),
        "spectrum": {"instance": int(median_sndr),
                     "freq_hz": (np.arange(power.size) * rate / converter.SAMPLES).tolist(),
                     "power_dbfs": power.tolist(),
                     "signal_hz": converter.SIGNAL_CYCLES * rate / converter.SAMPLES,
                     "sample_rate_hz": rate},
        "sndr_db": sndr.tolist(), "dnl_worst_lsb": dnl_worst.tolist(), "inl_worst_lsb": inl_worst.tolist(),
    }
    return figures, report


def setting(value, variable, what):
    value = value or os.environ.get(variable)
    if not value:
        raise BenchError(f"no {what} given and {variable} is not set")
    return value


def corner_inputs(args):
    """Header, netlist, run folder and VREF of the corner that signoff gives."""
    header = pathlib.Path(setting(args.header, "SIGNOFF_HEADER", "--header")).resolve()
    netlist = pathlib.Path(setting(args.netlist, "SIGNOFF_NETLIST", "--netlist")).resolve()
    out = pathlib.Path(setting(args.out, "SIGNOFF_DIR", "--out")).resolve()
    return header, netlist, out, float(setting(None, "SIGNOFF_VREF", "vref"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", help="models and corner (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="cells of the corner (default $SIGNOFF_NETLIST)")
    parser.add_argument("--out", help="folder for the runs and model.json (default $SIGNOFF_DIR)")
    parser.add_argument("--instances", type=int, default=INSTANCES)
    parser.add_argument("--jobs", type=int, default=3, help="offset runs at once")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)
    try:
        header, netlist, out, vref = corner_inputs(args)
        kelvin = float(setting(None, "SIGNOFF_TEMP", "temperature")) + 273.15
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")

        array = dac.from_extraction(header, netlist, out / "caps", args.ngspice)
        hold_ff = spice.capacitance(header, hold_capacitor(netlist.read_text()), out / "hold", args.ngspice)
        front = spice.front_end(header, netlist, out, args.ngspice)
        front["comparator_offset_sigma_lsb"], offsets = spice.offset_sigma(
            header, netlist, out / "offset_mismatch", OFFSET_SEEDS, args.ngspice, args.jobs)
        memory = converter.Memory.from_figures(front)
        figures, report = simulate(array, front, hold_ff, vref, kelvin, args.instances, memory=memory)
    except (BenchError, dac.ArrayError, spice.SimulationError, dac.cap_report.ReportError,
            converter.MemoryFigureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 2

    report = {"corner": corner, **report, "figures": figures, "offset_by_seed_lsb": offsets,
              "capacitance_ff": {"cs_with_c_tx": float(array.cs()), "hold": hold_ff}}
    (out / "model.json").write_text(json.dumps(report))
    print(f"model at {corner}: {args.instances} instances, seed {SEED}, curves in {out / 'model.json'}")
    print(f"offset sigma over seeds {OFFSET_SEEDS.start} to {OFFSET_SEEDS.stop - 1} of the offset deck")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
