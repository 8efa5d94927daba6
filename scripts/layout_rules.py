#!/usr/bin/env python3
"""Measures SG13G2's latch-up rule LU.b and its wide-line spacing rules on drawn GDS files."""

import argparse
import math
import os
import pathlib
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db
import numpy

TIE_REACH_UM = 20.0
CIRCLE_POINTS = 512
SHOWN_PLACES = 5

# rule, metal, space, width above, run above (um)
SPACING_RULES = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
    *[(f"M{n}.{letter}", f"Metal{n}", space, width, run)
      for n in range(2, 6)
      for letter, space, width, run in (("e", 0.24, 0.39, 1.0), ("f", 0.6, 10.0, 10.0))],
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]

KIT_LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block", "IND.drawing"]
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]


class RuleError(Exception):
    pass


def counted(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


# Layer numbers from the kit

def kit_layers():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuleError("PDK_ROOT is not set, so the kit's layer numbers can't be read")
    tech = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    technology = tech / "sg13g2.lyt"
    layer_map = tech / "sg13g2.map"
    for path in (technology, layer_map):
        if not path.is_file():
            raise RuleError(f"kit file {path} is missing")

    try:
        properties_name = ElementTree.parse(technology).getroot().findtext("layer-properties_file")
    except ElementTree.ParseError as error:
        raise RuleError(f"{technology} can't be read: {error}")
    if not properties_name:
        raise RuleError(f"{technology} names no layer properties file")
    properties = tech / properties_name.strip()
    try:
        root = ElementTree.parse(properties).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"{properties} can't be read: {error}")

    layers = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        match = re.match(r"\s*(\d+)/(\d+)", source or "")
        if name and match:
            layers[name.strip()] = (int(match.group(1)), int(match.group(2)))

    # The map is the stream table of the metals, so it must agree with the properties.
    drawn_metals = {}
    for line in layer_map.read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[1].startswith("NET") and fields[2].isdigit() and fields[3].isdigit():
            drawn_metals[fields[0]] = (int(fields[2]), int(fields[3]))

    needed = KIT_LAYERS + [f"{metal}.drawing" for metal in METALS]
    missing = [name for name in needed if name not in layers]
    if missing:
        raise RuleError(f"{properties} has no layer {', '.join(missing)}")
    for metal in METALS:
        if metal not in drawn_metals:
            raise RuleError(f"{layer_map} has no drawn layer {metal}")
        if drawn_metals[metal] != layers[f"{metal}.drawing"]:
            raise RuleError(f"{metal} is {drawn_metals[metal]} in {layer_map} but {layers[metal + '.drawing']} in {properties}")
    return {name: layers[name] for name in needed}


# Reading a GDS

class Drawing:
    """The flattened top cell on a grid of half the file's database unit."""

    def __init__(self, path, layers):
        path = pathlib.Path(path)
        if not path.is_file():
            raise RuleError(f"{path}: no such file")
        if path.stat().st_size == 0:
            raise RuleError(f"{path}: the file is empty")
        layout = db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise RuleError(f"{path}: not a readable GDS ({str(error).splitlines()[0]})")

        tops = list(layout.top_cells())
        if not tops:
            raise RuleError(f"{path}: the GDS has no top cell")
        if len(tops) > 1:
            raise RuleError(f"{path}: {len(tops)} top cells ({', '.join(cell.name for cell in tops)}), so the block is ambiguous")
        top = tops[0]
        if all(top.begin_shapes_rec(index).at_end() for index in layout.layer_indexes()):
            raise RuleError(f"{path}: top cell {top.name} holds no shapes")

        # Half units keep half of every rule width on the grid.
        self.unit_um = layout.dbu / 2
        self.top_name = top.name
        self._scale = db.ICplxTrans(2.0)
        self._layout, self._top, self._layers = layout, top, layers

    def region(self, name):
        layer, datatype = self._layers[name]
        index = self._layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        region = db.Region(self._top.begin_shapes_rec(index)).transformed(self._scale)
        region.merge()
        return region

    def units(self, value_um):
        units = value_um / self.unit_um
        if abs(units - round(units)) > 1e-6:
            raise RuleError(f"{value_um} um is off the grid of {self.unit_um} um")
        return round(units)

    def um(self, point):
        return f"({point.x * self.unit_um:.3f}, {point.y * self.unit_um:.3f})"


# LU.b

def disk(radius):
    # Tangent polygon, so its flats lie at the radius and it overshoots by below 1 nm between them.
    outer = radius / math.cos(math.pi / CIRCLE_POINTS)
    return db.Polygon([
        db.Point(round(outer * math.cos((k + 0.5) * 2 * math.pi / CIRCLE_POINTS)),
                 round(outer * math.sin((k + 0.5) * 2 * math.pi / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ])


def latchup(drawing):
    activ = drawing.region("Activ.drawing")
    psd = drawing.region("pSD.drawing")
    wells = drawing.region("NWell.drawing") + drawing.region("PWell.block")

    # the kit's derivations
    n_plus = (activ - psd - drawing.region("nSD.block") - wells).merged()
    ties = ((activ & psd) - wells).merged()
    if n_plus.is_empty():
        return 0, ["no N+ area outside a well, nothing to measure"]

    reach = ties.minkowski_sum(disk(drawing.units(TIE_REACH_UM))) if not ties.is_empty() else db.Region()
    beyond = n_plus - reach.merged()
    failing = n_plus.interacting(beyond)
    lines = [f"{counted(n_plus.count(), 'N+ area')} outside a well, {counted(ties.count(), 'substrate tie')}"]
    for polygon in list(failing.each())[:SHOWN_PLACES]:
        far = beyond.interacting(db.Region(polygon)).bbox()
        lines.append(f"N+ area at {drawing.um(polygon.bbox().center())} has parts beyond {TIE_REACH_UM:g} um, up to {drawing.um(far.center())}")
    return failing.count(), lines


# Wide-line spacing

def polygon_edges(region):
    # KLayout orders hulls clockwise and holes anticlockwise, so the outside is on each edge's left.
    return numpy.array([(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y)
                        for polygon in region.each() for edge in polygon.each_edge()], dtype=numpy.int64).reshape(-1, 4)


def boundary_parts(wide_edges, metal_edges):
    """Parts of the wide region's edges that lie on the metal's own boundary."""
    parts = []
    mx1, my1, mx2, my2 = metal_edges.T
    for x1, y1, x2, y2 in wide_edges.tolist():
        dx, dy = x2 - x1, y2 - y1
        length2 = dx * dx + dy * dy
        same_line = ((dx * (my2 - my1) - dy * (mx2 - mx1) == 0)
                     & (dx * (my1 - y1) - dy * (mx1 - x1) == 0)
                     & (dx * (mx2 - mx1) + dy * (my2 - my1) > 0))
        starts = numpy.maximum(0, (mx1[same_line] - x1) * dx + (my1[same_line] - y1) * dy)
        ends = numpy.minimum(length2, (mx2[same_line] - x1) * dx + (my2[same_line] - y1) * dy)
        for start, end in zip(starts.tolist(), ends.tolist()):
            if end > start:
                parts.append((x1 + dx * start / length2, y1 + dy * start / length2,
                              x1 + dx * end / length2, y1 + dy * end / length2))
    return parts


def facing_gaps(sides, metal_edges, space, run):
    """Gaps narrower than space between a wide side and a metal edge facing it over more than run."""
    gaps = db.Region()
    mx1, my1, mx2, my2 = metal_edges.T.astype(float)
    for x1, y1, x2, y2 in sides:
        length = math.hypot(x2 - x1, y2 - y1)
        along = ((x2 - x1) / length, (y2 - y1) / length)
        outward = (-along[1], along[0])
        opposed = ((x2 - x1) * (my2 - my1) - (y2 - y1) * (mx2 - mx1) == 0) & ((x2 - x1) * (mx2 - mx1) + (y2 - y1) * (my2 - my1) < 0)
        distance = (mx1 - x1) * outward[0] + (my1 - y1) * outward[1]
        first = (mx1 - x1) * along[0] + (my1 - y1) * along[1]
        second = (mx2 - x1) * along[0] + (my2 - y1) * along[1]
        low = numpy.maximum(0.0, numpy.minimum(first, second))
        high = numpy.minimum(length, numpy.maximum(first, second))
        close = opposed & (distance > 0) & (distance < space - 1e-9) & (high - low > run + 1e-9)
        for gap, start, end in zip(distance[close].tolist(), low[close].tolist(), high[close].tolist()):
            corners = [(start, 0.0), (end, 0.0), (end, gap), (start, gap)]
            gaps.insert(db.Polygon([
                db.Point(round(x1 + a * along[0] + b * outward[0]), round(y1 + a * along[1] + b * outward[1]))
                for a, b in corners
            ]))
    return gaps.merged()


def wide_spacing(drawing, metal, space_um, width_um, run_um, excluded=None):
    lines_region = drawing.region(f"{metal}.drawing")
    if lines_region.is_empty():
        return 0, [f"no {metal}"]

    # Opening by half the width keeps exactly the parts wider than the width.
    candidates = lines_region - excluded if excluded is not None else lines_region
    half = drawing.units(width_um) // 2
    wide = candidates.sized(-half).sized(half).merged()
    if wide.is_empty():
        return 0, [f"no {metal} wider than {width_um:g} um"]

    metal_edges = polygon_edges(lines_region)
    sides = boundary_parts(polygon_edges(wide), metal_edges)
    gaps = facing_gaps(sides, metal_edges, drawing.units(space_um), drawing.units(run_um))
    lines = [f"{counted(wide.count(), metal + ' shape')} wider than {width_um:g} um"]
    for gap in list(gaps.each())[:SHOWN_PLACES]:
        box = gap.bbox()
        lines.append(f"space {min(box.width(), box.height()) * drawing.unit_um:.3f} um "
                     f"over {max(box.width(), box.height()) * drawing.unit_um:.3f} um at {drawing.um(box.center())}")
    return gaps.count(), lines


# Report

def measure(path, layers):
    drawing = Drawing(path, layers)
    results = [("LU.b", *latchup(drawing))]
    inductors = drawing.region("IND.drawing")
    for rule, metal, space, width, run in SPACING_RULES:
        # The kit leaves TopMetal2 inside inductor marks out of TM2.bR.
        excluded = inductors if metal == "TopMetal2" else None
        results.append((rule, *wide_spacing(drawing, metal, space, width, run, excluded)))
    return drawing.top_name, results


def netlist_cells(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RuleError(f"netlist {path}: no such file")
    names = {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", path.read_text(errors="replace"))}
    if not names:
        raise RuleError(f"netlist {path} defines no subcircuit")
    return names


def main(arguments):
    parser = argparse.ArgumentParser(prog="layout_rules.py", description=__doc__)
    parser.add_argument("--netlist", help="netlist whose subcircuits the GDS top cells must be")
    parser.add_argument("gds", nargs="+", help="drawn GDS, top cell flattened")
    options = parser.parse_args(arguments)
    try:
        layers = kit_layers()
        reports = [(path, *measure(path, layers)) for path in options.gds]
        if options.netlist:
            # A GDS of another block would give figures that are not this circuit's.
            cells = netlist_cells(options.netlist)
            for path, top, _ in reports:
                if top.lower() not in cells:
                    raise RuleError(f"{path}: top cell {top} is no subcircuit of {options.netlist}")
    except RuleError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1

    total = 0
    for path, top, results in reports:
        for rule, count, notes in results:
            print(f"{path} ({top}) {rule}: {counted(count, 'violation')}, {notes[0]}")
            for note in notes[1:]:
                print(f"    {note}")
            total += count
    print(f"violations = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
