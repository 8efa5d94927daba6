#!/usr/bin/env python3
"""Draws the DAC unit array of Plasar into build/layout/dac_array.gds."""

import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
from gen_dac_array import BANKS, BRIDGE_UM, UNIT_UM  # noqa: E402

# SG13G2 layers (layer, datatype)
METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
MIM, VMIM, TOPVIA1, TOPMETAL1 = (36, 0), (129, 0), (125, 0), (126, 0)
PIN, TEXT = 2, 25

# Floorplan, top row first: digits are C9..C0, X is CX, R is CREF, S the
# bridge Cs, and a dot is a dummy with both plates on VSS. The outer ring,
# the fence column (the tenth) and the spare LSB positions are dummies.
FLOORPLAN = """
. . . . . . . . . . . . . .
. 6 7 8 8 8 8 7 6 . . . . .
. 8 9 9 9 9 9 9 8 . S . . .
. 8 9 9 9 9 9 9 8 . R 2 1 .
. 7 9 9 4 5 9 9 7 . 3 3 2 .
. 7 9 9 5 X 9 9 7 . 3 3 0 .
. 8 9 9 9 9 9 9 8 . 3 3 2 .
. 8 9 9 9 9 9 9 8 . 3 3 1 .
. 6 7 8 8 8 8 7 6 . . 2 . .
. . . . . . . . . . . . . .
"""
FENCE = 9
LINE_COLUMNS = (0, FENCE, 13)   # dummy columns under one grounded TopMetal1 line

# Gaps between columns: a top-plate strap on TopMetal1, or a bottom-plate
# channel on Metal3 under a grounded Metal5 shield. Gap g lies right of column g.
STRAPS = {0: "VTOP", 2: "VTOP", 4: "VTOP", 6: "VTOP", 8: "VTOP", 10: "VX", 12: "VX"}
CHANNELS = (1, 3, 5, 7, 9, 11)

# Geometry in nm
UNIT = round(UNIT_UM * 1000)
MARGIN = 600            # Metal5 around MIM (MIM.c)
PLATE = UNIT + 2 * MARGIN
GAP = 3600
PITCH = PLATE + GAP
STRAP_WIDTH = 1800
TONGUE_WIDTH = 2000
STUB_OFFSET = 1000      # stub above or below the unit's centre
VIA_SIZE = 190
VIA_PAD = 290
VIA4_REACH = 400        # Via4 centre beyond the plate edge, 0.905 um from MIM
SHIELD_SPACE = 795      # plate edge to shield, past the stub and its spacing
TRACK_PITCH = 500
TRACK_WIDTH = 200
TIE_REACH = 1000        # TopVia1 of a dummy tie beyond its plate
BUS_PITCH = 900
BUS_WIDTH = 400
BUS_CLEARANCE = 3000    # below the ring; the straps end more than Magic's 8 um halo above
BAR_HEIGHT = 3000

# A unit beside the dummies misses the fringe of a neighbour's top plate onto
# its bottom plate. The straps beside the ring columns and the fence sit 40 nm
# nearer their units, and a unit below or above a dummy gets a TopMetal1 stub
# off its strap, both sized on the extraction so that every unit of the MSB
# bank carries the same coupling (doc/layout.rst).
EDGE_SHIFT = 40
EDGE_STUB = 1175
EDGE_STUB_SPACE = 1270

TOKENS = {str(bit): f"C{bit}" for bit in range(10)} | {"X": "CX", "R": "CREF"}
BANK_NETS = {bank: (plate, bottom) for bank, plate, bottom, _ in BANKS}
BOTTOM_NETS = ["B9", "B8", "B7", "B6", "B5", "B4", "BX", "B3", "B2", "B1", "B0", "VREFN"]


def floorplan():
    """{(column, row): token}, row 0 at the bottom of the dummy ring."""
    lines = [line.split() for line in FLOORPLAN.strip().splitlines()]
    return {(column, row): token for row, words in enumerate(reversed(lines)) for column, token in enumerate(words)}


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1) / 1000, min(y0, y1) / 1000), (max(x0, x1) / 1000, max(y0, y1) / 1000),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, side):
    rect(cell, layer, x - side // 2, y - side // 2, x + side // 2, y + side // 2)


def label(cell, layer, net, x0, y0, x1, y1):
    rect(cell, (layer[0], PIN), x0, y0, x1, y1)
    cell.add(gdstk.Label(net, ((x0 + x1) / 2000, (y0 + y1) / 2000), layer=layer[0], texttype=TEXT))


def centre(column, row):
    return column * PITCH + PLATE // 2, row * PITCH + PLATE // 2


def extent(side):
    """MIM below and above the centre, on the 5 nm grid: an odd side sits 2.5 nm off centre."""
    low = side // 2 // 5 * 5
    return low, side - low


def capacitor(cell, x, y, side):
    """The kit's cmim cell of side nm about (x, y): MIM, Metal5, Vmim array and TopMetal1."""
    low, high = extent(side)
    rect(cell, MIM, x - low, y - low, x + high, y + high)
    rect(cell, METAL5, x - low - MARGIN, y - low - MARGIN, x + high + MARGIN, y + high + MARGIN)
    # Vmim as the PCell places it: 0.42 um squares 0.84 um apart, 0.36 um inside MIM, centred on the grid
    count = (side - 720 + 840) // 1260
    offset = (side - (count * 1260 - 840 + 720)) // 2 // 5 * 5
    first = -low + 360 + offset
    for i in range(count):
        for j in range(count):
            rect(cell, VMIM, x + first + i * 1260, y + first + j * 1260, x + first + i * 1260 + 420, y + first + j * 1260 + 420)
    inset = 360 - 420 + offset
    rect(cell, TOPMETAL1, x - low + inset, y - low + inset, x + high - inset, y + high - inset)
    return low - inset, high - inset


def draw(bridge_um):
    plan = floorplan()
    columns = 1 + max(column for column, _ in plan)
    rows = 1 + max(row for _, row in plan)
    bridge = round(bridge_um * 1000)
    lib = gdstk.Library("plasar", unit=1e-6, precision=1e-9)
    top = lib.new_cell("dac_array")
    height = (rows - 1) * PITCH + PLATE

    def gap_left(gap):
        return gap * PITCH + PLATE

    def gap_centre(gap):
        return gap_left(gap) + GAP // 2

    def strap_centre(gap):
        if gap in LINE_COLUMNS:
            return gap_centre(gap) + EDGE_SHIFT
        if gap + 1 in LINE_COLUMNS:
            return gap_centre(gap) - EDGE_SHIFT
        return gap_centre(gap)

    # grounded Metal5 shields over the channels; the one beside the bridge
    # leaves room for its wider plate
    wide = max(0, extent(bridge)[0] - UNIT // 2)
    shields = {}
    for gap in CHANNELS:
        left, right = gap_left(gap) + SHIELD_SPACE, gap_left(gap) + GAP - SHIELD_SPACE
        if any(plan[gap + 1, row] == "S" for row in range(rows)):
            right -= wide
        shields[gap] = (left, right)
        rect(top, METAL5, left, 0, right, height)

    # units, their tongues to the strap and their stubs to the channel
    tracks = {}
    for (column, row), token in sorted(plan.items()):
        if token == ".":
            continue
        x, y = centre(column, row)
        if token == "S":
            plate_net, bottom_net, side = "VX", "VTOP", bridge
        else:
            (plate_net, bottom_net), side = BANK_NETS[TOKENS[token]], UNIT
        plate_low, plate_high = capacitor(top, x, y, side)
        low, high = extent(side)
        strap = column - 1 if column - 1 in STRAPS else column
        channel = column if strap == column - 1 else column - 1
        assert STRAPS[strap] == plate_net and channel in CHANNELS, (column, row)

        toward = 1 if strap == column else -1
        rect(top, TOPMETAL1, x + (plate_high - 100 if toward == 1 else 100 - plate_low), y - TONGUE_WIDTH // 2,
             strap_centre(strap), y + TONGUE_WIDTH // 2)
        for step in (-1, 1):
            if EDGE_STUB and plan[column, row + step] == ".":
                near = y + step * (UNIT // 2 + MARGIN + EDGE_STUB_SPACE)
                strap_edge = strap_centre(strap) - toward * STRAP_WIDTH // 2
                rect(top, TOPMETAL1, strap_centre(strap), near, strap_edge - toward * EDGE_STUB, near + step * 1640)

        # The stub sits above the centre when the channel is on the right and
        # below it when on the left, so a channel's two columns never meet.
        away = 1 if channel == column else -1
        edge = x + (high if away == 1 else -low) + away * MARGIN
        stub_y = y + away * STUB_OFFSET
        rect(top, METAL5, edge - away * 100, stub_y - VIA_PAD // 2, edge + away * (VIA4_REACH + VIA_PAD // 2), stub_y + VIA_PAD // 2)
        square(top, VIA4, edge + away * VIA4_REACH, stub_y, VIA_SIZE)
        tracks.setdefault((channel, bottom_net), []).append((edge + away * VIA4_REACH, stub_y))

    # tracks on Metal3 under the shields, one for each net of a channel
    track_x = {}
    for gap in CHANNELS:
        nets = sorted({net for channel, net in tracks if channel == gap}, key=lambda net: (net == "VTOP", net))
        left, right = shields[gap]
        for index, net in enumerate(nets):
            track_x[gap, net] = left + 255 + index * TRACK_PITCH
            assert track_x[gap, net] + VIA_PAD // 2 <= right, f"channel {gap} holds {len(nets)} tracks"
    bus_y = {net: -BUS_CLEARANCE - index * BUS_PITCH for index, net in enumerate(BOTTOM_NETS)}
    spans = {}
    for (gap, net), stubs in tracks.items():
        tx = track_x[gap, net]
        for via_x, stub_y in stubs:
            rect(top, METAL4, via_x, stub_y - VIA_PAD // 2, tx, stub_y + VIA_PAD // 2)
            rect(top, METAL4, via_x - VIA_PAD // 2, stub_y - VIA_PAD // 2, via_x + VIA_PAD // 2, stub_y + VIA_PAD // 2)
            rect(top, METAL4, tx - VIA_PAD // 2, stub_y - VIA_PAD // 2, tx + VIA_PAD // 2, stub_y + VIA_PAD // 2)
            square(top, VIA3, tx, stub_y, VIA_SIZE)
            square(top, METAL3, tx, stub_y, VIA_PAD)
        if net == "VTOP":
            continue
        high = max(stub_y for _, stub_y in stubs)
        rect(top, METAL3, tx - TRACK_WIDTH // 2, bus_y[net] - VIA_PAD // 2, tx + TRACK_WIDTH // 2, high)
        square(top, METAL3, tx, bus_y[net], VIA_PAD)
        square(top, VIA2, tx, bus_y[net], VIA_SIZE)
        low, high = spans.get(net, (tx, tx))
        spans[net] = (min(low, tx), max(high, tx))

    # buses on Metal2 below the ring, labelled at their left end
    start = -2000
    for net, (low, high) in spans.items():
        y = bus_y[net]
        rect(top, METAL2, start, y - BUS_WIDTH // 2, high + VIA_PAD // 2, y + BUS_WIDTH // 2)
        label(top, METAL2, net, start, y - BUS_WIDTH // 2, start + 1000, y + BUS_WIDTH // 2)

    # dummies: plates, Metal5 joints to the shields and ring, ties of TopMetal1 to Metal5
    dummy = {position for position, token in plan.items() if token == "."}
    for column, row in sorted(dummy):
        x, y = centre(column, row)
        capacitor(top, x, y, UNIT)
        for step in (-1, 1):
            neighbour = (column + step, row)
            gap = column if step == 1 else column - 1
            ring_row = row in (0, rows - 1)
            if neighbour in dummy and (ring_row or gap in CHANNELS):
                rect(top, METAL5, x, y - 1500, x + step * (PLATE // 2 + GAP), y + 1500)
            elif gap in CHANNELS:
                rect(top, METAL5, x, y - 1500, shields[gap][0 if step == 1 else 1], y + 1500)
        if (column, row + 1) in dummy:
            rect(top, METAL5, x - 1500, y, x + 1500, y + PITCH)
            if column not in LINE_COLUMNS:
                rect(top, TOPMETAL1, x - 1500, y, x + 1500, y + PITCH)
        outward = -1 if row == 0 else 1 if row == rows - 1 else 0
        if outward and (column not in LINE_COLUMNS or row == 0):
            tie_y = y + outward * (PLATE // 2 + TIE_REACH)
            rect(top, METAL5, x - 750, y, x + 750, tie_y + outward * 500)
            square(top, TOPVIA1, x, tie_y, 420)
            rect(top, TOPMETAL1, x - 850, y, x + 850, tie_y + outward * 700)

    # grounded TopMetal1 lines over the ring columns and the fence
    bar_y = height + TIE_REACH + 700 + 1800
    for column in LINE_COLUMNS:
        x, _ = centre(column, 0)
        low = centre(column, 0)[1]
        high = bar_y + BAR_HEIGHT if column == FENCE else centre(column, rows - 1)[1]
        rect(top, TOPMETAL1, x - UNIT // 2 + 350, low, x + UNIT // 2 - 350, high)
    fence_x = centre(FENCE, 0)[0]
    label(top, TOPMETAL1, "VSS", fence_x - 2000, bar_y, fence_x + 2000, bar_y + BAR_HEIGHT)

    # straps, and a bar for each top plate above the ring
    for net in ("VTOP", "VX"):
        gaps = [gap for gap, strap_net in STRAPS.items() if strap_net == net]
        for gap in gaps:
            lowest = min(row for (column, row), token in plan.items() if token != "." and column in (gap, gap + 1))
            start = lowest * PITCH - EDGE_STUB_SPACE - 1640
            rect(top, TOPMETAL1, strap_centre(gap) - STRAP_WIDTH // 2, start, strap_centre(gap) + STRAP_WIDTH // 2, bar_y)
        x0, x1 = strap_centre(min(gaps)) - STRAP_WIDTH // 2, strap_centre(max(gaps)) + STRAP_WIDTH // 2
        rect(top, TOPMETAL1, x0, bar_y, x1, bar_y + BAR_HEIGHT)
        middle = (x0 + x1) // 2
        label(top, TOPMETAL1, net, middle - 2000, bar_y, middle + 2000, bar_y + BAR_HEIGHT)

    # the bridge's bottom plate: its track climbs the fence channel above the
    # ring and crosses under the fence to the last VTOP strap
    (gap, _), stubs = next((key, value) for key, value in tracks.items() if key[1] == "VTOP")
    tx = track_x[gap, "VTOP"]
    route_y = height + 2500
    rect(top, METAL3, tx - 150, stubs[0][1], tx + 150, route_y + 150)
    landing = strap_centre(FENCE - 1)
    rect(top, METAL3, landing - 250, route_y - 150, tx + 150, route_y + 150)
    square(top, METAL3, landing, route_y, 500)
    square(top, VIA3, landing, route_y, VIA_SIZE)
    square(top, METAL4, landing, route_y, 500)
    square(top, VIA4, landing, route_y, VIA_SIZE)
    square(top, METAL5, landing, route_y, 1000)
    square(top, TOPVIA1, landing, route_y, 420)
    return lib


if __name__ == "__main__":
    target = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/dac_array.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    draw(BRIDGE_UM).write_gds(target)
