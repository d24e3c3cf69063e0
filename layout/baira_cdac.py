#!/usr/bin/env python3
"""Draw baira_cdac, both capacitor arrays in one common-centroid layout."""

import argparse
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# kit layers (layer, datatype); text on datatype 25, pins on 2
METAL3, VIA3, METAL4, VIA4, METAL5 = (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
MIM, VMIM, TOPVIA1, TOPMETAL1 = (36, 0), (129, 0), (125, 0), (126, 0)
TOPVIA2, TOPMETAL2 = (133, 0), (134, 0)

# unit as the cmim PCell draws w = l = 2.53u
SIDE = 2.53
PLATE_ENCLOSURE = 0.6
VMIM_SIZE, VMIM_ORIGINS = 0.42, (0.425, 1.685)
TOP_PLATE = (0.005, 2.525)

PITCH = 4.65
COLUMNS = ROWS = 32
KINDS = "NPPN"
# columns of one kind sit closer and unlike ones farther apart, at the same mean pitch,
# to weaken the coupling of facing TOPP and TOPN plates
LIKE_PITCH, UNLIKE_PITCH = 4.2, 5.1
CENTRE = SIDE / 2

STRAP = 1.64
TRACK_WIDTH, TRACK_PITCH, PAD = 0.2, 0.7, 0.4
VIA_SIZE, VIA_SPACE = 0.19, 0.22
TRUNK_WIDTH, TRUNK_PITCH = 0.45, 0.7
TOPVIA2_SIZE, FINGER = 0.9, 2.0
TOP_BUS = 4.0
TOPVIA1_SIZE = 0.42

GROUPS = ["8", "7", "6", "5", "4", "3", "2", "1", "0", "D"]
UNITS = {"8": 256, "7": 128, "6": 64, "5": 32, "4": 16, "3": 8, "2": 4, "1": 2, "0": 1, "D": 1}
ROW_GROUPS = ["8", "7", "6", "5", "small"]
# tracks from the plate's edge inwards; of all 120 orders this one gave the most even extracted weights
TRACK_ORDER = ["8", "6", "5", "7", "small"]
LEFT_GROUPS = ["8", "6", "4", "2", "0"]
RIGHT_GROUPS = ["7", "5", "3", "1", "D"]


def rect(cell, layer, x1, y1, x2, y2):
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))


def pin(cell, layer, name, x1, y1, x2, y2):
    rect(cell, layer, x1, y1, x2, y2)
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=2))
    cell.add(gdstk.Label(name, ((x1 + x2) / 2, (y1 + y2) / 2), layer=layer[0], texttype=25))


def column_x(column):
    if column < 0:
        return -UNLIKE_PITCH
    if column >= COLUMNS:
        return column_x(COLUMNS - 1) + UNLIKE_PITCH
    block, place = divmod(column, 4)
    return block * 4 * PITCH + (0, UNLIKE_PITCH, UNLIKE_PITCH + LIKE_PITCH, 2 * UNLIKE_PITCH + LIKE_PITCH)[place]


def origin(column, row):
    return column_x(column), row * PITCH


def trailing_zeros(value):
    return (value & -value).bit_length() - 1


def p_columns():
    return [column for column in range(COLUMNS) if KINDS[column % 4] == "P"]


def placement():
    """Map every P site (column, row) to its group.

    Each row holds 8, 4, 2 and 1 units of groups 8 to 5 and one unit of a small
    group, spread by the trailing zeros of a rotated slot number. Row 31 - r is
    row r turned by 180 degrees, so every group is point-symmetric about the
    centre, and the pair of sites next to the centre holds BP0 and BPD.
    """
    columns = p_columns()
    slots = len(columns)
    sites = {}
    for row in range(ROWS // 2):
        shift = (5 * row + 13) % slots
        if row == ROWS // 2 - 1:
            small = ("0", "D")
        else:
            group = "4321"[trailing_zeros(row + 1)]
            small = (group, group)
        for slot in range(slots):
            group = ROW_GROUPS[trailing_zeros((slot + shift) % slots + 1)]
            own, mirror = small if group == "small" else (group, group)
            sites[columns[slot], row] = own
            sites[columns[slots - 1 - slot], ROWS - 1 - row] = mirror
    return sites


def track_offset(row, group):
    index = TRACK_ORDER.index(group if group in ROW_GROUPS else "small")
    offset = (index - 2) * TRACK_PITCH
    return offset if row < ROWS // 2 else -offset


def unit(cell, x, y):
    rect(cell, MIM, x, y, x + SIDE, y + SIDE)
    rect(cell, METAL5, x - PLATE_ENCLOSURE, y - PLATE_ENCLOSURE,
         x + SIDE + PLATE_ENCLOSURE, y + SIDE + PLATE_ENCLOSURE)
    for via_x in VMIM_ORIGINS:
        for via_y in VMIM_ORIGINS:
            rect(cell, VMIM, x + via_x, y + via_y, x + via_x + VMIM_SIZE, y + via_y + VMIM_SIZE)
    rect(cell, TOPMETAL1, x + TOP_PLATE[0], y + TOP_PLATE[0], x + TOP_PLATE[1], y + TOP_PLATE[1])


def via_pair(cell, layer, x_centre, y_centre):
    for side in (-1, 1):
        x = x_centre + side * (VIA_SIZE + VIA_SPACE) / 2
        rect(cell, layer, x - VIA_SIZE / 2, y_centre - VIA_SIZE / 2, x + VIA_SIZE / 2, y_centre + VIA_SIZE / 2)


def square(cell, layer, size, x_centre, y_centre):
    rect(cell, layer, x_centre - size / 2, y_centre - size / 2, x_centre + size / 2, y_centre + size / 2)


def draw(sites):
    cell = gdstk.Cell("baira_cdac")
    low, high = origin(-1, -1), origin(COLUMNS, ROWS)
    band = PLATE_ENCLOSURE
    top_row_y = origin(0, ROWS - 1)[1]

    # active units and top-plate straps
    for column in range(COLUMNS):
        x, _ = origin(column, 0)
        for row in range(ROWS):
            unit(cell, *origin(column, row))
        rect(cell, TOPMETAL1, x + CENTRE - STRAP / 2, CENTRE, x + CENTRE + STRAP / 2, top_row_y + CENTRE)

    # dummy ring, both plates on VSS
    ring = [(column, row) for column in range(-1, COLUMNS + 1) for row in (-1, ROWS)]
    ring += [(column, row) for column in (-1, COLUMNS) for row in range(ROWS)]
    for site in ring:
        unit(cell, *origin(*site))
    for start, end in (((-1, -1), (COLUMNS, -1)), ((-1, ROWS), (COLUMNS, ROWS)),
                       ((-1, -1), (-1, ROWS)), ((COLUMNS, -1), (COLUMNS, ROWS))):
        (x1, y1), (x2, y2) = origin(*start), origin(*end)
        rect(cell, METAL5, x1 - band, y1 - band, x2 + SIDE + band, y2 + SIDE + band)
        rect(cell, TOPMETAL1, x1 + CENTRE - STRAP / 2, y1 + CENTRE - STRAP / 2,
             x2 + CENTRE + STRAP / 2, y2 + CENTRE + STRAP / 2)
    for column in range(-1, COLUMNS):
        for row in (-1, ROWS):
            x, y = origin(column, row)
            square(cell, TOPVIA1, TOPVIA1_SIZE, (x + SIDE + column_x(column + 1)) / 2, y + CENTRE)
    for row in range(-1, ROWS):
        for column in (-1, COLUMNS):
            x, y = origin(column, row)
            square(cell, TOPVIA1, TOPVIA1_SIZE, x + CENTRE, y + (PITCH + SIDE) / 2)
    pin(cell, METAL5, "VSS", low[0] - band, low[1] - band, low[0] + SIDE + band, low[1] + SIDE + band)

    # top-plate combs leave over the ring on TopMetal2, TOPP up and TOPN down
    for kind, row, ring_row in (("P", ROWS - 1, ROWS), ("N", 0, -1)):
        columns = [column for column in range(COLUMNS) if KINDS[column % 4] == kind]
        bus_y = origin(0, ring_row)[1] + CENTRE
        for column in columns:
            x, y = origin(column, row)
            square(cell, TOPVIA2, TOPVIA2_SIZE, x + CENTRE, y + CENTRE)
            rect(cell, TOPMETAL2, x + CENTRE - FINGER / 2, y + CENTRE, x + CENTRE + FINGER / 2, bus_y)
            square(cell, TOPMETAL2, FINGER, x + CENTRE, y + CENTRE)
        x1 = origin(columns[0], 0)[0] + CENTRE - FINGER / 2
        x2 = origin(columns[-1], 0)[0] + CENTRE + FINGER / 2
        pin(cell, TOPMETAL2, "TOP" + kind, x1, bus_y - TOP_BUS / 2, x2, bus_y + TOP_BUS / 2)

    # n bottom plates, one Metal5 strip a column, joined on Metal4 under the ring
    bn_y = low[1] + CENTRE
    n_columns = [column for column in range(COLUMNS) if KINDS[column % 4] == "N"]
    for column in n_columns:
        x, _ = origin(column, 0)
        rect(cell, METAL5, x - band, -band - 0.5, x + SIDE + band, top_row_y + SIDE + band)
        via_pair(cell, VIA4, x + CENTRE, -band - 0.25)
        rect(cell, METAL4, x + CENTRE - 0.5, bn_y, x + CENTRE + 0.5, -band - 0.05)
    x1 = origin(n_columns[0], 0)[0] + CENTRE - 0.5
    x2 = origin(n_columns[-1], 0)[0] + CENTRE + 0.5
    pin(cell, METAL4, "BN", x1, bn_y - 0.5, x2, bn_y + 0.5)

    # p bottom plates: a Metal3 track a group under each row of plates, Metal4 trunks under the ring's sides
    trunk_x = {}
    for groups, ring_column in ((LEFT_GROUPS, -1), (RIGHT_GROUPS, COLUMNS)):
        centre = origin(ring_column, 0)[0] + CENTRE
        for index, group in enumerate(groups):
            trunk_x[group] = centre + (index - (len(groups) - 1) / 2) * TRUNK_PITCH
    ends = {}
    for (column, row), group in sites.items():
        x, y = origin(column, row)
        track_y = y + CENTRE + track_offset(row, group)
        via_pair(cell, VIA4, x + CENTRE, track_y)
        rect(cell, METAL4, x + CENTRE - PAD, track_y - PAD / 2, x + CENTRE + PAD, track_y + PAD / 2)
        via_pair(cell, VIA3, x + CENTRE, track_y)
        end = x + CENTRE + (PAD if group in LEFT_GROUPS else -PAD)
        reach = ends.get((row, group), end)
        ends[row, group] = max(reach, end) if group in LEFT_GROUPS else min(reach, end)
    for (row, group), end in ends.items():
        track_y = origin(0, row)[1] + CENTRE + track_offset(row, group)
        trunk = trunk_x[group] + (-TRUNK_WIDTH / 2 if group in LEFT_GROUPS else TRUNK_WIDTH / 2)
        rect(cell, METAL3, trunk, track_y - TRACK_WIDTH / 2, end, track_y + TRACK_WIDTH / 2)
        square(cell, VIA3, VIA_SIZE, trunk_x[group], track_y)
    for group, x in trunk_x.items():
        rows = [origin(0, row)[1] + CENTRE + track_offset(row, name) for row, name in ends if name == group]
        bottom = low[1] - band
        rect(cell, METAL4, x - TRUNK_WIDTH / 2, bottom, x + TRUNK_WIDTH / 2, max(rows) + PAD / 2)
        pin(cell, METAL4, "BP" + group, x - TRUNK_WIDTH / 2, bottom, x + TRUNK_WIDTH / 2, bottom + 1.0)
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "baira_cdac.gds"))
    args = parser.parse_args(argv)

    sites = placement()
    for group in GROUPS:
        if sum(1 for name in sites.values() if name == group) != UNITS[group]:
            raise SystemExit(f"group {group} is not placed {UNITS[group]} times")

    library = gdstk.Library("baira_cdac", unit=1e-6, precision=5e-9)
    library.add(draw(sites))
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)


if __name__ == "__main__":
    main()
