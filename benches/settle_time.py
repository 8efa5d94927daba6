#!/usr/bin/env python3
"""Settling of the MSB step pairs at the top plate, from the settle bench's waveform table."""

import argparse
import collections
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).parent))
from waveform import WaveformError, at, column, crossings, read_table  # noqa: E402

MSB_LSB = 512  # C9 moves the top plate by 512 LSB of the input scale
SMALLEST_STEP = 0.05  # volts, in the pair's own direction

# A pair's MSB trial is its gate's first edge in the trial_rises direction,
# and its second step the next edge back. A rising gate input puts plates at
# VREFN, so the top plate's MSB step goes the other way.
Pair = collections.namedtuple("Pair", "gate plate trial_rises vtop vh vtop_copy vh_copy")

PAIRS = {
    "up": Pair("g9", "B9", False, "vtop", "vh", "vtop_ref", "vh_ref"),
    "down": Pair("g8_down", "B8", True, "vtop_down", "vh_down", "vtop_dref", "vh_dref"),
}


def last_outside(time, values, target, band, start, end):
    """Seconds from start to the last sample in [start, end] farther than band from target."""
    last = start
    for when, level in zip(time, values):
        if start <= when <= end and abs(level - target) > band:
            last = when
    return last - start


def first_after(times, start, what):
    later = [when for when in times if when > start]
    if not later:
        raise WaveformError(f"no {what} after {start * 1e9:.4g} ns")
    return later[0]


def settle_pair(table, vdd, window, name):
    """Figures of one step pair.

    One LSB at the top plate is the size of the MSB step over 512, so the band
    follows the real attenuation of the array and its parasitics. VTOP is
    judged from the first step to the bit-9 decision against its value at the
    second step, and VTOP - VH from the second step over the window against
    the copy held at the second code.
    """
    pair = PAIRS[name]
    time = column(table, "time")
    gate, clock = column(table, pair.gate), column(table, "clkc")
    vtop, vh = column(table, pair.vtop), column(table, pair.vh)
    difference = [top - hold - top_copy + hold_copy for top, hold, top_copy, hold_copy in
                  zip(vtop, vh, column(table, pair.vtop_copy), column(table, pair.vh_copy))]

    trials = crossings(time, gate, vdd / 2, rising=pair.trial_rises)
    if not trials:
        moved = "rose" if pair.trial_rises else "fell"
        raise WaveformError(f"{pair.plate}'s gate of the {name} pair never {moved}, so there was no MSB step")
    msb = trials[0]
    returns = crossings(time, gate, vdd / 2, rising=not pair.trial_rises)
    swap = first_after(returns, msb, f"return of {pair.plate}'s gate in the {name} pair")
    clocks = crossings(time, clock, vdd / 2, rising=True)
    bit9 = first_after(clocks, msb, "CLKC rising edge")
    if bit9 > swap:
        raise WaveformError(f"CLKC did not rise between the two steps of the {name} pair")
    bit8 = first_after(clocks, swap, "CLKC rising edge")

    final = at(time, vtop, swap)
    step = final - at(time, vtop, msb)
    rises = not pair.trial_rises
    if (step if rises else -step) < SMALLEST_STEP:
        direction = "rise" if rises else "fall"
        raise WaveformError(f"the top plate of the {name} pair moved {step * 1e3:+.1f} mV at the MSB trial, "
                            f"but it must {direction} by at least {SMALLEST_STEP * 1e3:.0f} mV")
    lsb = abs(step) / MSB_LSB
    if time[-1] < swap + window:
        raise WaveformError(f"the waveform ends {(swap + window - time[-1]) * 1e9:.3g} ns before "
                            f"the window of the {name} pair does")

    vtop_seconds = last_outside(time, vtop, final, lsb / 2, msb, bit9)
    pair_seconds = last_outside(time, difference, 0.0, lsb / 2, swap, swap + window)
    return {
        f"msb_step_{name}_mv": step * 1e3,
        f"t_vtop_{name}_ns": vtop_seconds * 1e9,
        f"t_vtop_vh_{name}_ns": pair_seconds * 1e9,
        f"t_settle_{name}_ns": max(vtop_seconds, pair_seconds) * 1e9,
        f"residue_{name}_lsb": at(time, difference, bit8) / lsb,
    }


def settle_figures(table, vdd, window):
    """Every pair's figures and the worst over both directions."""
    figures = {}
    for name in PAIRS:
        figures.update(settle_pair(table, vdd, window, name))
    figures["t_vtop_ns"] = max(figures[f"t_vtop_{name}_ns"] for name in PAIRS)
    figures["t_vtop_vh_ns"] = max(figures[f"t_vtop_vh_{name}_ns"] for name in PAIRS)
    figures["t_settle_ns"] = max(figures["t_vtop_ns"], figures["t_vtop_vh_ns"])
    figures["residue_lsb"] = max((figures[f"residue_{name}_lsb"] for name in PAIRS), key=abs)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", help="wrdata file (default $SIGNOFF_DIR/settle.txt)")
    parser.add_argument("--vdd", type=float, default=None, help="default $SIGNOFF_VDD")
    parser.add_argument("--window", type=float, default=60e-9,
                        help="seconds after the second step over which VTOP - VH is judged")
    args = parser.parse_args(argv)
    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        table = read_table(args.table or pathlib.Path(os.environ["SIGNOFF_DIR"]) / "settle.txt")
        figures = settle_figures(table, vdd, args.window)
    except (KeyError, ValueError) as error:
        print(f"settle_time: missing or unreadable input: {error!r}", file=sys.stderr)
        return 2
    except WaveformError as error:
        print(f"settle_time: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
