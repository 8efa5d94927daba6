#!/usr/bin/env python3
"""Settling of the MSB step pair at the top plate, from the settle bench's waveform table."""

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).parent))
from waveform import WaveformError, at, column, crossings, read_table  # noqa: E402

MSB_LSB = 512  # C9 moves the top plate by 512 LSB of the input scale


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


def settle_pair(table, vdd, window):
    """Figures of the step pair: B9 up at the gate's fall, back down at its rise.

    One LSB at the top plate is the MSB step over 512, so the band follows the
    real attenuation of the array and its parasitics. VTOP is judged from the
    first step to the bit-9 decision against its value at the second step, and
    VTOP - VH from the second step over the window against the copy held at
    the second code.
    """
    time = column(table, "time")
    gate, clock = column(table, "g9"), column(table, "clkc")
    vtop, vh = column(table, "vtop"), column(table, "vh")
    difference = [top - hold - top_ref + hold_ref for top, hold, top_ref, hold_ref in
                  zip(vtop, vh, column(table, "vtop_ref"), column(table, "vh_ref"))]

    falls = crossings(time, gate, vdd / 2, rising=False)
    if not falls:
        raise WaveformError("B9's gate never fell, so there was no MSB step")
    msb = falls[0]
    swap = first_after(crossings(time, gate, vdd / 2, rising=True), msb, "return of B9's gate")
    clocks = crossings(time, clock, vdd / 2, rising=True)
    bit9 = first_after(clocks, msb, "CLKC rising edge")
    if bit9 > swap:
        raise WaveformError("CLKC did not rise between the two steps")
    bit8 = first_after(clocks, swap, "CLKC rising edge")

    final = at(time, vtop, swap)
    step = final - at(time, vtop, msb)
    if step < 0.05:
        raise WaveformError(f"the top plate moved {step * 1e3:.1f} mV at B9's rise, which is no MSB step")
    lsb = step / MSB_LSB
    if time[-1] < swap + window:
        raise WaveformError(f"the waveform ends {(swap + window - time[-1]) * 1e9:.3g} ns before the window does")

    vtop_seconds = last_outside(time, vtop, final, lsb / 2, msb, bit9)
    pair_seconds = last_outside(time, difference, 0.0, lsb / 2, swap, swap + window)
    residue = at(time, difference, bit8) / lsb
    return {
        "msb_step_mv": step * 1e3,
        "t_vtop_ns": vtop_seconds * 1e9,
        "t_vtop_vh_ns": pair_seconds * 1e9,
        "t_settle_ns": max(vtop_seconds, pair_seconds) * 1e9,
        "residue_lsb": residue,
    }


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
        figures = settle_pair(table, vdd, args.window)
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
