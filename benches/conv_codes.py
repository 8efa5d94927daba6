#!/usr/bin/env python3
"""Codes and errors of the conv bench, from its waveform table."""

import argparse
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).parent))
from waveform import WaveformError, at, column, crossings, read_table  # noqa: E402

BITS = [f"dout{bit}" for bit in range(9, -1, -1)]


def conversions(table, vdd):
    """(input volts, code, residue volts) of each conversion, in order.

    The input is the source voltage at the sampling instant (RST falling), the
    code is DOUT in the middle of the EOC pulse that follows it, and the residue
    is VTOP minus VH just before EOC rises, after the last decision.
    """
    time = column(table, "time")
    half = vdd / 2
    samples = crossings(time, column(table, "rst"), half, rising=False)
    starts = crossings(time, column(table, "eoc"), half, rising=True)
    ends = crossings(time, column(table, "eoc"), half, rising=False)
    found = []
    for start in starts:
        end = next((when for when in ends if when > start), None)
        sampled = [when for when in samples if when < start]
        if end is None or not sampled:
            continue
        middle = (start + end) / 2
        code = 0
        for name in BITS:
            level = at(time, column(table, name), middle)
            if abs(level - half) < 0.25 * vdd:
                raise WaveformError(f"{name} is {level:.3f} V at {middle * 1e9:.1f} ns, neither 0 nor 1")
            code = 2 * code + (level > half)
        source = at(time, column(table, "vsrc"), sampled[-1])
        residue = at(time, column(table, "vtop"), start - 2e-9) - at(time, column(table, "vh"), start - 2e-9)
        found.append((source, code, residue))
    return found


def ideal_code(volts, vref):
    return math.floor(volts / vref * 1024)


def judge(found, vref, judged, first_pair, steps):
    """The figures of the run, and a line for each conversion."""
    needed = max([*judged, *first_pair, *steps]) + 1
    if len(found) < needed:
        raise WaveformError(f"{len(found)} conversions finished, and the bench needs {needed}")
    lsb = vref / 1024
    for index in judged:
        volts = found[index][0]
        if not vref / 16 <= volts <= 15 * vref / 16:
            raise WaveformError(f"conversion {index}: input {volts / lsb:.2f} LSB lies outside VREF/16 to 15 VREF/16 (64 to 960 LSB)")
    lines = []
    for index, (volts, code, residue) in enumerate(found):
        role = "judged" if index in judged else "step" if index in steps else "not judged"
        lines.append(f"conversion {index}: input {volts / lsb:.2f} LSB, code {code}, error {code - ideal_code(volts, vref)} ({role})")
    first, second = first_pair
    figures = {
        "err_lsb": max(abs(found[index][1] - ideal_code(found[index][0], vref)) for index in judged),
        "first_diff": abs(found[first][1] - found[second][1]),
        "residue_mv": found[-1][2] * 1e3,
    }
    if steps:
        figures["step_err_lsb"] = max(abs(found[index][1] - ideal_code(found[index][0], vref)) for index in steps)
    return figures, lines


def extremes(table, after, vdd):
    """Lowest and highest plate voltages from the first sampling instant on.

    vtop_held_min looks only where RST is low, since the off VTOP switch leaks
    only when VTOP sinks below VCM's gate drive while it floats.
    """
    time = column(table, "time")
    kept = [index for index, when in enumerate(time) if when >= after]
    vtop, vx, rst = column(table, "vtop"), column(table, "vx"), column(table, "rst")
    held = [index for index in kept if rst[index] < vdd / 2]
    return {"vtop_min": min(vtop[index] for index in kept), "vtop_held_min": min(vtop[index] for index in held),
            "vx_min": min(vx[index] for index in kept), "vx_max": max(vx[index] for index in kept)}


def numbers(text):
    return [int(word) for word in text.split(",") if word.strip()]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", help="wrdata file (default $SIGNOFF_DIR/conv.txt)")
    parser.add_argument("--vref", type=float, default=None, help="default $SIGNOFF_VREF")
    parser.add_argument("--vdd", type=float, default=None, help="default $SIGNOFF_VDD")
    parser.add_argument("--judged", default="1,2,3,4,5,6,7,8")
    parser.add_argument("--first-pair", default="0,1")
    parser.add_argument("--steps", default="9,10")
    args = parser.parse_args(argv)
    try:
        vref = args.vref if args.vref is not None else float(os.environ["SIGNOFF_VREF"])
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        table = read_table(args.table or pathlib.Path(os.environ["SIGNOFF_DIR"]) / "conv.txt")
        found = conversions(table, vdd)
        figures, lines = judge(found, vref, numbers(args.judged), numbers(args.first_pair), numbers(args.steps))
        first_sample = crossings(column(table, "time"), column(table, "rst"), vdd / 2, rising=False)[0]
        figures |= extremes(table, first_sample, vdd)
    except (KeyError, ValueError, IndexError) as error:
        print(f"conv_codes: missing or unreadable input: {error!r}", file=sys.stderr)
        return 2
    except WaveformError as error:
        print(f"conv_codes: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
