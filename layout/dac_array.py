#!/usr/bin/env python3
"""Draws the split-capacitor DAC unit array as GDS (build/layout/dac_array.gds)."""

import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
from gen_dac_array import BRIDGE_UM, UNIT_UM  # noqa: E402

# SG13G2 layers (layer, datatype)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
MIM = (36, 0)
VMIM = (129, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TEXT = {METAL3: (30, 25), METAL5: (67, 25), TOPMETAL1: (126, 25)}

# Pitch cell
PLATE_MARGIN = 0.6      # Metal5 around MIM (MIM.c)
TOP_INSET = 0.35        # TopMetal1 inside MIM, as the kit's cmim cell
VMIM_SIZE = 0.42
VMIM_PITCH = 1.26
CHANNEL = 3.6           # bottom-plate trunks between columns
ROW_PITCH = 9.0
TRUNK_WIDTH = 0.3
TRUNK_PITCH = 0.72
STUB_LOW, STUB_HIGH = 0.45, 0.95   # Metal4 stub, above the MIM's lower edge
VIA_SIZE = 0.19
SPINE_HEIGHT = 2.0
TOP_RING_GAP = 11.5     # row 7 to the top dummy row, room for the spines
BUS_PITCH = 1.0
BUS_WIDTH = 0.5

COLUMN_PITCH = UNIT_UM + 2 * PLATE_MARGIN + CHANNEL
MSB_COLUMNS = range(0, 8)
FENCE_COLUMN = 8
LSB_COLUMNS = range(9, 12)
ROWS = range(0, 8)

BOTTOM_NETS = ["B9", "B8", "B7", "B6", "B5", "B4", "BX", "B3", "B2", "B1", "B0", "VREFN"]


def placement():
    """{(row, column): bottom net} of every active unit, and the bridge position."""
    units = {}

    # MSB bank, common-centroid in 8 x 8: C9 in the inner 6 x 6 around a centre
    # of C5, C4 and CX, C8 C7 and C6 on the outer ring
    for row in ROWS:
        for column in MSB_COLUMNS:
            inner = 1 <= row <= 6 and 1 <= column <= 6
            centre = 3 <= row <= 4 and 3 <= column <= 4
            if centre:
                units[row, column] = {(3, 3): "B5", (4, 4): "B5", (3, 4): "B4", (4, 3): "BX"}[row, column]
            elif inner:
                units[row, column] = "B9"
            else:
                edge = column if row in (0, 7) else row
                if edge in (0, 7):
                    units[row, column] = "B6"
                elif edge in (3, 4):
                    units[row, column] = "B7"
                else:
                    units[row, column] = "B8"

    # LSB bank: C3 in the inner rows, Cs at the fence above CREF, so the only
    # plate under its Metal5 edge is a fixed net
    for row in range(1, 7):
        units[row, 10] = "B3"
    units[3, 9] = units[4, 9] = "B3"
    for position in [(0, 9), (2, 9), (5, 9), (7, 11)]:
        units[position] = "B2"
    units[1, 9] = units[7, 10] = "B1"
    units[0, 10] = "B0"
    units[6, 9] = "VREFN"
    bridge = (7, 9)
    return units, bridge


def on_grid(value):
    """Rounded down to the 5 nm manufacturing grid."""
    return int(round(value * 1000)) // 5 * 5 / 1000


def origin(row, column):
    y = row * ROW_PITCH if row <= 7 else 7 * ROW_PITCH + TOP_RING_GAP
    return column * COLUMN_PITCH, y


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def capacitor(cell, x, y, side):
    """MIM with its Metal5 bottom plate, Vmim array and TopMetal1 top plate."""
    rect(cell, MIM, x, y, x + side, y + side)
    rect(cell, METAL5, x - PLATE_MARGIN, y - PLATE_MARGIN, x + side + PLATE_MARGIN, y + side + PLATE_MARGIN)
    rect(cell, TOPMETAL1, x + TOP_INSET, y + TOP_INSET, x + side - TOP_INSET, y + side - TOP_INSET)
    count = int((side - 2 * 0.77 - VMIM_SIZE) / VMIM_PITCH) + 1
    first = (side - (count - 1) * VMIM_PITCH - VMIM_SIZE) / 2
    for i in range(count):
        for j in range(count):
            vx, vy = x + first + i * VMIM_PITCH, y + first + j * VMIM_PITCH
            rect(cell, VMIM, vx, vy, vx + VMIM_SIZE, vy + VMIM_SIZE)


def via(cell, layer, x, y):
    half = VIA_SIZE / 2
    rect(cell, layer, x - half, y - half, x + half, y + half)


def stub(cell, x, y):
    """Bottom plate out to the channel on its left: Metal5 tab, Via4, Metal4 across the channel."""
    tab_x = x - PLATE_MARGIN - 0.6
    rect(cell, METAL5, tab_x, y + STUB_LOW - 0.05, x - PLATE_MARGIN, y + STUB_HIGH + 0.05)
    via(cell, VIA4, tab_x + 0.3, y + (STUB_LOW + STUB_HIGH) / 2)
    rect(cell, METAL4, x - PLATE_MARGIN - CHANNEL, y + STUB_LOW, tab_x + 0.45, y + STUB_HIGH)


def trunk_x(column, index):
    return column * COLUMN_PITCH - PLATE_MARGIN - CHANNEL + 0.45 + index * TRUNK_PITCH


def draw():
    units, bridge = placement()
    lib = gdstk.Library("plasar", unit=1e-6, precision=5e-9)
    top = lib.new_cell("dac_array")

    # active units and their stubs
    columns_nets = {}
    for (row, column), net in units.items():
        x, y = origin(row, column)
        capacitor(top, x, y, UNIT_UM)
        stub(top, x, y)
        columns_nets.setdefault(column, {}).setdefault(net, []).append(row)

    # bridge: PLUS (MIM) on VX, MINUS (Metal5) on VTOP through a stub that
    # crosses under the fence dummy to a TopVia1 landing beside column 7
    bx, by = origin(*bridge)
    offset = on_grid((BRIDGE_UM - UNIT_UM) / 2)
    capacitor(top, bx - offset, by - offset, BRIDGE_UM)
    tab_x = bx - offset - PLATE_MARGIN - 0.6
    rect(top, METAL5, tab_x, by + STUB_LOW - 0.05, bx - offset - PLATE_MARGIN, by + STUB_HIGH + 0.05)
    via(top, VIA4, tab_x + 0.3, by + (STUB_LOW + STUB_HIGH) / 2)
    landing_x = origin(0, 7)[0] + UNIT_UM + PLATE_MARGIN + 0.6
    rect(top, METAL4, landing_x, by + STUB_LOW, tab_x + 0.45, by + STUB_HIGH)
    rect(top, METAL5, landing_x - 0.1, by - 0.35, landing_x + 1.5, by + 1.75)
    via(top, VIA4, landing_x + 0.2, by + (STUB_LOW + STUB_HIGH) / 2)
    rect(top, TOPVIA1, landing_x + 0.7, by + 0.49, landing_x + 1.12, by + 0.91)
    rect(top, TOPMETAL1, origin(0, 7)[0] + UNIT_UM - TOP_INSET - 1.0, by - 0.2, landing_x + 1.54, by + 1.6)

    # trunks on Metal2 in each column's channel, as far below TopMetal1 as the
    # stack allows, down to the buses on Metal3
    bus_y = {net: -ROW_PITCH - PLATE_MARGIN - 1.5 - index * BUS_PITCH for index, net in enumerate(BOTTOM_NETS)}
    bus_span = {}
    for column, nets in sorted(columns_nets.items()):
        for index, net in enumerate(sorted(nets)):
            x = trunk_x(column, index)
            top_row = max(nets[net])
            y_top = origin(top_row, column)[1] + STUB_HIGH
            rect(top, METAL2, x, bus_y[net] - BUS_WIDTH / 2, x + TRUNK_WIDTH, y_top)
            for row in nets[net]:
                stub_y = origin(row, column)[1] + (STUB_LOW + STUB_HIGH) / 2
                via(top, VIA3, x + TRUNK_WIDTH / 2, stub_y)
                rect(top, METAL3, x - 0.05, stub_y - 0.2, x + TRUNK_WIDTH + 0.05, stub_y + 0.2)
                via(top, VIA2, x + TRUNK_WIDTH / 2, stub_y)
            via(top, VIA2, x + TRUNK_WIDTH / 2, bus_y[net])
            span = bus_span.setdefault(net, [x, x])
            span[0], span[1] = min(span[0], x), max(span[1], x + TRUNK_WIDTH)
    left = origin(0, -1)[0] - PLATE_MARGIN
    for net, (x0, x1) in bus_span.items():
        rect(top, METAL3, left, bus_y[net] - BUS_WIDTH / 2, x1 + 0.1, bus_y[net] + BUS_WIDTH / 2)
        top.add(gdstk.Label(net, (left + 0.3, bus_y[net]), layer=TEXT[METAL3][0], texttype=TEXT[METAL3][1]))

    # VTOP and VX on TopMetal1: one strip over each column, joined by a spine above row 7
    # The spine keeps 0.6 um from the MIM edges below it (MIM.e).
    spine_y = origin(7, 0)[1] + on_grid((UNIT_UM + BRIDGE_UM) / 2) + 0.7
    for columns, net in [(MSB_COLUMNS, "VTOP"), (LSB_COLUMNS, "VX")]:
        for column in columns:
            x = column * COLUMN_PITCH
            low_row = min(row for (row, c) in units if c == column)
            # the bridge's wider plate sets its column's strip, to avoid a notch
            left_widen = offset if bridge[1] == column else 0.0
            right_widen = BRIDGE_UM - UNIT_UM - offset if bridge[1] == column else 0.0
            rect(top, TOPMETAL1, x - left_widen + TOP_INSET, origin(low_row, column)[1] + TOP_INSET,
                 x + UNIT_UM + right_widen - TOP_INSET, spine_y + SPINE_HEIGHT)
        x0 = columns[0] * COLUMN_PITCH + TOP_INSET
        x1 = columns[-1] * COLUMN_PITCH + UNIT_UM - TOP_INSET
        rect(top, TOPMETAL1, x0, spine_y, x1, spine_y + SPINE_HEIGHT)
        top.add(gdstk.Label(net, ((x0 + x1) / 2, spine_y + 1.0), layer=TEXT[TOPMETAL1][0], texttype=TEXT[TOPMETAL1][1]))

    # dummies on VSS: the ring, the fence column and the free LSB positions
    dummies = set()
    for row in range(-1, 9):
        for column in range(-1, 13):
            ring = row in (-1, 8) or column in (-1, 12) or column == FENCE_COLUMN
            if ring or ((row, column) not in units and (row, column) != bridge):
                dummies.add((row, column))
    for row, column in dummies:
        x, y = origin(row, column)
        capacitor(top, x, y, UNIT_UM)

    # dummy plates joined on Metal5 and TopMetal1 to their neighbours
    for row, column in dummies:
        x, y = origin(row, column)
        if (row, column + 1) in dummies:
            nx = origin(row, column + 1)[0]
            rect(top, METAL5, x + UNIT_UM, y + 2.5, nx, y + 4.5)
            rect(top, TOPMETAL1, x + UNIT_UM - 1.0, y + 2.5, nx + 1.0, y + 4.5)
        if (row + 1, column) in dummies:
            ny = origin(row + 1, column)[1]
            rect(top, METAL5, x + 2.5, y + UNIT_UM, x + 4.5, ny)
            rect(top, TOPMETAL1, x + 2.5, y + UNIT_UM - 1.0, x + 4.5, ny + 1.0)

    # TopMetal1 ring to Metal5 ring, beside the lower left corner dummy
    x, y = origin(-1, -1)
    rect(top, METAL5, x - 4.0, y + 2.0, x, y + 5.0)
    rect(top, TOPMETAL1, x - 3.8, y + 2.2, x + 1.0, y + 4.8)
    for k in range(3):
        rect(top, TOPVIA1, x - 3.3 + k * 0.84, y + 3.29, x - 2.88 + k * 0.84, y + 3.71)
    top.add(gdstk.Label("VSS", (x - 2.0, y + 3.5), layer=TEXT[METAL5][0], texttype=TEXT[METAL5][1]))
    return lib


if __name__ == "__main__":
    target = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/dac_array.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    draw().write_gds(target)
