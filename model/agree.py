"""The agreement bench: one carry on transistors against the model, at one corner."""

import argparse
import os
import sys

from model import array as dac
from model import converter, spice
from model.bench import BenchError, corner_inputs

sys.path.insert(0, str(spice.ROOT / "benches"))
import agree_search  # noqa: E402

CODE = 512

# Steps of one bracket width that the search may take toward a transistor
# transition that lies more than half an LSB from the model's.
WIDEN = 4


def has_trial_before(code):
    """Whether the decision that sets code's transition follows a trial, so that the memory enters."""
    return converter.previous_trials()[code - 1] > 0


def predicted_lsb(array, front, vref, code=CODE, memory=None):
    """Transition code-1 to code in LSB at the input.

    The held input is VIN plus the sample offset, and a decision keeps its
    trial bit once the held input reaches the DAC level less the comparator
    offset, plus the memory's shift after the trial before (memory in LSB,
    or None).
    """
    lsb = vref / converter.CODES
    levels = array.dac_levels(vref)[0]
    memory_v = memory.scaled(lsb) if memory is not None else None
    edge = converter.transitions(levels, front["comparator_offset_lsb"] * lsb, memory_v)[code - 1]
    return edge / lsb - front["sample_offset_lsb"]


def prediction(header, netlist, out, vref, code, ngspice="ngspice"):
    """The corner's array, front end and memory, and the model's transition in LSB."""
    if not 0 < code < converter.CODES:
        raise BenchError(f"code {code} has no transition below it")
    wanted = ["comparator_offset_lsb", "sample_offset_lsb"]
    if has_trial_before(code):
        wanted += spice.MEMORY
    array = dac.from_extraction(header, netlist, out / "caps", ngspice)
    front = spice.front_end(header, netlist, out, ngspice, wanted=wanted)
    memory = converter.Memory.from_figures(front) if has_trial_before(code) else None
    return front, predicted_lsb(array, front, vref, code, memory)


ERRORS = (BenchError, dac.ArrayError, spice.SimulationError, dac.cap_report.ReportError,
          agree_search.SearchError, converter.MemoryFigureError)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", help="models and corner (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="cells of the corner (default $SIGNOFF_NETLIST)")
    parser.add_argument("--out", help="folder for the runs (default $SIGNOFF_DIR)")
    parser.add_argument("--code", type=int, default=CODE, help="upper code of the transition")
    parser.add_argument("--resolution", type=float, default=0.03, help="LSB")
    parser.add_argument("--widen", type=int, default=WIDEN, help="bracket steps toward the transition")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)
    try:
        header, netlist, out, vref = corner_inputs(args)
        front, model = prediction(header, netlist, out, vref, args.code, args.ngspice)

        search = out / "search"
        search.mkdir(parents=True, exist_ok=True)
        (search / ".spiceinit").write_text(spice.spiceinit())
        transistors = agree_search.Converter(header, netlist, search, args.code, args.ngspice,
                                             search / ".spiceinit")
        found, points = agree_search.search(header, netlist, search, args.code, model,
                                            resolution_lsb=args.resolution, simulate=transistors,
                                            jobs=args.jobs, widen=args.widen)
    except ERRORS as error:
        print(f"agree: {error}", file=sys.stderr)
        return 2

    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    print(f"agree at {corner}: transition {args.code - 1} to {args.code} after {len(points)} points")
    for vin, decision in points:
        side = "at or above" if decision else "below"
        print(f"  {vin:.4f} LSB reads {side} {args.code}, {transistors.cpu_seconds[vin]:.0f} s of CPU")
    print(f"points = {len(points)}")
    print(f"cpu_s = {sum(transistors.cpu_seconds.values()):.0f}")
    for name, value in front.items():
        print(f"{name} = {value:.4f}")
    print(f"model_lsb = {model:.4f}")
    print(f"transistor_lsb = {found:.4f}")
    print(f"carry_shift_lsb = {found - model:.4f}")
    print(f"carry_diff_lsb = {abs(found - model):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
