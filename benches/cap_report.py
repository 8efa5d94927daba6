#!/usr/bin/env python3
"""Capacitance report of dac_array at one corner, measured in ngspice."""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

CELL = "dac_array"
PORTS = ["VTOP", "VX", "B9", "B8", "B7", "B6", "B5", "B4", "B3", "B2", "B1", "B0", "BX", "VREFN", "VSS"]
MSB_BANK = ["B9", "B8", "B7", "B6", "B5", "B4", "BX"]
LSB_BANK = ["B3", "B2", "B1", "B0"]
FREQUENCY = 1e6


class ReportError(Exception):
    pass


# Netlist reading

def read_text(path, what):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"{what} {path}: no such file")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError:
        raise ReportError(f"{what} {path}: not a text file") from None
    if not text.strip():
        raise ReportError(f"{what} {path}: empty")
    if "\0" in text:
        raise ReportError(f"{what} {path}: holds NUL bytes, not a SPICE file")
    return text


def statements(text):
    """Logical lines with continuations joined and comment lines dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise ReportError("a continuation line opens the file")
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def node_words(words):
    """The words of an instance line before its first parameter."""
    for index, word in enumerate(words):
        if word.lower() == "params:":
            return words[:index]
        if "=" in word:
            return words[:index - 1] if word.startswith("=") else words[:index]
    return words


def subcircuit(text, name):
    """(ports, body statements) of the named subcircuit."""
    lines = statements(text)
    for start, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            break
    else:
        raise ReportError(f"the netlist has no subcircuit {name}")
    ports = node_words(words[2:])
    depth, body = 1, []
    for line in lines[start + 1:]:
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
            if depth == 0:
                return ports, body
        body.append(line)
    raise ReportError(f"subcircuit {name} has no .ends")


def check_ports(ports):
    upper = [port.upper() for port in ports]
    missing = [port for port in PORTS if port not in upper]
    if missing:
        raise ReportError(f"subcircuit {CELL} lacks the port(s) {' '.join(missing)}")
    extra = [port for port in ports if port.upper() not in PORTS]
    if extra:
        raise ReportError(f"subcircuit {CELL} has port(s) outside the report: {' '.join(extra)}")
    if len(set(upper)) != len(upper):
        raise ReportError(f"subcircuit {CELL} names a port twice")


def bridge_devices(body):
    """(instance name, parameters) of each cap_cmim between VX and VTOP."""
    found = []
    for line in body:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        nodes = node_words(words[1:])
        if len(nodes) == 3 and nodes[2].lower() == "cap_cmim" and {node.upper() for node in nodes[:2]} == {"VX", "VTOP"}:
            found.append((words[0], " ".join(words[1 + len(nodes):])))
    if not found:
        raise ReportError(f"subcircuit {CELL} has no cap_cmim between VX and VTOP (the bridge)")
    return found


def inner_nets(body, ports):
    """Nets of the body that are neither ports nor the global ground."""
    outside = {port.upper() for port in ports} | {"0", "GND"}
    found = set()
    for line in body:
        words = line.split()
        letter = words[0][0].lower()
        if letter == "x":
            nodes = node_words(words[1:])[:-1]
        elif letter in "crl":
            nodes = words[1:3]
        else:
            continue
        found |= {node for node in nodes if node.upper() not in outside}
    return sorted(found)


# Deck

def vector(excited, port):
    return f"c{excited}_{port}"


def write_deck(path, header, netlist, ports, bridges, corner):
    """One instance of the array for each excited port, and the bridge alone."""
    omega = 2 * math.pi * FREQUENCY
    lines = [f"* capacitance matrix of {CELL} at {corner}",
             f".include {header}", f".include {netlist}",
             # Extracted pieces can float, so give every node a path to ground
             # far above the reactance of an aF at 1 MHz.
             ".option rshunt=1e18", ""]
    expected = []
    for excited in range(len(PORTS)):
        nodes = [f"n{excited}_{PORTS.index(port.upper())}" for port in ports]
        lines.append(f"xarray{excited} {' '.join(nodes)} {CELL}")
        for port in range(len(PORTS)):
            drive = " ac 1" if port == excited else ""
            lines.append(f"v{excited}_{port} n{excited}_{port} 0 dc 0{drive}")
            expected.append(vector(excited, port))
    lines.append("")
    for index, (name, parameters) in enumerate(bridges):
        lines.append(f"* {name}")
        lines.append(f"xbridge{index} bp{index} bm{index} cap_cmim {parameters}")
        lines.append(f"vbp{index} bp{index} 0 dc 0 ac 1")
        lines.append(f"vbm{index} bm{index} 0 dc 0")
        expected.append(f"cs{index}")
    lines += ["", ".control", "set num_threads=1", "set numdgt=12",
              f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for excited in range(len(PORTS)):
        for port in range(len(PORTS)):
            lines.append(f"let {vector(excited, port)} = imag(i(v{excited}_{port})) / {omega!r} * 1e15")
    for index in range(len(bridges)):
        lines.append(f"let cs{index} = imag(i(vbm{index})) / {omega!r} * 1e15")
    lines += [f"print {name}" for name in expected]
    lines += [".endc", ".end", ""]
    pathlib.Path(path).write_text("\n".join(lines))
    return expected


def run_ngspice(ngspice, deck, log):
    try:
        done = subprocess.run([ngspice, "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    except FileNotFoundError:
        raise ReportError(f"{ngspice}: not found") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    errors = [line.strip() for line in text.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        raise ReportError(f"ngspice failed (exit {done.returncode}): {errors[0] if errors else 'no message'}; see {log}")

    # ngspice drops a line that it can't read with only a warning, so every
    # warning fails the report.
    warnings = [line.strip() for line in text.splitlines() if re.search(r"\bwarning\b", line, re.IGNORECASE)]
    if warnings:
        raise ReportError(f"ngspice warned: {warnings[0]}; see {log}")
    return text


def printed_values(text, expected, log):
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1).lower() in expected:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise ReportError(f"ngspice printed {line.strip()!r}, not a number") from None
    missing = [name for name in expected if name not in values]
    if missing:
        raise ReportError(f"ngspice did not print {len(missing)} current(s), first {missing[0]}; see {log}")
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise ReportError(f"ngspice printed a value that is not finite for {bad[0]}")
    return values


# Figures

def matrix(values):
    """Couplings between port pairs in fF, and each port's total capacitance."""
    count = len(PORTS)
    coupling, total = {}, {}
    for excited in range(count):
        total[PORTS[excited]] = -values[vector(excited, excited)]
        for port in range(excited + 1, count):
            forward, backward = values[vector(excited, port)], values[vector(port, excited)]
            if abs(forward - backward) > 1e-3 * max(abs(forward), abs(backward)) + 1e-4:
                raise ReportError(f"C({PORTS[excited]}, {PORTS[port]}) reads {forward:.6g} fF one way "
                                  f"and {backward:.6g} fF the other")
            coupling[frozenset((PORTS[excited], PORTS[port]))] = (forward + backward) / 2
    return coupling, total


def figures(coupling, total, cs):
    def c(first, second):
        return coupling[frozenset((first, second))]

    found = {f"cj_{net.lower()}_ff": c(net, "VTOP") for net in MSB_BANK}
    found |= {f"cj_{net.lower()}_ff": c(net, "VX") for net in LSB_BANK}
    found["cj_vrefn_ff"] = c("VREFN", "VX")
    cj_msb = sum(c(net, "VTOP") for net in MSB_BANK)
    cj_lsb = sum(c(net, "VX") for net in LSB_BANK) + c("VREFN", "VX")

    # Totals from each top plate's own source, so that capacitance to nets
    # outside the ports (such as a global ground) stays in Cp.
    cp_msb = total["VTOP"] - c("VX", "VTOP") - cj_msb
    cp_lsb = total["VX"] - c("VX", "VTOP") - cj_lsb
    c_tx = c("VX", "VTOP") - cs
    c_l = cj_lsb + cp_lsb

    found |= {
        "cj_msb_ff": cj_msb,
        "cj_lsb_ff": cj_lsb,
        "cs_ff": cs,
        "c_tx_ff": c_tx,
        "cp_msb_ff": cp_msb,
        "cp_lsb_ff": cp_lsb,
        "c_l_ff": c_l,
        "cs_target_ff": c_l / 15 - c_tx,
        "bridge_error_ff": cs + c_tx - c_l / 15,
        "c_top_lsb_max_ff": max(c("VTOP", net) for net in LSB_BANK),
        "c_top_rest_ff": total["VTOP"] - sum(c("VTOP", net) for net in PORTS if net != "VTOP"),
        "c_x_rest_ff": total["VX"] - sum(c("VX", net) for net in PORTS if net != "VX"),
    }
    return found


def write_matrix(path, coupling, total, corner):
    width = max(len(port) for port in PORTS) + 2
    lines = [f"# couplings between the ports of {CELL} in fF at {corner}, total on the diagonal",
             " " * width + "".join(f"{port:>12}" for port in PORTS)]
    for row in PORTS:
        cells = [total[row] if row == column else coupling[frozenset((row, column))] for column in PORTS]
        lines.append(f"{row:<{width}}" + "".join(f"{value:12.4f}" for value in cells))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def signoff_paths(args):
    """Header, netlist and run folder from the options, or else from signoff's variables."""
    paths = (args.header or os.environ.get("SIGNOFF_HEADER"), args.netlist or os.environ.get("SIGNOFF_NETLIST"),
             args.out or os.environ.get("SIGNOFF_DIR"))
    for value, what in zip(paths, ("--header", "--netlist", "--out")):
        if not value:
            raise ReportError(f"no {what} given and its SIGNOFF variable is not set")
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", help="models and corner (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help=f"netlist holding {CELL} (default $SIGNOFF_NETLIST)")
    parser.add_argument("--out", help="folder for the deck, log and matrix (default $SIGNOFF_DIR)")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)
    corner = os.environ.get("SIGNOFF_CORNER", "the header's corner")
    try:
        header, netlist, out = (pathlib.Path(value).resolve() for value in signoff_paths(args))
        read_text(header, "header")
        ports, body = subcircuit(read_text(netlist, "netlist"), CELL)
        check_ports(ports)
        bridges = bridge_devices(body)
        inner = inner_nets(body, ports)

        out.mkdir(parents=True, exist_ok=True)
        deck, log = out / "cap_report.sp", out / "cap_report.log"
        expected = write_deck(deck, header, netlist, ports, bridges, corner)
        values = printed_values(run_ngspice(args.ngspice, deck, log), expected, log)
        coupling, total = matrix(values)
        cs = sum(values[f"cs{index}"] for index in range(len(bridges)))
        found = figures(coupling, total, cs)
        write_matrix(out / "cap_matrix.txt", coupling, total, corner)
    except ReportError as error:
        print(f"cap_report: {error}", file=sys.stderr)
        return 2

    print(f"{CELL} at {corner}, bridge {' '.join(name for name, _ in bridges)}, matrix in {out / 'cap_matrix.txt'}")
    if inner:
        # A floating piece couples its neighbours in series, and a substrate
        # net left floating would read as C_TX, so we name them.
        listed = " ".join(inner[:5]) + (" ..." if len(inner) > 5 else "")
        print(f"{len(inner)} net(s) inside the array that are not ports: {listed}")
    for name, value in found.items():
        print(f"{name} = {0.0 if abs(value) < 5e-5 else value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
