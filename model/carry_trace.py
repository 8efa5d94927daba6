"""The carries of bits 9 to 6 on transistors against the model, at one corner, and their table over the corners."""

import argparse
import csv
import os
import pathlib
import sys

from model import agree, converter, spice
from model import array as dac
from model.bench import BenchError, corner_inputs

agree_search = agree.agree_search

CORNERS = ("typ", "slow_hot", "slow_cold", "fast_hot", "fast_cold")
COLUMNS = ("corner", "code", "model_lsb", "transistor_lsb", "difference_lsb", "points", "cpu_s", "failure")
TABLE = "carry_trace.csv"


def carries(bits=(9, 8, 7, 6)):
    """Codes whose transition a bit's decision sets: 512; 256, 768; 128, 384, 640, 896; 64, 192, ..., 960."""
    return [code for bit in bits for code in range(1 << bit, converter.CODES, 2 << bit)]


def trace(header, netlist, out, vref, corner, codes, ngspice="ngspice", jobs=3, widen=agree.WIDEN,
          resolution_lsb=0.03):
    """One row a code. A search that fails keeps its row with the reason, and the others still run."""
    for code in codes:
        agree_search.deciding_bit(code)
    out = pathlib.Path(out)
    wanted = ["comparator_offset_lsb", "sample_offset_lsb"]
    if any(agree.has_trial_before(code) for code in codes):
        wanted += spice.MEMORY
    array = dac.from_extraction(header, netlist, out / "caps", ngspice)
    front = spice.front_end(header, netlist, out, ngspice, wanted=wanted)
    memory = converter.Memory.from_figures(front) if spice.MEMORY[0] in front else None

    rows = []
    for code in codes:
        model = agree.predicted_lsb(array, front, vref, code, memory if agree.has_trial_before(code) else None)
        row = {"corner": corner, "code": code, "model_lsb": f"{model:.4f}", "transistor_lsb": "",
               "difference_lsb": "", "points": "", "cpu_s": "", "failure": ""}
        folder = out / f"code{code:04d}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(spice.spiceinit())
        try:
            transistors = agree_search.Converter(header, netlist, folder, code, ngspice, folder / ".spiceinit")
            found, points = agree_search.search(header, netlist, folder, code, model,
                                                      resolution_lsb=resolution_lsb, simulate=transistors,
                                                      jobs=jobs, widen=widen)
            row |= {"transistor_lsb": f"{found:.4f}", "difference_lsb": f"{found - model:+.4f}",
                    "points": str(len(points)), "cpu_s": f"{sum(transistors.cpu_seconds.values()):.0f}"}
        except agree_search.SearchError as error:
            row["failure"] = str(error)
        rows.append(row)
        print(format_row(row), flush=True)
    return front, rows


def write_table(rows, path):
    with open(path, "w", newline="") as output:
        writer = csv.DictWriter(output, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)


def read_table(path):
    with open(path, newline="") as source:
        reader = csv.DictReader(source)
        if reader.fieldnames is None or tuple(reader.fieldnames) != COLUMNS:
            raise BenchError(f"{path}: its columns are not {', '.join(COLUMNS)}")
        rows = list(reader)
    for number, row in enumerate(rows, start=2):
        try:
            int(row["code"])
            float(row["model_lsb"])
            if not row["failure"]:
                float(row["transistor_lsb"])
                float(row["difference_lsb"])
        except (TypeError, ValueError):
            raise BenchError(f"{path}, line {number}: a code or level is no number") from None
    if not rows:
        raise BenchError(f"{path}: no rows")
    return rows


def format_row(row):
    if row["failure"]:
        return f"{row['corner']:<10} {row['code']:>5} {row['model_lsb']:>10}   failed: {row['failure']}"
    return (f"{row['corner']:<10} {row['code']:>5} {row['model_lsb']:>10} {row['transistor_lsb']:>10} "
            f"{row['difference_lsb']:>10} {row['cpu_s']:>6}")


def heading():
    return f"{'corner':<10} {'code':>5} {'model':>10} {'transistor':>10} {'difference':>10} {'cpu_s':>6}"


def collect(folder):
    """Every corner's table under folder, in corner and carry order, as one table in folder."""
    folder = pathlib.Path(folder)
    tables = sorted(folder.glob(f"*/spec/carry_trace/*/{TABLE}"))
    if not tables:
        raise BenchError(f"no {TABLE} under {folder}: run the carry_trace bench first")
    rows = [row for table in tables for row in read_table(table)]
    order = {code: index for index, code in enumerate(carries())}
    rows.sort(key=lambda row: (CORNERS.index(row["corner"]) if row["corner"] in CORNERS else len(CORNERS),
                               row["corner"], order.get(int(row["code"]), len(order)), int(row["code"])))
    write_table(rows, folder / TABLE)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", help="models and corner (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="cells of the corner (default $SIGNOFF_NETLIST)")
    parser.add_argument("--out", help="folder for the runs and the table (default $SIGNOFF_DIR)")
    parser.add_argument("--codes", type=int, nargs="+", default=carries(), help="upper codes of the transitions")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    parser.add_argument("--widen", type=int, default=agree.WIDEN, help="bracket steps toward a transition")
    parser.add_argument("--collect", metavar="FOLDER", help="join the corners' tables under FOLDER and print them")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)
    try:
        if args.collect:
            rows = collect(args.collect)
            print(f"carry trace of {len(rows)} transitions in {pathlib.Path(args.collect) / TABLE}")
        else:
            header, netlist, out, vref = corner_inputs(args)
            corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
            print(heading())
            front, rows = trace(header, netlist, out, vref, corner, args.codes, args.ngspice, args.jobs, args.widen)
            write_table(rows, out / TABLE)
            for name, value in front.items():
                print(f"{name} = {value:.4f}")
    except (BenchError, dac.ArrayError, spice.SimulationError, dac.cap_report.ReportError,
            agree_search.SearchError, converter.MemoryFigureError, OSError) as error:
        print(f"carry_trace: {error}", file=sys.stderr)
        return 2

    if args.collect:
        print(heading())
        for row in rows:
            print(format_row(row))
    failed = [row for row in rows if row["failure"]]
    done = [row for row in rows if not row["failure"]]
    if done:
        worst = max(done, key=lambda row: abs(float(row["difference_lsb"])))
        print(f"carry_diff_max_lsb = {abs(float(worst['difference_lsb'])):.4f}")
    if failed:
        print(f"carry_trace: {len(failed)} of {len(rows)} searches failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
