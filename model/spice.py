"""ngspice runs of the project's decks at the corner that signoff gives."""

import concurrent.futures
import math
import os
import pathlib
import re
import statistics
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


class SimulationError(Exception):
    pass


def spiceinit(pdk_root=None):
    pdk_root = pathlib.Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    osdi = sorted((pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not osdi:
        raise SimulationError(f"no compiled device models (*.osdi) under {pdk_root}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    return "\n".join(lines) + "\n"


def bench_deck(deck, header, netlist):
    """The deck with its own copies of the project's cells replaced by the corner's netlist."""
    deck = pathlib.Path(deck)
    if not deck.is_file():
        raise SimulationError(f"deck {deck}: no such file")
    lines = deck.read_text().splitlines()
    body = [line for line in lines[1:] if not re.match(r"\s*\.include\s+\S*ip/", line, re.IGNORECASE)]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def run(name, text, folder, ngspice="ngspice"):
    """Run one deck in its own folder and return what it printed as a dict of floats."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    try:
        done = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=1800)
    except FileNotFoundError:
        raise SimulationError(f"{ngspice}: not found") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past 30 minutes") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    errors = [line.strip() for line in output.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        first = errors[0] if errors else "no message"
        raise SimulationError(f"{name}: ngspice failed (exit {done.returncode}): {first}; see {log}")
    return printed(output)


def printed(output):
    """Every 'name = value' line; a value that is no number reads as nan."""
    values = {}
    for line in output.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z]\w*)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            value = math.nan
        values[match.group(1).lower()] = value
    return values


def figures(values, names, what):
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"{what} did not print {', '.join(missing)}")
    garbled = [name for name in names if not math.isfinite(values[name])]
    if garbled:
        raise SimulationError(f"{what} printed {', '.join(garbled)} as no finite number")
    return {name: values[name] for name in names}


FRONT_END = {
    "comparator_noise_lsb": ("comp", "noise_lsb"),
    "sample_offset_lsb": ("sample_offset", "offset_lsb"),
    "memory_shift_high_lsb": ("memory", "shift_high_lsb"),
    "memory_shift_low_lsb": ("memory", "shift_low_lsb"),
    "memory_overdrive_high_lsb": ("memory", "overdrive_high_lsb"),
    "memory_overdrive_low_lsb": ("memory", "overdrive_low_lsb"),
    "front_offset_high_lsb": ("memory", "offset_high_lsb"),
    "front_offset_low_lsb": ("memory", "offset_low_lsb"),
}
MEMORY = tuple(name for name in FRONT_END if name.startswith("memory_"))
# The nominal comparator offset is taken where the comparator works: the
# memory deck's thresholds after a small trial (front_offset_*) hold the
# sampled input's offset and the comparator's together, on the converter's
# own front end. The comparator's part is their mean less the sample offset.
# The offset deck's nominal reading differed from it by up to 0.11 LSB at
# the slow corners (doc/model.rst), so that deck gives the sigma alone.
# The offset deck's own figure holds the pedestal left by the replica, whose
# mismatch belongs in the sigma.
OFFSET_SIGMA = ("offset", "offset_lsb")
DECKS = ROOT / "benches"


def comparator_offset(front):
    """The comparator's nominal offset in LSB: a decision keeps its trial bit
    once the held input reaches the DAC level less this offset.

    A threshold after a small trial lies at the code plus the front end's
    offset, which is minus the comparator's and the sample offset together.
    """
    in_situ = (front["front_offset_high_lsb"] + front["front_offset_low_lsb"]) / 2
    return -in_situ - front["sample_offset_lsb"]


# Each derived figure: the deck figures that it needs, and how it is made of them.
DERIVED = {
    "comparator_offset_lsb": (("front_offset_high_lsb", "front_offset_low_lsb", "sample_offset_lsb"),
                              comparator_offset),
}


def front_end(header, netlist, folder, ngspice="ngspice", wanted=tuple(FRONT_END) + tuple(DERIVED), decks=DECKS):
    """Comparator noise, offset and memory and the sampled input's offset, all in LSB at the converter input.

    Each deck runs once, however many of its figures are wanted.
    """
    folder = pathlib.Path(folder)
    unknown = [figure for figure in wanted if figure not in FRONT_END and figure not in DERIVED]
    if unknown:
        raise SimulationError(f"no deck gives {', '.join(unknown)}")
    needed = []
    for figure in wanted:
        for name in DERIVED[figure][0] if figure in DERIVED else (figure,):
            if name not in needed:
                needed.append(name)
    by_bench = {}
    for figure in needed:
        bench, name = FRONT_END[figure]
        by_bench.setdefault(bench, []).append((figure, name))
    found = {}
    for bench, pairs in by_bench.items():
        text = bench_deck(pathlib.Path(decks) / f"{bench}.sp", header, netlist)
        values = figures(run(bench, text, folder / bench, ngspice), [name for _, name in pairs], f"the {bench} deck")
        found.update({figure: values[name] for figure, name in pairs})
    for figure in wanted:
        if figure in DERIVED:
            found[figure] = DERIVED[figure][1](found)
    return found


# Sections of the kit's corner libraries that have a _mismatch twin, as
# signoff loads them for a mismatch sample. The comparator needs the first three.
MISMATCH_LIBRARIES = ("cornerMOSlv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerMOShv.lib", "cornerHBT.lib")
MISMATCH_NEEDED = MISMATCH_LIBRARIES[:3]


def mismatch_header(text, seed):
    """A corner's nominal header made into one fixed-seed mismatch sample, as signoff writes one."""
    lines, rewritten, seeded = [], set(), False
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and pathlib.PurePath(words[1]).name in MISMATCH_LIBRARIES:
            library, section = pathlib.PurePath(words[1]).name, words[2]
            if section.lower().endswith(("_mismatch", "_stat")):
                raise SimulationError(f"the header loads {library} section {section}, which is no nominal section")
            line = f"{words[0]} {words[1]} {section}_mismatch"
            rewritten.add(library)
        elif words and words[0].lower() in (".option", ".options") and any(
                word.lower().startswith("seed=") for word in words[1:]):
            line = " ".join([words[0]] + [f"seed={seed}" if word.lower().startswith("seed=") else word
                                          for word in words[1:]])
            seeded = True
        lines.append(line)
    missing = [library for library in MISMATCH_NEEDED if library not in rewritten]
    if missing:
        raise SimulationError(f"the header loads no section of {', '.join(missing)}, so it cannot draw mismatch")
    if not seeded:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def offset_sigma(header, netlist, folder, seeds, ngspice="ngspice", jobs=3, decks=DECKS):
    """Sigma of the comparator offset deck over fixed mismatch seeds, and its figure at each seed."""
    seeds = list(seeds)
    if len(seeds) < 2:
        raise SimulationError("a sigma needs at least two seeds")
    if jobs < 1:
        raise SimulationError("the offset runs need at least one at a time")
    header = pathlib.Path(header)
    if not header.is_file():
        raise SimulationError(f"header {header}: no such file")
    nominal = header.read_text()
    bench, name = OFFSET_SIGMA
    folder = pathlib.Path(folder)

    def sample(seed):
        place = folder / f"seed{seed:02d}"
        place.mkdir(parents=True, exist_ok=True)
        sample_header = place / "header.spice"
        sample_header.write_text(mismatch_header(nominal, seed))
        text = bench_deck(pathlib.Path(decks) / f"{bench}.sp", sample_header, netlist)
        return figures(run(bench, text, place, ngspice), [name], f"the {bench} deck at seed {seed}")[name]

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        values = list(pool.map(sample, seeds))
    return statistics.stdev(values), dict(zip(seeds, values))


def capacitance(header, instance, folder, ngspice="ngspice"):
    """Capacitance in fF of one two-terminal kit capacitor line (nodes a and b) at the corner."""
    omega = 2 * math.pi * 1e6
    text = "\n".join([
        "* capacitance of one device", f".include {header}", instance,
        "va a 0 dc 0 ac 1", "vb b 0 dc 0",
        ".control", "ac lin 1 1meg 1meg",
        f"let c_ff = imag(i(vb)) / {omega!r} * 1e15", "print c_ff", ".endc", ".end", ""])
    values = figures(run("capacitance", text, folder, ngspice), ["c_ff"], "the capacitance deck")
    return values["c_ff"]
