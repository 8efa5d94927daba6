#!/usr/bin/env python3
"""Systematic DNL of the DAC array at its carries, from the bit weights that array_dnl.sp prints."""

import argparse
import math
import os
import pathlib
import re
import sys

BITS = 10
FULL_SCALE = 2**BITS - 1
WEIGHT = re.compile(r"^\s*weight_b(\d+)\s*=\s*(\S+)\s*$", re.I)


class WeightError(Exception):
    pass


def read_weights(text):
    """[w0 .. w9] from the deck's log: VTOP's response to 1 V on each bottom plate."""
    found = {}
    for line in text.splitlines():
        match = WEIGHT.match(line)
        if not match:
            continue
        bit = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError:
            raise WeightError(f"unreadable weight of bit {bit}: {line.strip()}") from None
        if bit >= BITS:
            raise WeightError(f"the log names bit {bit}, but the array has {BITS} bits")
        if bit in found:
            raise WeightError(f"the log gives bit {bit} twice")
        if not math.isfinite(value) or value <= 0:
            raise WeightError(f"bit {bit} has a weight of {value}, so it does not reach VTOP")
        found[bit] = value
    missing = [bit for bit in range(BITS) if bit not in found]
    if missing:
        raise WeightError(f"no weight for bit {', '.join(map(str, missing))}; the AC runs did not finish")
    return [found[bit] for bit in range(BITS)]


def level(weights, code):
    return sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)


def carry_dnl(weights):
    """{code: DNL in LSB} of every step from 16m - 1 to 16m, against the average step over the full scale."""
    average = level(weights, FULL_SCALE) / FULL_SCALE
    return {code: (level(weights, code) - level(weights, code - 1)) / average - 1 for code in range(16, FULL_SCALE + 1, 16)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", help="ngspice log of the deck (default $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)
    try:
        path = pathlib.Path(args.log) if args.log else pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        if not path.is_file():
            raise WeightError(f"{path}: no such file")
        weights = read_weights(path.read_text(errors="replace"))
    except KeyError:
        print("array_dnl: give --log or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    except WeightError as error:
        print(f"array_dnl: {error}", file=sys.stderr)
        return 2

    dnl = carry_dnl(weights)
    for code, value in dnl.items():
        print(f"dnl_{code} = {value:.6f}")
    worst = max(dnl, key=lambda code: abs(dnl[code]))
    print(f"bridge_ratio = {16 * weights[0] / weights[4]:.6f}")
    print(f"dnl_mid_lsb = {dnl[512]:.6f}")
    print(f"worst_code = {worst}")
    print(f"dnl_worst_lsb = {abs(dnl[worst]):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
