"""Stands in for ngspice in the offset sigma tests: prints a known offset for each mismatch seed.

The deck's first include must be a header with the kit's mismatch sections
and a seed, or the run fails. Seed 9 prints a garbled figure.
"""

import pathlib
import re
import sys

OFFSETS = {1: 0.3, 2: -0.5, 3: 0.9, 4: 0.1}


def main():
    deck = pathlib.Path(sys.argv[-1]).read_text()
    header = pathlib.Path(re.search(r"(?m)^\.include (\S+)", deck)[1]).read_text()
    print("Circuit: offset search")
    if not re.search(r"(?m)^\.lib \S+/cornerMOSlv\.lib mos_\w\w_mismatch$", header):
        print("Error: no mismatch section in the header")
        return 1
    seed = int(re.search(r"(?m)^\.option seed=(\d+)", header)[1])
    if seed == 9:
        print("offset_lsb = garbled")
    else:
        print(f"offset_lsb = {OFFSETS[seed]:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
