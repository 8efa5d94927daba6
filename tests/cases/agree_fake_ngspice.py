"""Stands in for ngspice in the agree search tests: writes agree.txt for a converter with a known transition.

AGREE_THRESHOLD is the transition in LSB, AGREE_CODE the code above it, and
AGREE_FAKE picks a fault: good, exit, error, warning, missing, garbled, no_b9,
unknown or late. Good runs print the rppd range note that real runs print,
and range_note prints only that.
"""

import os
import pathlib
import re
import sys

VDD, VREF = 1.2, 0.9
NS = 1e-9


def low_between(when, spans):
    return any(start <= when < end for start, end in spans)


def table(vin_lsb, stop, threshold, code, fault):
    upper = vin_lsb >= threshold
    result = code if upper else code - 1
    shift = 62.5 if fault == "late" else 0

    # RST is low in the precharge cycle and from each sampling instant to the next cycle 0.
    rst_low = [(261, 322.5), (447.5 + shift, 1322.5), (1447.5 + shift, 1e9)]
    eoc_high = [(1135, 1197.5), (2135, 2197.5)]
    rows = []
    steps = int(round(stop / (0.5 * NS)))
    for step in range(steps + 1):
        when = step * 0.5
        rst = 0.0 if when < 261 or low_between(when, rst_low) else VDD
        plates = []
        for bit in range(9, -1, -1):
            # trial in cycle 12 - bit of the second conversion, kept or cleared at the next edge
            trial = 1322.5 + 62.5 * (12 - bit)
            if when < trial:
                plates.append(vin_lsb * VREF / 1024 if bit >= 4 else 0.0)
            elif when < trial + 62.5:
                plates.append(VREF)
            else:
                plates.append(VREF / 2 if fault == "unknown" else VREF * (result >> bit & 1))
        eoc = VDD if low_between(when, eoc_high) else 0.0
        shown = result if when >= 1135 else 0
        bits = [VDD * (shown >> bit & 1) for bit in range(9, -1, -1)]
        row = [when * NS, vin_lsb * VREF / 1024, rst, eoc, 0.45, 0.45, *plates, *bits]
        rows.append(" ".join(f"{value:.9e}" for value in row))
    names = (["time", "vsrc", "rst", "eoc", "vtop", "vh"] + [f"b{bit}" for bit in range(9, -1, -1)]
             + [f"dout{bit}" for bit in range(9, -1, -1)])
    if fault == "no_b9":
        names[6] = "bx"
    if fault == "garbled":
        rows[len(rows) // 2] = rows[len(rows) // 2].replace("e", "x", 1)
    return "\n".join([" ".join(names), *rows]) + "\n"


def main():
    deck = pathlib.Path(sys.argv[-1]).read_text()
    vin_lsb = float(re.search(r"(?m)^\.param vin_lsb=(\S+)", deck)[1])
    stop = float(re.search(r"(?m)^tran 0\.5n (\S+)n ", deck)[1]) * NS
    threshold = float(os.environ["AGREE_THRESHOLD"])
    code = int(os.environ.get("AGREE_CODE", "512"))
    fault = os.environ.get("AGREE_FAKE", "good")
    print("Circuit: agree search point")
    if fault == "exit":
        return 1
    if fault == "error":
        print("Error: unknown subckt: plasar_core")
        return 0
    if fault == "warning":
        print("Warning: can't parse 'vsrc': ignored")
    if fault in ("range_note", "good"):
        print("OSDI(debug) n.xcore.xpre.xr1.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax")
    if fault != "missing":
        pathlib.Path("agree.txt").write_text(table(vin_lsb, stop, threshold, code, fault))
    return 0


if __name__ == "__main__":
    sys.exit(main())
