#!/usr/bin/env python3
"""Plots of the Plasar datasheet, written as small PNGs into doc/."""

import argparse
import csv
import io
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import plot_array  # noqa: E402

SIZE = (6, 3.5)
DPI = 100
# plot_array draws at 6.4 x 5.2 in, so this gives 480 x 390 pixels.
ARRAY_DPI = 75
PERIOD_NS = 62.5
DNL_LIMIT = 0.6
YIELD_LIMIT_PCT = 99
SNDR_LIMIT_DB = 57
POWER_LIMIT_UA = 160
SUPPLIES = ["VDD", "VREFP", "VCM"]
TESTBENCH = ROOT / "tests" / "logic" / "tb_timing_diagram.sv"
LOGIC = ROOT / "rtl" / "sar_ctrl.sv"
TRACE_SIGNALS = ["CLK", "RST_N", "CMP", "SMP", "RST", "CLKC", "PG", "NG", "DOUT", "EOC"]
TRACE_WIDTHS = [1, 1, 1, 1, 1, 1, 11, 11, 10, 1]
PLOTS = ["datasheet_dnl_inl.png", "datasheet_spectrum.png", "datasheet_current.png",
         "datasheet_timing.png", "datasheet_array.png"]

plt.rcParams.update({"font.size": 7, "axes.titlesize": 8, "legend.fontsize": 6.5, "lines.linewidth": 0.8})


class PlotError(Exception):
    pass


def shown(path):
    path = pathlib.Path(path).resolve()
    try:
        return str(path.relative_to(pathlib.Path.cwd()))
    except ValueError:
        return str(path)


def read_text(path, what):
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{what} {path}: no such file")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError:
        raise PlotError(f"{what} {path}: not a text file") from None
    if not text.strip():
        raise PlotError(f"{what} {path}: empty")
    return text


# Model

def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PlotError(f"{where}: {value!r} is not a finite number")
    return float(value)


def numbers(value, where, length=None):
    if not isinstance(value, list) or not value:
        raise PlotError(f"{where}: not a list of numbers")
    if length is not None and len(value) != length:
        raise PlotError(f"{where}: {len(value)} values, expected {length}")
    return [number(item, f"{where}[{index}]") for index, item in enumerate(value)]


def entry(mapping, key, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise PlotError(f"{where}: no '{key}'")
    return mapping[key]


def instance_index(value, where, instances):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < instances:
        raise PlotError(f"{where}: {value!r} is not an instance of 0 to {instances - 1}")
    return value


def median(values):
    ordered = sorted(values)
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else (ordered[middle - 1] + ordered[middle]) / 2


def spectrum_sndr(spectrum):
    """SNDR in dB of a one-sided spectrum in dBFS, with the DC bin left out."""
    frequencies = spectrum["freq_hz"]
    step = frequencies[1] - frequencies[0]
    signal = round(spectrum["signal_hz"] / step) if step > 0 else 0
    if not 0 < signal < len(frequencies):
        raise PlotError(f"spectrum: signal at {spectrum['signal_hz']} Hz is not a bin of freq_hz")
    power = [10 ** (level / 10) for level in spectrum["power_dbfs"]]
    rest = sum(power[1:]) - power[signal]
    if rest <= 0:
        raise PlotError("spectrum: no power outside the signal bin")
    return 10 * math.log10(power[signal] / rest), signal


def dnl_yield_pct(dnl_worst):
    # |DNL| <= 0.6 LSB already rules out a missing code (DNL = -1).
    return 100 * sum(value <= DNL_LIMIT for value in dnl_worst) / len(dnl_worst)


def read_model(path):
    text = read_text(path, "model")
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise PlotError(f"model {path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise PlotError(f"model {path}: not a JSON object")

    corner = entry(data, "corner", "model")
    if not isinstance(corner, str) or not corner:
        raise PlotError("model: 'corner' is not a name")
    instances = entry(data, "instances", "model")
    if isinstance(instances, bool) or not isinstance(instances, int) or instances < 1:
        raise PlotError(f"model: 'instances' is {instances!r}")
    model = {"path": path, "corner": corner, "instances": instances, "seed": entry(data, "seed", "model"),
             "codes": numbers(entry(data, "codes", "model"), "model codes"),
             "sndr_db": numbers(entry(data, "sndr_db", "model"), "model sndr_db", instances),
             "dnl_worst_lsb": numbers(entry(data, "dnl_worst_lsb", "model"), "model dnl_worst_lsb", instances)}
    count = len(model["codes"])

    for name in ("median", "worst"):
        curves = entry(data, name, "model")
        model[name] = {
            "instance": instance_index(entry(curves, "instance", name), f"{name} instance", instances),
            "dnl_lsb": numbers(entry(curves, "dnl_lsb", name), f"{name} dnl_lsb", count),
            "inl_lsb": numbers(entry(curves, "inl_lsb", name), f"{name} inl_lsb", count),
        }
        peak = max(abs(value) for value in model[name]["dnl_lsb"])
        listed = model["dnl_worst_lsb"][model[name]["instance"]]
        if not math.isclose(peak, listed, rel_tol=1e-6, abs_tol=1e-9):
            raise PlotError(f"model: the {name} curve peaks at {peak:.4g} LSB but dnl_worst_lsb gives "
                            f"{listed:.4g} LSB for its instance")
    # the bench's median is the upper one for an even count
    ranked = sorted(model["dnl_worst_lsb"])
    for name, expected in (("worst", ranked[-1]), ("median", ranked[instances // 2])):
        if model["dnl_worst_lsb"][model[name]["instance"]] != expected:
            raise PlotError(f"model: the {name} curve is not of the {name} instance by dnl_worst_lsb")

    spectrum = entry(data, "spectrum", "model")
    frequencies = numbers(entry(spectrum, "freq_hz", "spectrum"), "spectrum freq_hz")
    if len(frequencies) < 3:
        raise PlotError("spectrum freq_hz: fewer than three bins")
    model["spectrum"] = {
        "instance": instance_index(entry(spectrum, "instance", "spectrum"), "spectrum instance", instances),
        "freq_hz": frequencies,
        "power_dbfs": numbers(entry(spectrum, "power_dbfs", "spectrum"), "spectrum power_dbfs", len(frequencies)),
        "signal_hz": number(entry(spectrum, "signal_hz", "spectrum"), "spectrum signal_hz"),
        "sample_rate_hz": number(entry(spectrum, "sample_rate_hz", "spectrum"), "spectrum sample_rate_hz"),
    }

    # cross-checks against the bench's own figures
    sndr, _ = spectrum_sndr(model["spectrum"])
    listed = model["sndr_db"][model["spectrum"]["instance"]]
    if abs(sndr - listed) > 0.05:
        raise PlotError(f"model: the spectrum gives an SNDR of {sndr:.2f} dB but sndr_db gives {listed:.2f} dB "
                        f"for instance {model['spectrum']['instance']}")
    model["spectrum"]["sndr_db"] = sndr
    model["sndr_median_db"] = median(model["sndr_db"])
    model["dnl_yield_pct"] = dnl_yield_pct(model["dnl_worst_lsb"])
    figures = data.get("figures", {})
    if not isinstance(figures, dict):
        raise PlotError("model: 'figures' is not an object")
    for name in ("sndr_median_db", "dnl_yield_pct"):
        if name in figures and abs(number(figures[name], f"figures {name}") - model[name]) > 1e-6:
            raise PlotError(f"model: {name} is {figures[name]} in figures but {model[name]} from the instances")
    return model


# Power run

def read_power(values_path, log_path=None):
    """The power row and its split by supply, in uA drawn from each pin."""
    values_path = pathlib.Path(values_path)
    text = read_text(values_path, "values")
    reader = csv.DictReader(text.splitlines())
    columns = {"row", "where", "value", "unit", "netlist"}
    if not reader.fieldnames or not columns <= set(reader.fieldnames):
        raise PlotError(f"values {values_path}: the header is not {','.join(sorted(columns))}")
    rows = [row for row in reader if row["row"] == "power"]
    if len(rows) != 1:
        raise PlotError(f"values {values_path}: {len(rows)} power rows, expected one")
    row = rows[0]
    try:
        total = float(row["value"])
    except (TypeError, ValueError):
        raise PlotError(f"values {values_path}: power value {row['value']!r} is not a number") from None
    if row["unit"] != "uA":
        raise PlotError(f"values {values_path}: power is in {row['unit']!r}, expected uA")

    # The values file holds only the row's total, so the split comes from the
    # power run's own log in the same run folder.
    log_path = pathlib.Path(log_path) if log_path else values_path.parent / "power" / row["where"] / "run.log"
    printed = {}
    for line in read_text(log_path, "power log").splitlines():
        match = re.match(r"^\s*(i_\w+)\s*=\s*(\S+)", line)
        if not match:
            continue
        name = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError:
            raise PlotError(f"power log {log_path}: {name} is {match.group(2)!r}") from None
        if name in printed and printed[name] != value:
            raise PlotError(f"power log {log_path}: {name} is printed twice with different values")
        printed[name] = value

    # ngspice gives a source's current into its positive node, so a supply
    # that delivers current reads negative.
    currents = {}
    for supply in SUPPLIES:
        name = f"i_{supply.lower()}"
        if name not in printed:
            raise PlotError(f"power log {log_path}: no {name}")
        currents[supply] = -printed[name] * 1e6
        if f"{name}_ua" in printed and not math.isclose(printed[f"{name}_ua"], currents[supply], abs_tol=1e-3):
            raise PlotError(f"power log {log_path}: {name}_ua does not match {name}")
    if "i_total_ua" not in printed:
        raise PlotError(f"power log {log_path}: no i_total_ua")
    if not math.isclose(printed["i_total_ua"], total, rel_tol=1e-3, abs_tol=0.01):
        raise PlotError(f"power log {log_path}: i_total_ua = {printed['i_total_ua']} but the values file "
                        f"gives {total}, so the log is not of the same run")
    summed = sum(abs(value) for value in currents.values())
    if not math.isclose(summed, total, rel_tol=1e-3, abs_tol=0.01):
        raise PlotError(f"power log {log_path}: the supplies add up to {summed:.3f} uA, not {total} uA")
    return {"total": total, "corner": row["where"], "netlist": row["netlist"], "currents": currents,
            "values": values_path, "log": log_path}


def netlist_source(power):
    """Which cells of the run were simulated as extracted layouts."""
    if power["netlist"] == "layout":
        return "extracted layout"
    folder = power["values"].parent.parent / "netlists"
    extracted = sorted(path.name[:-len(".spice")] for path in folder.glob("*.spice")
                       if not path.name.endswith(".schematic.spice"))
    if extracted:
        return f"schematic with {', '.join(extracted)} extracted"
    return power["netlist"]


# Logic trace

def run_logic(work):
    work = pathlib.Path(work)
    work.mkdir(parents=True, exist_ok=True)
    compiled, trace, log = work / "tb_timing_diagram.vvp", work / "tb_timing_diagram.txt", work / "tb_timing_diagram.log"
    trace.unlink(missing_ok=True)
    iverilog, vvp = os.environ.get("IVERILOG", "iverilog"), os.environ.get("VVP", "vvp")
    commands = [[iverilog, "-g2012", "-Wall", "-Wno-timescale", "-o", str(compiled), str(TESTBENCH), str(LOGIC)],
                [vvp, "-n", str(compiled), f"+trace={trace}"]]
    output = ""
    for command in commands:
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=120)
        except FileNotFoundError:
            raise PlotError(f"{command[0]} not found, so the timing diagram can't be simulated") from None
        except subprocess.TimeoutExpired:
            raise PlotError(f"{command[0]} did not finish within 2 minutes") from None
        output += result.stdout + result.stderr
        log.write_text(output)
        if result.returncode != 0:
            raise PlotError(f"{command[0]} failed (log in {log})")
    code = re.search(r"^code = (\d+)$", output, re.MULTILINE)
    expected = re.search(r"^expected = (\d+)$", output, re.MULTILINE)
    if not code or not expected:
        raise PlotError(f"the timing testbench printed no code (log in {log})")
    if code.group(1) != expected.group(1):
        raise PlotError(f"the timing testbench converted to {code.group(1)}, not {expected.group(1)}")
    return read_trace(trace), int(code.group(1))


def read_trace(path):
    """[(time in ns, {signal: bits})], one entry an instant, the last line of each."""
    states = {}
    for line_number, line in enumerate(read_text(path, "trace").splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != len(TRACE_SIGNALS) + 1:
            raise PlotError(f"trace {path} line {line_number}: {len(words)} fields, expected {len(TRACE_SIGNALS) + 1}")
        try:
            time = float(words[0])
        except ValueError:
            raise PlotError(f"trace {path} line {line_number}: time {words[0]!r}") from None
        for signal, width, bits in zip(TRACE_SIGNALS, TRACE_WIDTHS, words[1:]):
            if len(bits) != width or set(bits) - {"0", "1"}:
                raise PlotError(f"trace {path} line {line_number}: {signal} is {bits!r}")
        states[time] = dict(zip(TRACE_SIGNALS, words[1:]))
    if len(states) < 2:
        raise PlotError(f"trace {path}: fewer than two instants")
    return sorted(states.items())


def driven_code(state):
    """Bits 9..0 driven to VREFP, or None while the MSB drivers are off."""
    pg, ng = state["PG"][::-1], state["NG"][::-1]
    if all(pg[bit] == "1" and ng[bit] == "0" for bit in range(4, 10)):
        return None
    return sum(1 << bit for bit in range(10) if pg[bit] == "0" and ng[bit] == "0")


def rising_edges(trace, signal):
    return [time for (_, before), (time, after) in zip(trace, trace[1:])
            if (before[signal], after[signal]) == ("0", "1")]


def segments(trace, value, start, stop):
    """[(t0, t1, value)] of value(state), merged, within start to stop."""
    result = []
    for index, (time, state) in enumerate(trace):
        end = trace[index + 1][0] if index + 1 < len(trace) else stop
        begin, end = max(time, start), min(end, stop)
        if end <= begin:
            continue
        current = value(state)
        if result and result[-1][2] == current:
            result[-1] = (result[-1][0], end, current)
        else:
            result.append((begin, end, current))
    return result


# Plots

def footer(figure, text):
    figure.text(0.01, 0.01, text, fontsize=5.5, color="0.35", ha="left", va="bottom")


def save(figure, path, dpi=DPI):
    # A palette of 64 colours keeps a dense DNL plot far below 50 kB.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=dpi)
    plt.close(figure)
    quantize(buffer, path)


def quantize(source, path):
    Image.open(source).convert("RGB").quantize(colors=64).save(path, optimize=True)


def plot_linearity(model, path):
    figure, (dnl_axes, inl_axes) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    codes = model["codes"]
    for name, colour in (("worst", "tab:red"), ("median", "tab:blue")):
        curves = model[name]
        dnl_peak = max(abs(value) for value in curves["dnl_lsb"])
        inl_peak = max(abs(value) for value in curves["inl_lsb"])
        label = f"{name}, instance {curves['instance']}: |DNL| {dnl_peak:.2f}, |INL| {inl_peak:.2f} LSB"
        dnl_axes.plot(codes, curves["dnl_lsb"], color=colour, linewidth=0.5)
        inl_axes.plot(codes, curves["inl_lsb"], color=colour, linewidth=0.7, label=label)
    for sign in (1, -1):
        dnl_axes.axhline(sign * DNL_LIMIT, color="0.4", linestyle=":", linewidth=0.7)
    peak = max(abs(value) for name in ("median", "worst") for value in model[name]["dnl_lsb"])
    dnl_axes.set_ylim(-max(0.8, 1.2 * peak), max(0.8, 1.2 * peak))
    inl_peak = max(abs(value) for name in ("median", "worst") for value in model[name]["inl_lsb"])
    inl_axes.set_ylim(-1.6 * inl_peak, 1.6 * inl_peak)
    dnl_axes.set_ylabel("DNL (LSB)")
    inl_axes.set_ylabel("INL (LSB)")
    inl_axes.set_xlabel("code")
    inl_axes.set_xlim(min(codes), max(codes))
    inl_axes.legend(loc="lower left", ncol=2, frameon=False)
    dnl_axes.set_title(f"Model at {model['corner']}, {model['instances']} instances: DNL yield "
                       f"{model['dnl_yield_pct']:.1f} % (dotted: {DNL_LIMIT} LSB)")
    for axes in (dnl_axes, inl_axes):
        axes.grid(True, linewidth=0.3, color="0.85")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footer(figure, f"model, seed {model['seed']}, {shown(model['path'])}")
    save(figure, path)


def plot_spectrum(model, path):
    spectrum = model["spectrum"]
    frequencies = [value / 1e3 for value in spectrum["freq_hz"]]
    _, signal = spectrum_sndr(spectrum)
    floor = median(spectrum["power_dbfs"][1:])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequencies[1:], spectrum["power_dbfs"][1:], color="tab:blue", linewidth=0.5,
              label=f"instance {spectrum['instance']}, SNDR {spectrum['sndr_db']:.1f} dB")
    axes.plot(frequencies[signal], spectrum["power_dbfs"][signal], "v", color="tab:red", markersize=4,
              label=f"signal, {frequencies[signal]:.1f} kHz, {spectrum['power_dbfs'][signal]:.1f} dBFS")
    axes.set_xlim(0, spectrum["sample_rate_hz"] / 2e3)
    axes.set_ylim(min(floor - 30, -120), 10)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_title(f"Model at {model['corner']}, {spectrum['sample_rate_hz'] / 1e6:g} MS/s, "
                   f"{len(frequencies) * 2 - 2} samples: median SNDR {model['sndr_median_db']:.1f} dB "
                   f"over {model['instances']} instances")
    axes.grid(True, linewidth=0.3, color="0.85")
    axes.legend(loc="lower left", frameon=True, framealpha=0.9)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footer(figure, f"model, seed {model['seed']}, {shown(model['path'])}")
    save(figure, path)


def plot_current(power, path):
    figure, axes = plt.subplots(figsize=SIZE)
    values = [power["currents"][supply] for supply in SUPPLIES]
    bars = axes.bar(SUPPLIES, values, color=["tab:blue", "tab:orange", "tab:green"], width=0.55)
    axes.bar_label(bars, labels=[f"{value:.2f} uA" for value in values], padding=2, fontsize=7)
    axes.axhline(0, color="0.3", linewidth=0.6)
    axes.set_ylabel("current drawn from the pin (uA)")
    axes.set_ylim(min(0, min(values)) * 1.2 - 1, max(values) * 1.2)
    axes.set_title(f"Current at 1 MS/s, {power['corner']}: {power['total']:.1f} uA in all "
                   f"(limit {POWER_LIMIT_UA} uA), logic as kit cells")
    axes.grid(True, axis="y", linewidth=0.3, color="0.85")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footer(figure, f"power bench, {netlist_source(power)}, {shown(power['log'])}")
    save(figure, path)


def plot_timing(trace, code, path):
    release = rising_edges(trace, "RST_N")
    if not release:
        raise PlotError("trace: RST_N is never released")
    clock = [time for time in rising_edges(trace, "CLK") if time > release[0]]
    if len(clock) < 19:
        raise PlotError(f"trace: {len(clock)} rising CLK edges after release, expected at least 19")
    start, stop = release[0] - PERIOD_NS, clock[18]

    wires = ["CLK", "RST_N", "SMP", "RST", "CLKC", "CMP"]
    buses = {"B9..B0": driven_code, "DOUT": lambda state: int(state["DOUT"], 2)}
    rows = wires + list(buses) + ["EOC"]
    height = 0.6
    figure, axes = plt.subplots(figsize=SIZE)
    for row, name in enumerate(rows):
        base = len(rows) - 1 - row
        axes.text(start - 8, base + height / 2, name, ha="right", va="center", fontsize=6.5)
        if name in buses:
            for t0, t1, value in segments(trace, buses[name], start, stop):
                if value is None:
                    axes.plot([t0, t1], [base + height / 2] * 2, color="tab:gray", linewidth=0.8)
                    continue
                slant = min(2.5, (t1 - t0) / 4)
                xs = [t0, t0 + slant, t1 - slant, t1, t1 - slant, t0 + slant, t0]
                ys = [base + height / 2, base + height, base + height, base + height / 2, base, base,
                      base + height / 2]
                axes.plot(xs, ys, color="tab:blue", linewidth=0.7)
                label = f"{value:010b} ({value})" if name == "DOUT" and t1 - t0 > 200 else f"{value:03X}"
                axes.text((t0 + t1) / 2, base + height / 2, label, ha="center", va="center", fontsize=5)
        else:
            times, levels = [], []
            for t0, t1, value in segments(trace, lambda state, name=name: state[name], start, stop):
                times += [t0, t1]
                levels += [base + height * int(value)] * 2
            axes.plot(times, levels, color="black", linewidth=0.8)

    # cycle numbers on the rising edges
    labels = ["pre"] + [str(cycle) for cycle in range(16)] + ["0"]
    for time, label in zip(clock, labels):
        axes.axvline(time, color="0.88", linewidth=0.4, zorder=0)
        axes.text(time + PERIOD_NS / 2, len(rows) - 0.25, label, ha="center", va="bottom", fontsize=5.5)
    axes.set_xlim(start - 75, stop)
    axes.set_ylim(-0.2, len(rows) + 0.25)
    axes.set_yticks([])
    for side in ("left", "right", "top"):
        axes.spines[side].set_visible(False)
    axes.set_xlabel("time (ns)", labelpad=1)
    axes.set_title(f"One conversion, CMP answering for code {code:010b} ({code})", pad=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, "RTL in Icarus, zero delays: rtl/sar_ctrl.sv in tests/logic/tb_timing_diagram.sv. "
                   "B9..B0 and DOUT in hex, B9..B0 grey while the MSB drivers are off")
    save(figure, path)


def check_gds(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"GDS {path}: no such file")
    try:
        library = gdstk.read_gds(str(path))
    except (OSError, RuntimeError):
        raise PlotError(f"GDS {path}: not a GDSII file") from None
    if len(library.top_level()) != 1:
        raise PlotError(f"GDS {path}: {len(library.top_level())} top cells, expected one")


def plot_layout(gds, path):
    with tempfile.TemporaryDirectory() as folder, matplotlib.rc_context({"savefig.dpi": ARRAY_DPI}):
        drawn = pathlib.Path(folder) / "array.png"
        try:
            plot_array.main(str(gds), str(drawn))
        except SystemExit as error:
            raise PlotError(str(error)) from None
        finally:
            plt.close("all")
        quantize(drawn, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", required=True, help="model.json of the model bench")
    parser.add_argument("--values", required=True, help="spec/values.csv of the power bench's run")
    parser.add_argument("--power-log", help="run.log of the power bench (default: beside the values file)")
    parser.add_argument("--gds", required=True, help="drawn DAC array")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    parser.add_argument("--work", default="build/datasheet", help="folder for the logic trace")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    try:
        model = read_model(pathlib.Path(args.model))
        power = read_power(args.values, args.power_log)
        check_gds(args.gds)
        trace, code = run_logic(args.work)

        # Every input is read before the first PNG is written, so a bad input
        # never leaves a mix of old and new plots.
        out.mkdir(parents=True, exist_ok=True)
        plot_linearity(model, out / "datasheet_dnl_inl.png")
        plot_spectrum(model, out / "datasheet_spectrum.png")
        plot_current(power, out / "datasheet_current.png")
        plot_timing(trace, code, out / "datasheet_timing.png")
        plot_layout(args.gds, out / "datasheet_array.png")
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 2
    print(f"datasheet_plots: {', '.join(PLOTS)} in {out}")
    print(f"dnl_yield_pct = {model['dnl_yield_pct']:.6g}")
    print(f"sndr_median_db = {model['sndr_median_db']:.6g}")
    print(f"i_total_ua = {power['total']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
