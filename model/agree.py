"""The agreement bench: the mid-scale carry on transistors against the model, at one corner."""

import argparse
import os
import sys

from model import array as dac
from model import spice
from model.bench import BenchError, corner_inputs

sys.path.insert(0, str(spice.ROOT / "benches"))
import agree_search  # noqa: E402

CODE = 512


def predicted_lsb(array, front, vref, code=CODE):
    """Transition code-1 to code in LSB at the input: the DAC level less both offsets.

    The held input is VIN plus the sample offset, and a decision keeps its
    trial bit once the held input reaches the DAC level less the comparator
    offset.
    """
    level = array.dac_levels(vref)[0, code]
    return level / (vref / 1024) - front["comparator_offset_lsb"] - front["sample_offset_lsb"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", help="models and corner (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="cells of the corner (default $SIGNOFF_NETLIST)")
    parser.add_argument("--out", help="folder for the runs (default $SIGNOFF_DIR)")
    parser.add_argument("--code", type=int, default=CODE, help="upper code of the transition")
    parser.add_argument("--resolution", type=float, default=0.03, help="LSB")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)
    try:
        header, netlist, out, vref = corner_inputs(args)
        if not 0 < args.code < 1024:
            raise BenchError(f"code {args.code} has no transition below it")

        array = dac.from_extraction(header, netlist, out / "caps", args.ngspice)
        front = spice.front_end(header, netlist, out, args.ngspice,
                                wanted=("comparator_offset_lsb", "sample_offset_lsb"))
        model = predicted_lsb(array, front, vref, args.code)

        search = out / "search"
        search.mkdir(parents=True, exist_ok=True)
        (search / ".spiceinit").write_text(spice.spiceinit())
        converter = agree_search.Converter(header, netlist, search, args.code, args.ngspice,
                                           search / ".spiceinit")
        found, points = agree_search.search(header, netlist, search, args.code, model,
                                            resolution_lsb=args.resolution, simulate=converter)
    except (BenchError, dac.ArrayError, spice.SimulationError, dac.cap_report.ReportError,
            agree_search.SearchError) as error:
        print(f"agree: {error}", file=sys.stderr)
        return 2

    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    print(f"agree at {corner}: transition {args.code - 1} to {args.code} after {len(points)} points")
    for vin, decision in points:
        side = "at or above" if decision else "below"
        print(f"  {vin:.4f} LSB reads {side} {args.code}, {converter.cpu_seconds[vin]:.0f} s of CPU")
    print(f"points = {len(points)}")
    print(f"cpu_s = {sum(converter.cpu_seconds.values()):.0f}")
    print(f"comparator_offset_lsb = {front['comparator_offset_lsb']:.4f}")
    print(f"sample_offset_lsb = {front['sample_offset_lsb']:.4f}")
    print(f"model_lsb = {model:.4f}")
    print(f"transistor_lsb = {found:.4f}")
    print(f"carry_shift_lsb = {found - model:.4f}")
    print(f"carry_diff_lsb = {abs(found - model):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
