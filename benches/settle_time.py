#!/usr/bin/env python3
"""Settling time of the MSB step at the top plate, from the settle bench's waveform table."""

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).parent))
from waveform import WaveformError, at, column, crossings, read_table  # noqa: E402

MSB_LSB = 512  # C9 moves the top plate by 512 LSB of the input scale


def settle_time(time, vtop, start, end):
    """Seconds from start until VTOP stays within 0.5 LSB of its value at end.

    The LSB at the top plate is the MSB step itself over 512, so the band follows
    the real attenuation of the array and its parasitics.
    """
    initial, final = at(time, vtop, start), at(time, vtop, end)
    step = final - initial
    if abs(step) < 0.05:
        raise WaveformError(f"the top plate moved {step * 1e3:.1f} mV, which is no MSB step")
    band = 0.5 * abs(step) / MSB_LSB
    last = start
    for when, level in zip(time, vtop):
        if start <= when <= end and abs(level - final) > band:
            last = when
    return last - start, step


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", help="wrdata file (default $SIGNOFF_DIR/settle.txt)")
    parser.add_argument("--vdd", type=float, default=None, help="default $SIGNOFF_VDD")
    parser.add_argument("--window", type=float, default=60e-9, help="seconds after the edge at which VTOP counts as final")
    args = parser.parse_args(argv)
    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        table = read_table(args.table or pathlib.Path(os.environ["SIGNOFF_DIR"]) / "settle.txt")
        time = column(table, "time")
        edges = crossings(time, column(table, "step"), vdd / 2, rising=True)
        if not edges:
            raise WaveformError("the step control never rose")
        seconds, step = settle_time(time, column(table, "vtop"), edges[0], edges[0] + args.window)
    except (KeyError, ValueError) as error:
        print(f"settle_time: missing or unreadable input: {error!r}", file=sys.stderr)
        return 2
    except WaveformError as error:
        print(f"settle_time: {error}", file=sys.stderr)
        return 2
    print(f"msb_step_mv = {step * 1e3:.6g}")
    print(f"t_settle_ns = {seconds * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
