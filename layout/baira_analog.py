#!/usr/bin/env python3
"""Assemble baira_analog from the built GDS of its leaves, with the wires between their pins."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import METAL1, METAL2, METAL3, METAL4, METAL5, NWELL  # noqa: E402
from baira_bitswitch import BUSES  # noqa: E402

BUILD = Path(__file__).resolve().parent.parent / "build" / "gds"

TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2 = (125, 0), (126, 0), (133, 0), (134, 0)
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2]
CUTS = [((19, 0), 0.19), ((29, 0), 0.19), ((49, 0), 0.19), ((66, 0), 0.19), (TOPVIA1, 0.42), (TOPVIA2, 0.9)]
# pad of each metal in a stack: the TopVia1 and TopVia2 enclosures set the upper ones
PADS = [0.4, 0.4, 0.4, 0.4, 0.62, 1.9, 2.0]

# the array sits at the origin; its top-plate bars mirror about this line
AXIS = 73.34
TOPP_BAR, TOPN_BAR = (150.065, 152.065), (-5.385, -3.385)
ARRAY_RIGHT = 152.83

# comparator column, on the axis right of the array
SAMPLER_X = 163.0
BIAS_X, BIAS_Y = 182.0, AXIS - 1.6
PREAMP_X = 192.0
LATCH_X = PREAMP_X + 72.0

# top-plate routes come down on TopMetal2 onto the sampler's TOPP and TOPN exits
ROUTE_X = SAMPLER_X + 8.235
# both routes leave where both bars still run, so their shapes mirror exactly
ROUTE_START = 137.765
# TopMetal2 at its minimum width (TM2.a): the least capacitance that carries no current
ROUTE_WIDTH = 2.0
# the preamplifier's inputs lie this far above and below the axis
LANDING = 11.62
# a shield 1 um wider each side than its route hides the route from what crosses under it
SHIELD_MARGIN = 1.0

# bitswitch row and the channel under it
ROW_Y = -40.0
SWITCH_W, SWITCH_H = 12.8, 25.43
LEFT_GROUP = [("BP8", "u256", "HI9"), ("BP6", "u64", "HI7"), ("BP4", "u16", "HI5"),
              ("BP2", "u4", "HI3"), ("BP0", "u1", "HI1")]
RIGHT_GROUP = [("BPD", "u1", "HI0"), ("BP1", "u2", "HI2"), ("BP3", "u8", "HI4"),
               ("BP5", "u32", "HI6"), ("BP7", "u128", "HI8")]
LEFT_X = -5.7
RIGHT_X = ARRAY_RIGHT - 5 * SWITCH_W
NONOVERLAP_X = 64.0
REFSEL_X = -33.3
CORE_LEFT, CORE_BOTTOM = -36.0, -47.5

# array pins of the p bottom-plate trunks, and the channel tracks that carry them
TRUNK = {"BP8": -5.235, "BP6": -4.535, "BP4": -3.835, "BP2": -3.135, "BP0": -2.435,
         "BP7": 149.565, "BP5": 150.265, "BP3": 150.965, "BP1": 151.665, "BPD": 152.365}
TRUNK_END = -5.25
# 0.8 um tracks at a 1.6 um pitch keep a group's track under 10 ohm against its switch
BP_TRACKS = [-7.0, -8.6, -10.2, -11.8]
BP_LANDING = ROW_Y + 24.0

# control channel under the row, 0.4 um Metal3 tracks at the wide-metal space from the top down
CHANNEL = {"SIN": -41.0, "SINB": -41.8, "REFB": -42.6, "REF": -43.4, "VINN": -44.2, "VCM": -45.0,
           "IBIAS": -45.8}
SWITCH_PINS = {"SIN": 0.4, "SINB": 0.95, "HI": 1.6, "REFB": 2.2}

# vertical lines of the comparator column, Metal2
COLUMN = {"VDDA": 154.5, "VSS": 155.5, "VCM": 159.0, "TOP": 160.5, "SIN": 177.0, "VINN": 177.7,
          "VRL": 178.4, "BN": 179.1, "REF": 179.8, "SINB": 180.5, "PDA": 181.2, "IBIAS": BIAS_X + 1.0}
# the supply buses pass clear of the preamplifier, which reaches 14.1 um from the axis
SUPPLY_BUS = 20.0

# sampler pins on its right edge, height over the axis and metal; bias pins over its origin
SAMPLER_LINES = {"SINB": (2.5, METAL1), "REF": (-1.1, METAL1), "BN": (-1.95, METAL2),
                 "VRL": (-2.6, METAL2), "VINN": (-3.25, METAL2), "SIN": (-6.15, METAL1)}
BIAS_PDA_Y, BIAS_IBIAS_Y = 0.9, 0.3


class Core:
    def __init__(self, layout, top):
        self.layout, self.top = layout, top
        self.cells = {}

    def leaf(self, name):
        if name not in self.cells:
            source = db.Layout()
            source.read(str(BUILD / f"{name}.gds"))
            cell = self.layout.create_cell(name)
            cell.copy_tree(source.top_cell())
            self.cells[name] = cell
        return self.cells[name]

    def place(self, name, x, y, transpose=False):
        """Place a leaf at (x, y); transpose swaps its x and y, which lays a vertical axis along the core's."""
        transform = db.DCplxTrans(1.0, 90, True, x, y) if transpose else db.DCplxTrans(x, y)
        self.top.insert(db.DCellInstArray(self.leaf(name).cell_index(), transform))

    def box(self, layer, x1, y1, x2, y2):
        kit.box(self.top, layer, x1, y1, x2, y2)

    def hline(self, layer, y, x1, x2, width=0.3):
        self.box(layer, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)

    def vline(self, layer, x, y1, y2, width=0.3):
        self.box(layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))

    def stack(self, x, y, low, high):
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last):
            layer, size = CUTS[level]
            self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        for level in range(first, last + 1):
            half = PADS[level] / 2
            self.box(METALS[level], x - half, y - half, x + half, y + half)

    def label(self, layer, name, x, y):
        kit.label(self.top, layer, name, x, y)

    def pin(self, layer, name, x1, y1, x2, y2):
        kit.pin(self.top, layer, name, x1, y1, x2, y2)


def draw_array_and_routes(core):
    core.place("baira_cdac", 0, 0)
    core.label(TOPMETAL2, "TOPP", 73.565, sum(TOPP_BAR) / 2)
    core.label(TOPMETAL2, "TOPN", 73.565, sum(TOPN_BAR) / 2)

    # TOPP and TOPN: one shape mirrored about the axis, each over a grounded Metal5 shield
    half = ROUTE_WIDTH / 2
    for sign, bar in ((1, TOPP_BAR), (-1, TOPN_BAR)):
        def y(offset):
            return AXIS + sign * offset
        outer = abs(bar[1 if sign > 0 else 0] - AXIS)
        core.box(TOPMETAL2, ROUTE_START, y(outer), ROUTE_X + half, y(outer - ROUTE_WIDTH))
        core.box(TOPMETAL2, ROUTE_X - half, y(outer), ROUTE_X + half, y(LANDING - 0.95))
        core.stack(ROUTE_X, y(LANDING), METAL3, TOPMETAL2)
        core.box(METAL5, ARRAY_RIGHT - 0.3, y(outer + SHIELD_MARGIN),
                 ROUTE_X + half + SHIELD_MARGIN, y(outer - ROUTE_WIDTH - SHIELD_MARGIN))
        core.box(METAL5, ROUTE_X - half - SHIELD_MARGIN, y(outer + SHIELD_MARGIN),
                 ROUTE_X + half + SHIELD_MARGIN, y(LANDING + 1.9))
        core.box(METAL5, ROUTE_X + half, y(LANDING + 0.98), ROUTE_X + half + 2.6, y(LANDING + 1.98))

        # the sampler's exit and the bus to the preamplifier's input, over a Metal3 shield
        core.box(METAL3, ROUTE_X - 0.5, y(8.5), ROUTE_X + 0.5, y(LANDING + 0.5))
        core.hline(METAL4, y(LANDING), ROUTE_X, PREAMP_X + 6.0, 1.0)
        core.stack(PREAMP_X + 6.0, y(LANDING), METAL2, METAL4)
        core.box(METAL3, ROUTE_X + 2.8, y(LANDING - 1.25), PREAMP_X - 0.5, y(LANDING + 1.75))
        core.stack(ROUTE_X + 3.3, y(LANDING + 1.28), METAL3, METAL5)


def draw_comparator(core):
    core.place("baira_sampler", SAMPLER_X, AXIS)
    core.place("baira_bias", BIAS_X, BIAS_Y)
    core.place("baira_preamp", PREAMP_X, AXIS, transpose=True)
    core.place("baira_latch", LATCH_X, AXIS, transpose=True)

    # bias to the preamplifier's tail
    core.hline(METAL1, AXIS, BIAS_X + 7.0, PREAMP_X + 0.55, 0.2)
    core.stack(PREAMP_X + 0.4, AXIS, METAL1, METAL2)
    core.label(METAL1, "NBIAS", BIAS_X + 7.5, AXIS)

    # preamplifier outputs along the axis to the latch inputs, which leave the latch on Metal2
    for sign in (-1, 1):
        core.stack(PREAMP_X + 15.4, AXIS + sign * 0.75, METAL2, METAL4)
        core.hline(METAL4, AXIS + sign * 0.75, PREAMP_X + 15.4, LATCH_X + 4.65)
        core.vline(METAL4, LATCH_X + 4.65, AXIS + sign * 0.75, AXIS + sign * 9.4)
        core.vline(METAL2, LATCH_X + 4.65, AXIS + sign * 8.2, AXIS + sign * 9.6, 0.2)
        core.stack(LATCH_X + 4.65, AXIS + sign * 9.4, METAL2, METAL4)

    # sampler lines: a stub right from each pin, then down the column
    for name, (y, layer) in SAMPLER_LINES.items():
        x = COLUMN[name]
        core.hline(layer, AXIS + y, SAMPLER_X + 12.8, x + 0.1, 0.16 if layer == METAL1 else 0.2)
        if layer == METAL1:
            core.stack(x, AXIS + y, METAL1, METAL2)
    core.hline(METAL2, BIAS_Y + BIAS_PDA_Y, COLUMN["PDA"] - 0.15, BIAS_X + 0.3, 0.2)
    # IBIAS leaves the bias clear of its switch, whose gates its own fault ties on Metal2 and Metal3
    core.stack(BIAS_X + 2.15, BIAS_Y + BIAS_IBIAS_Y, METAL1, METAL2)
    core.hline(METAL2, BIAS_Y + BIAS_IBIAS_Y, COLUMN["IBIAS"], BIAS_X + 2.15, 0.2)

    # top and vcm reach the sampler's left edge
    core.stack(COLUMN["TOP"], AXIS, METAL1, METAL2)
    core.hline(METAL1, AXIS, COLUMN["TOP"], SAMPLER_X + 0.5, 0.16)
    core.stack(COLUMN["VCM"], AXIS, METAL2, METAL3)
    core.hline(METAL3, AXIS, COLUMN["VCM"], SAMPLER_X + 0.4, 1.0)

    # latch controls and decision leave on Metal2, their pins pulled out of the cell
    for name, along in (("LEN", 27.4), ("CLK", 28.4)):
        core.vline(METAL2, LATCH_X + along, AXIS - 8.2, CORE_BOTTOM, 0.2)
        core.pin(METAL2, name, LATCH_X + along - 0.1, CORE_BOTTOM, LATCH_X + along + 0.1, CORE_BOTTOM + 0.4)
    core.vline(METAL2, LATCH_X + 20.4, AXIS + 8.2, AXIS + 10.0, 0.2)
    core.hline(METAL2, AXIS + 9.9, LATCH_X + 20.3, LATCH_X + 34.1, 0.2)
    core.vline(METAL2, LATCH_X + 34.0, AXIS + 10.0, CORE_BOTTOM, 0.2)
    core.pin(METAL2, "DEC", LATCH_X + 33.9, CORE_BOTTOM, LATCH_X + 34.1, CORE_BOTTOM + 0.4)

    # supplies: Metal4 buses above and below the column, stubs from each cell's rail
    vdda, vss = AXIS + SUPPLY_BUS, AXIS - SUPPLY_BUS
    core.hline(METAL4, vdda, COLUMN["VDDA"] - 0.5, LATCH_X + 33.0, 1.5)
    core.hline(METAL4, vss, SAMPLER_X - 0.5, LATCH_X + 1.0, 1.5)
    core.stack(ROUTE_X, vss, METAL4, METAL5)
    stubs = [(SAMPLER_X + 0.5, AXIS + 8.7, vdda), (SAMPLER_X + 0.5, AXIS - 8.7, vss),
             (BIAS_X + 4.0, BIAS_Y + 4.7, vdda), (BIAS_X + 4.0, BIAS_Y - 1.2, vss),
             (PREAMP_X + 1.77, AXIS - 13.6, vss), (PREAMP_X + 70.2, AXIS, vdda),
             (LATCH_X + 0.15, AXIS - 8.1, vss), (LATCH_X + 32.2, AXIS + 8.1, vdda)]
    for x, y, bus in stubs:
        core.vline(METAL1, x, y, bus, 0.6)
        core.stack(x, bus, METAL1, METAL4)
    core.hline(METAL1, AXIS, PREAMP_X + 69.1, PREAMP_X + 70.5, 1.0)


def draw_row(core):
    top = ROW_Y + SWITCH_H
    core.place("baira_refsel", REFSEL_X, ROW_Y)
    core.place("baira_nonoverlap", NONOVERLAP_X, ROW_Y)
    switches = []
    for group, origin in ((LEFT_GROUP, LEFT_X), (RIGHT_GROUP, RIGHT_X)):
        for index, (plate, size, hi) in enumerate(group):
            x = origin + index * SWITCH_W
            core.place(f"baira_bitswitch_{size}", x, ROW_Y)
            switches.append((plate, hi, x))
        # abutted sizes share their wells
        core.box(NWELL, origin, ROW_Y + 4.59, origin + 5 * SWITCH_W, ROW_Y + 16.1)

    # bottom plates: trunk down, along a track, down onto the switch's bus
    depth = {"BP6": 0, "BP4": 1, "BP2": 2, "BP0": 3, "BP5": 0, "BP3": 1, "BP1": 2, "BPD": 3}
    for plate, _, x in switches:
        trunk, drop = TRUNK[plate], x + SWITCH_W / 2
        if plate in depth:
            track = BP_TRACKS[depth[plate]]
            core.vline(METAL4, trunk, TRUNK_END + 0.1, track, 0.45)
            core.stack(trunk, track, METAL3, METAL4)
            core.hline(METAL3, track, trunk, drop, 0.8)
            core.vline(METAL4, drop, track, BP_LANDING, 0.8)
            core.stack(drop, track, METAL3, METAL4)
        else:
            core.vline(METAL4, trunk, TRUNK_END + 0.1, BP_LANDING, 0.45)
        core.stack(trunk if plate not in depth else drop, BP_LANDING, METAL3, METAL4)
        core.label(METAL3, plate, x + SWITCH_W / 2, top - 0.2)

    # control pins of every switch: phases to their tracks, hi straight to the core's edge
    for plate, hi, x in switches:
        for name, along in SWITCH_PINS.items():
            if name == "HI":
                core.vline(METAL4, x + along, ROW_Y + 0.2, CORE_BOTTOM, 0.2)
                core.pin(METAL4, hi, x + along - 0.1, CORE_BOTTOM, x + along + 0.1, CORE_BOTTOM + 0.4)
            else:
                core.vline(METAL4, x + along, ROW_Y + 0.2, CHANNEL[name], 0.2)
                core.stack(x + along, CHANNEL[name], METAL3, METAL4)

    # phases from the non-overlap cell, down through it on Metal4
    for name, along in (("SINB", 6.4), ("SIN", 8.5), ("REF", 10.0), ("REFB", 12.2)):
        x = NONOVERLAP_X + along
        core.stack(x, ROW_Y + 10.4, METAL3, METAL4)
        core.vline(METAL4, x, ROW_Y + 10.4, CHANNEL[name], 0.2)
        core.stack(x, CHANNEL[name], METAL3, METAL4)
        core.label(METAL4, name, x, ROW_Y + 5.0)
    core.hline(METAL2, ROW_Y + 3.8, NONOVERLAP_X - 1.0, NONOVERLAP_X + 0.3, 0.2)
    core.stack(NONOVERLAP_X - 1.0, ROW_Y + 3.8, METAL2, METAL4)
    core.vline(METAL4, NONOVERLAP_X - 1.0, ROW_Y + 3.8, CORE_BOTTOM, 0.2)
    core.pin(METAL4, "SMP", NONOVERLAP_X - 1.1, CORE_BOTTOM, NONOVERLAP_X - 0.9, CORE_BOTTOM + 0.4)

    # channel tracks
    first = LEFT_X + SWITCH_PINS["SIN"]
    ends = {"SIN": COLUMN["SIN"], "SINB": COLUMN["SINB"], "REFB": RIGHT_X + 4 * SWITCH_W + 2.3,
            "REF": COLUMN["REF"], "VINN": COLUMN["VINN"], "VCM": COLUMN["VCM"], "IBIAS": COLUMN["IBIAS"]}
    for name, y in CHANNEL.items():
        start = {"VINN": CORE_LEFT, "VCM": CORE_LEFT, "IBIAS": CORE_LEFT, "REF": NONOVERLAP_X + 9.8}.get(name, first - 0.2)
        core.hline(METAL3, y, start, ends[name] + 0.2, 0.4)
        if name in ("VINN", "VCM", "IBIAS"):
            core.pin(METAL3, name, CORE_LEFT, y - 0.2, CORE_LEFT + 0.4, y + 0.2)

    # buses across the gap over the non-overlap cell, on Metal5
    left_end, right_start = LEFT_X + 5 * SWITCH_W, RIGHT_X
    for low, high in (BUSES[name] for name in ("VRL", "VREFH", "VINP")):
        y = ROW_Y + (low + high) / 2
        core.hline(METAL3, y, left_end - 0.4, left_end + 0.6, high - low)
        core.hline(METAL3, y, right_start - 0.6, right_start + 0.4, high - low)
        core.stack(left_end + 0.4, y, METAL3, METAL5)
        core.stack(right_start - 0.4, y, METAL3, METAL5)
        core.hline(METAL5, y, left_end + 0.4, right_start - 0.4, high - low)

    # reference selector to VREFH, and VINP and VRL over it to the core's left edge
    gap = REFSEL_X + 22.6
    vrefh_low, vrefh_high = BUSES["VREFH"]
    core.box(METAL3, gap - 0.2, ROW_Y + 5.6, gap + 2.0, ROW_Y + vrefh_high)
    core.box(METAL3, gap - 0.2, ROW_Y + vrefh_low, LEFT_X + 0.4, ROW_Y + vrefh_high)
    core.label(METAL3, "VREFH", gap + 1.0, ROW_Y + 8.0)
    for name, x, height in (("VRL", -7.5, 15.8), ("VINP", -6.5, 17.8)):
        low, high = BUSES[name]
        core.box(METAL3, x - 0.4, ROW_Y + low, LEFT_X + 0.4, ROW_Y + high)
        core.stack(x, ROW_Y + (low + high) / 2, METAL3, METAL4)
        core.vline(METAL4, x, ROW_Y + (low + high) / 2, ROW_Y + height, 0.4)
        core.stack(x, ROW_Y + height, METAL3, METAL4)
        core.hline(METAL3, ROW_Y + height, CORE_LEFT, x, 1.0)
        core.pin(METAL3, name, CORE_LEFT, ROW_Y + height - 0.5, CORE_LEFT + 0.4, ROW_Y + height + 0.5)
    for name, low, high in (("VRF", 0.8, 2.6), ("VRH", 11.8, 13.4)):
        core.box(METAL3, CORE_LEFT, ROW_Y + low, REFSEL_X + 0.4, ROW_Y + high)
        core.pin(METAL3, name, CORE_LEFT, ROW_Y + low, CORE_LEFT + 0.4, ROW_Y + high)
    core.hline(METAL2, ROW_Y + 4.75, REFSEL_X - 1.2, REFSEL_X + 0.3, 0.2)
    core.stack(REFSEL_X - 1.2, ROW_Y + 4.75, METAL2, METAL4)
    core.vline(METAL4, REFSEL_X - 1.2, ROW_Y + 4.75, CORE_BOTTOM, 0.2)
    core.pin(METAL4, "COARSE", REFSEL_X - 1.3, CORE_BOTTOM, REFSEL_X - 1.1, CORE_BOTTOM + 0.4)

    # rails: VSS along the foot of the row, VDDA jogs between the cells' rail heights
    core.box(METAL1, CORE_LEFT, ROW_Y, ARRAY_RIGHT + 3.3, ROW_Y + 0.3)
    for x1, x2, y_from, y_to in ((gap, LEFT_X, 13.8, 6.5), (left_end, NONOVERLAP_X, 6.5, 10.0),
                                 (NONOVERLAP_X + 18.53, right_start, 10.0, 6.5)):
        middle = (x1 + x2) / 2
        core.box(METAL1, x1, ROW_Y + y_from, middle + 0.3, ROW_Y + y_from + 0.6)
        core.box(METAL1, middle - 0.3, ROW_Y + min(y_from, y_to), middle + 0.3, ROW_Y + max(y_from, y_to) + 0.6)
        core.box(METAL1, middle - 0.3, ROW_Y + y_to, x2, ROW_Y + y_to + 0.6)
    core.box(METAL1, CORE_LEFT, ROW_Y + 13.8, REFSEL_X + 0.5, ROW_Y + 14.4)
    core.pin(METAL1, "VDDA", CORE_LEFT, ROW_Y + 13.8, CORE_LEFT + 0.6, ROW_Y + 14.4)
    core.pin(METAL1, "VSS", CORE_LEFT, ROW_Y, CORE_LEFT + 0.6, ROW_Y + 0.3)
    return right_start + 5 * SWITCH_W


def draw_column(core, row_end):
    """Lines between the row, the channel and the comparator column."""
    # supplies up from the row's right end
    core.box(METAL1, row_end, ROW_Y + 6.5, COLUMN["VDDA"] + 0.3, ROW_Y + 7.1)
    core.stack(COLUMN["VDDA"], ROW_Y + 6.8, METAL1, METAL2)
    core.vline(METAL2, COLUMN["VDDA"], ROW_Y + 6.8, AXIS + SUPPLY_BUS, 0.6)
    core.stack(COLUMN["VDDA"], AXIS + SUPPLY_BUS, METAL2, METAL4)
    core.stack(COLUMN["VSS"], ROW_Y + 0.15, METAL1, METAL2)
    core.vline(METAL2, COLUMN["VSS"], ROW_Y + 0.15, -5.5, 0.6)
    core.stack(COLUMN["VSS"], -5.5, METAL2, METAL5)

    # VRL from the row's bus to the sampler
    vrl_low, vrl_high = BUSES["VRL"]
    vrl = ROW_Y + (vrl_low + vrl_high) / 2
    core.hline(METAL3, vrl, row_end - 0.4, COLUMN["VRL"] + 0.2, vrl_high - vrl_low)
    core.stack(COLUMN["VRL"], vrl, METAL2, METAL3)

    # BN from the array's bar under the TOPN shield
    core.stack(146.0, -3.385, METAL3, METAL4)
    core.hline(METAL3, -3.385, 145.7, COLUMN["BN"] + 0.3, 1.0)
    core.stack(COLUMN["BN"], -3.385, METAL2, METAL3)
    core.label(METAL3, "BN", 160.0, -3.385)

    # column lines: down to their channel track, or to the core's bottom edge
    ends = {"VRL": vrl, "BN": -3.385}
    for name, x in COLUMN.items():
        if name in ("VDDA", "VSS"):
            continue
        if name in SAMPLER_LINES:
            top = AXIS + SAMPLER_LINES[name][0]
        else:
            top = {"TOP": AXIS, "VCM": AXIS, "PDA": BIAS_Y + BIAS_PDA_Y, "IBIAS": BIAS_Y + BIAS_IBIAS_Y}[name]
        if name in CHANNEL:
            bottom = CHANNEL[name]
            core.stack(x, bottom, METAL2, METAL3)
        else:
            bottom = ends.get(name, CORE_BOTTOM)
        core.vline(METAL2, x, top + 0.1, bottom, 0.3 if name not in ("PDA", "TOP") else 0.2)
        if bottom == CORE_BOTTOM:
            core.pin(METAL2, name, x - 0.1, CORE_BOTTOM, x + 0.1, CORE_BOTTOM + 0.4)


def draw(layout, top):
    core = Core(layout, top)
    draw_array_and_routes(core)
    draw_comparator(core)
    row_end = draw_row(core)
    draw_column(core, row_end)


if __name__ == "__main__":
    kit.main("baira_analog", draw, __doc__)
