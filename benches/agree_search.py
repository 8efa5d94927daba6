#!/usr/bin/env python3
"""Input level of one code transition of the whole converter at transistor level, by bisection."""

import argparse
import concurrent.futures
import math
import numbers
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).parent))
import cap_report  # noqa: E402
import conv_codes  # noqa: E402
from waveform import WaveformError, at, column, crossings, read_table  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "agree_search.sp"
CORE = ROOT / "ip" / "plasar_core.spice"
LOGIC = ROOT / "ip" / "sar_io.spice"
LOGIC_LIBRARY = ROOT / "build" / "sar_logic.so"
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
ARRAY = "dac_array"

# Cycle map of the deck's clock
CYCLE = 62.5e-9
FIRST_CONVERSION = 322.5e-9
CONVERSION = 16 * CYCLE
EDGE_TOLERANCE = 5e-9

# Bit b is decided with CLKC high in the low half of cycle 12 - b and is kept
# or cleared at the rising edge of cycle 13 - b. We read the plates 15 ns after
# that edge, once the drivers have settled (top-plate time constant at most 3 ns).
PLATE_SETTLE = 15e-9
FAST_MARGIN = 5e-9
FULL_MARGIN = 25e-9

# A point at slow_cold takes about a minute; ten is a hung run.
TIMEOUT = 600


RANGE_NOTE = re.compile(r"OSDI\(debug\) \S+: WARNING: V\(\w+,\w+\) voltage is greater than specified by vmax$")


class SearchError(Exception):
    pass


def edge(conversion, cycle):
    """Rising CLK edge that starts a cycle of a conversion (0 is the first after reset)."""
    return FIRST_CONVERSION + conversion * CONVERSION + cycle * CYCLE


def deciding_bit(code):
    """The bit whose decision sets the transition code-1 to code, the code's lowest set bit."""
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 1 <= code <= 1023:
        raise SearchError(f"code {code!r} has no transition below it (1 to 1023)")
    return (code & -code).bit_length() - 1


def decided_at(code):
    """When the plates show the decision that sets the transition, in the judged conversion."""
    return edge(1, 13 - deciding_bit(code)) + PLATE_SETTLE


def stop_time(code):
    """End of a point: right after the deciding bit, or after DOUT for an odd code."""
    if deciding_bit(code) == 0:
        return edge(1, 14) + FULL_MARGIN
    return decided_at(code) + FAST_MARGIN


# Netlist reading

def read_text(path, what):
    try:
        return cap_report.read_text(path, what)
    except cap_report.ReportError as error:
        raise SearchError(str(error)) from None


def statements(text):
    """Logical lines with continuations joined, comment lines and $ comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = re.sub(r"\s\$\s.*", "", line).strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def defined(text):
    return {line.split()[1].lower() for line in statements(text) if line.lower().startswith(".subckt ") and len(line.split()) > 1}


def instantiated(text):
    """Subcircuit names that the X lines of a text call."""
    found = set()
    for line in statements(text):
        if line[0].lower() != "x":
            continue
        words = []
        for word in line.split()[1:]:
            if "=" in word or word.lower() == "params:":
                break
            words.append(word)
        if words:
            found.add(words[-1].lower())
    return found


def kit_subcircuits(path, names):
    text = read_text(path, "kit cell netlist")
    blocks = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)\b.*?^\.ends\b[^\n]*", text):
        blocks[match[1].lower()] = match[0]
    missing = sorted(set(names) - set(blocks))
    if missing:
        raise SearchError(f"{path} has no subcircuit {missing[0]}")
    return [blocks[name] for name in sorted(names)]


def write_core(netlist_text, path, kit_cells):
    """The logic and plasar_core, with the blocks that the netlist lacks taken from ip/ and the kit.

    Returns the names of the blocks taken from ip/.
    """
    given = defined(netlist_text)
    if ARRAY not in given:
        raise SearchError(f"the netlist defines no {ARRAY}, so the search would run without the extracted array")
    if not LOGIC_LIBRARY.is_file():
        raise SearchError(f"{LOGIC_LIBRARY} is missing: run make logic")

    core = CORE.read_text()
    logic = LOGIC.read_text().replace("$ROOT", str(ROOT))
    lines, from_ip, texts = [], [], [logic, core]
    for match in re.finditer(r"(?im)^\.include\s+\"?([^\"\s]+)\"?", core):
        block = CORE.parent / match[1]
        block_text = read_text(block, "block")
        if defined(block_text) - given:
            lines.append(f'.include "{block}"')
            from_ip.append(block.stem)
            texts.append(block_text)
    needed = set().union(*map(instantiated, texts)) - given
    kit = sorted(name for name in needed if name.startswith("sg13g2_"))
    body = [line for line in core.splitlines() if not line.lower().startswith(".include")]
    kit_text = kit_subcircuits(kit_cells, kit) if kit else []
    pieces = ["* SAR logic and converter core for the agree search", *lines, *kit_text, logic, "\n".join(body), ""]
    path.write_text("\n".join(pieces))
    return from_ip


# One point

def run_ngspice(ngspice, deck, log, timeout=TIMEOUT):
    """Run a deck in its own folder and return (log text, CPU seconds)."""
    environment = os.environ | {"SPICE_USERINIT_DIR": str(deck.parent), "OMP_NUM_THREADS": "1"}
    with open(log, "w") as output:
        try:
            process = subprocess.Popen([ngspice, "-b", deck.name], cwd=deck.parent, stdout=output,
                                       stderr=subprocess.STDOUT, env=environment)
        except (FileNotFoundError, PermissionError) as error:
            raise SearchError(f"{ngspice}: {error.strerror}") from None

        # wait4 gives this run's own CPU time, also when several points run at once.
        deadline = time.monotonic() + timeout
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() > deadline:
                process.kill()
                os.wait4(process.pid, 0)
                raise SearchError(f"ngspice ran past {timeout:.0f} s; see {log}")
            time.sleep(0.2)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if re.search(r"\berror\b|\babort", line, re.IGNORECASE)]
    if process.returncode != 0 or errors:
        raise SearchError(f"ngspice failed (exit {process.returncode}): {errors[0] if errors else 'no message'}; see {log}")

    # ngspice drops a line that it can't read with only a warning, so every
    # warning fails the point but the rppd model's range notes, which every
    # comparator testbench prints as well.
    warnings = [line.strip() for line in text.splitlines() if re.search(r"\bwarning\b", line, re.IGNORECASE)
                and not RANGE_NOTE.search(line.strip())]
    if warnings:
        raise SearchError(f"ngspice warned: {warnings[0]}; see {log}")
    return text, usage.ru_utime + usage.ru_stime


def check_samples(time, rst, vdd):
    """Both sampling instants (RST falling in cycle 2) where the cycle map puts them.

    RST also falls at release from reset, where the precharge cycle begins.
    """
    samples = crossings(time, rst, vdd / 2, rising=False)
    for conversion in (0, 1):
        if not any(abs(when - edge(conversion, 2)) < EDGE_TOLERANCE for when in samples):
            listed = ", ".join(f"{when * 1e9:.1f}" for when in samples) or "nowhere"
            raise WaveformError(f"RST fell at {listed} ns, and the cycle map samples at {edge(0, 2) * 1e9:.1f} "
                                f"and {edge(1, 2) * 1e9:.1f} ns")


def plate_decision(table, vdd, vref, code):
    """True when the second conversion gives code or more, read from the bottom plates.

    Once the deciding bit b is kept or cleared, bits 9 to b of the result are
    on their plates, and the code reaches the transition exactly when they
    read code >> b or more.
    """
    time = column(table, "time")
    check_samples(time, column(table, "rst"), vdd)
    bit = deciding_bit(code)
    when = decided_at(code)
    upper = 0
    for plate in range(9, bit - 1, -1):
        level = at(time, column(table, f"b{plate}"), when)
        if abs(level - vref / 2) < 0.25 * vref:
            raise WaveformError(f"B{plate} is {level:.3f} V at {when * 1e9:.1f} ns, neither VREFN nor VREFP")
        upper = upper << 1 | (level > vref / 2)
    return upper >= code >> bit


def code_decision(table, vdd, code):
    """True when the second conversion gives code or more, read from DOUT as conv_codes does."""
    found = conv_codes.conversions(table, vdd)
    if len(found) != 2:
        raise WaveformError(f"{len(found)} conversions finished, and the point needs 2")
    return found[1][1] >= code


class Converter:
    """Runs one point in ngspice: the decision is True at or above the transition."""

    def __init__(self, header, netlist, out_dir, code, ngspice="ngspice", spiceinit=None, kit_cells=None):
        self.header = pathlib.Path(header).resolve()
        self.netlist = pathlib.Path(netlist).resolve()
        self.out_dir = pathlib.Path(out_dir).resolve()
        deciding_bit(code)
        self.code = code
        self.ngspice = ngspice
        self.cpu_seconds = {}
        header_text = read_text(self.header, "header")
        self.vdd = self.parameter(header_text, "vdd")
        self.vref = self.parameter(header_text, "vref")

        if spiceinit is None:
            if "SPICE_USERINIT_DIR" not in os.environ:
                raise SearchError("no .spiceinit: give --spiceinit, or run under signoff, which sets SPICE_USERINIT_DIR")
            spiceinit = pathlib.Path(os.environ["SPICE_USERINIT_DIR"]) / ".spiceinit"
        self.spiceinit = pathlib.Path(spiceinit)
        read_text(self.spiceinit, ".spiceinit")

        if kit_cells is None:
            kit_cells = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
        self.out_dir.mkdir(parents=True, exist_ok=True)
        self.core = self.out_dir / "agree_core.spice"
        self.from_ip = write_core(read_text(self.netlist, "netlist"), self.core, kit_cells)

    @staticmethod
    def parameter(text, name):
        found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*([0-9.eE+-]+)\s*$", text)
        if not found:
            raise SearchError(f"the header sets no .param {name}")
        return float(found[-1])

    def __call__(self, vin_lsb, folder):
        folder = pathlib.Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(self.spiceinit, folder / ".spiceinit")
        fields = {"HEADER": self.header, "NETLIST": self.netlist, "CORE": self.core,
                  "VIN_LSB": f"{vin_lsb:.6f}", "STOP": f"{stop_time(self.code) * 1e9:.2f}n"}
        deck = DECK.read_text()
        for name, value in fields.items():
            deck = deck.replace(f"@{name}@", str(value))
        (folder / "agree.sp").write_text(deck)
        table = folder / "agree.txt"
        table.unlink(missing_ok=True)

        _, self.cpu_seconds[vin_lsb] = run_ngspice(self.ngspice, folder / "agree.sp", folder / "agree.log")
        try:
            table = read_table(table)
            if deciding_bit(self.code) == 0:
                return code_decision(table, self.vdd, self.code)
            return plate_decision(table, self.vdd, self.vref, self.code)
        except WaveformError as error:
            raise SearchError(f"point at {vin_lsb:.4f} LSB: {error}") from None


# Search

def search(header, netlist, out_dir, code, center_lsb, half_width_lsb=0.5, resolution_lsb=0.03, ngspice="ngspice",
           simulate=None, jobs=3, spiceinit=None, widen=0):
    """(transition in LSB, [(input in LSB, decision)]) of the transition code-1 -> code.

    simulate(vin_lsb, folder) gives the decision of one point, True when the
    converter reads code or more. It defaults to a Converter in ngspice.
    When both ends of the bracket read on one side, the bracket steps by its
    own width toward the transition, at most widen times, one point a step.
    Each round then runs jobs points at once, evenly inside the bracket, so
    the bracket shrinks by jobs + 1 a round.
    """
    deciding_bit(code)
    if widen < 0:
        raise SearchError("the bracket can step out no fewer than zero times")
    if not (half_width_lsb > 0 and resolution_lsb > 0):
        raise SearchError("the half width and the resolution must be positive")
    if jobs < 1:
        raise SearchError("the search needs at least one point a round")
    low, high = center_lsb - half_width_lsb, center_lsb + half_width_lsb

    def check_range():
        if low < 0 or high > 1024:
            raise SearchError(f"the bracket {low:.4f} to {high:.4f} LSB leaves the input range 0 to 1024 LSB")

    check_range()
    out_dir = pathlib.Path(out_dir)
    if simulate is None:
        simulate = Converter(header, netlist, out_dir, code, ngspice, spiceinit)
    points = []

    def run_round(inputs):
        folders = [out_dir / f"point{len(points) + number:02d}_{vin:.4f}" for number, vin in enumerate(inputs, 1)]
        with concurrent.futures.ThreadPoolExecutor(max_workers=min(jobs, len(inputs))) as pool:
            runs = [pool.submit(simulate, vin, place) for vin, place in zip(inputs, folders)]
            decisions = [run.result() for run in runs]
        points.extend(zip(inputs, decisions))
        return decisions

    # bracket ends, stepped out toward the transition while they agree
    decisions = run_round([low, high])
    steps = 0
    while decisions[0] == decisions[1] and steps < widen:
        steps += 1
        width = high - low
        if decisions[0]:
            low, high = low - width, low
            check_range()
            decisions = [run_round([low])[0], True]
        else:
            low, high = high, high + width
            check_range()
            decisions = [False, run_round([high])[0]]
    if decisions[0] == decisions[1]:
        side = "above" if decisions[0] else "below"
        raise SearchError(f"both ends of the bracket {low:.4f} to {high:.4f} LSB read {side} the transition to {code}, "
                          f"so it lies outside the bracket after {steps} steps out")
    if decisions[0]:
        raise SearchError(f"the bracket's low end {low:.4f} LSB reads at or above code {code} and its high end "
                          f"{high:.4f} LSB below it")

    # rounds of evenly spaced points, no more than the last round needs
    while high - low > resolution_lsb:
        count = max(1, min(jobs, math.ceil((high - low) / resolution_lsb) - 1))
        inputs = [low + (high - low) * number / (count + 1) for number in range(1, count + 1)]
        decisions = run_round(inputs)
        first = decisions.index(True) if True in decisions else count
        if not all(decisions[first:]):
            raise SearchError(f"the decisions at {', '.join(f'{vin:.4f}' for vin in inputs)} LSB do not rise "
                              f"with the input")
        if first > 0:
            low = inputs[first - 1]
        if first < count:
            high = inputs[first]
    return (low + high) / 2, points


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, required=True, help="upper code of the transition (512 for 511 -> 512)")
    parser.add_argument("--center", type=float, required=True, help="middle of the bracket in LSB")
    parser.add_argument("--half-width", type=float, default=0.5, help="LSB either side of the center")
    parser.add_argument("--resolution", type=float, default=0.03, help="width of the last bracket in LSB")
    parser.add_argument("--header", help="models and corner (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help=f"netlist holding the extracted {ARRAY} (default $SIGNOFF_NETLIST)")
    parser.add_argument("--out", help="folder for the points (default $SIGNOFF_DIR)")
    parser.add_argument("--spiceinit", help="ngspice start-up file (default $SPICE_USERINIT_DIR/.spiceinit)")
    parser.add_argument("--widen", type=int, default=0, help="steps of the bracket out toward the transition")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once, 1 or more")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)
    try:
        try:
            header, netlist, out = cap_report.signoff_paths(args)
        except cap_report.ReportError as error:
            raise SearchError(str(error)) from None
        converter = Converter(header, netlist, out, args.code, args.ngspice, args.spiceinit)
        transition, points = search(header, netlist, out, args.code, args.center, args.half_width, args.resolution,
                                    args.ngspice, simulate=converter, jobs=args.jobs, widen=args.widen)
    except SearchError as error:
        print(f"agree_search: {error}", file=sys.stderr)
        return 2

    if converter.from_ip:
        print(f"blocks not in the netlist, taken from ip/: {' '.join(converter.from_ip)}")
    for number, (vin, decision) in enumerate(points, start=1):
        side = f"{args.code} or more" if decision else f"below {args.code}"
        print(f"point {number}: {vin:.4f} LSB reads {side}, {converter.cpu_seconds[vin]:.1f} s of CPU")
    print(f"transition_lsb = {transition:.4f}")
    print(f"points = {len(points)}")
    print(f"cpu_s = {sum(converter.cpu_seconds.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
