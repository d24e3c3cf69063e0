#!/usr/bin/env python3
"""Draw baira_preamp, the comparator's input preamplifier, mirrored about x = 0."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import GATPOLY, METAL1, METAL2, METAL3, METAL5  # noqa: E402


MIM, TOPVIA1, TOPMETAL1 = (36, 0), (125, 0), (126, 0)

# input pair, one 18-finger device: a dummy at each end and eight two-finger units
# in the order ABBA BAAB, each unit with its drain between its fingers
PAIR_W, PAIR_L, PAIR_FINGERS = 6.0, 1.0, 18
FINGER_PITCH = 1.38
UNITS = "ABBABAAB"
PAIR_Y = 7.0

# tail, the six 1/2 um copies of the bias diode as one six-finger row
TAIL_W, TAIL_L, TAIL_FINGERS = 1.0, 2.0, 6
TAIL_PITCH = 2.38
TAIL_Y = PAIR_Y - 4.03

# poly bars under the gates, with their contacts
BAR_BOTTOM, BAR_TOP, CONTACT_Y = -0.55, -0.18, -0.40

# rails: gates below the pair, drains above it, each pair of rails crossing at the axis
GATE_HIGH_Y, GATE_LOW_Y, TAIL_RAIL_Y = PAIR_Y - 1.0, PAIR_Y - 1.6, PAIR_Y - 2.2
LOW_Y, HIGH_Y = PAIR_Y + 6.8, PAIR_Y + 7.4
VSS_Y = TAIL_Y - 1.2
RAIL = 0.3
RIM = 14.1

# loads: dummy, OUTP, OUTN, dummy
LOAD_X = (-2.25, -0.75, 0.75, 2.25)
LOAD_W, LOAD_L = 0.5, 52.0
LOAD_Y = HIGH_Y + 2.5
LOAD_PAD = 0.28

# band-limit capacitors beside the loads, their top plates reached from below
CAP_SIDE = 9.5
CAP_INNER = 3.2
CAP_Y = LOAD_Y + 1.1
STRAP = 1.64
ISLAND = 0.8
ISLAND_Y = CAP_Y - 1.5
RISER_X = 13.8


def stack(cell, bottom, top, x, y):
    """Via stack with pads large enough for the minimum area of the metals between."""
    kit.via(cell, bottom, top, x, y)
    low, high = kit.METALS.index(bottom), kit.METALS.index(top)
    for metal in kit.METALS[low + 1:high]:
        kit.box(cell, metal, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def origin(fingers, pitch):
    """PCell origin that centres a row of fingers on x = 0."""
    return -(fingers * pitch / 2 + 0.15)


def strip_x(strip):
    return origin(PAIR_FINGERS, FINGER_PITCH) + 0.15 + FINGER_PITCH * strip


def finger_span(finger):
    left = origin(PAIR_FINGERS, FINGER_PITCH) + 0.34 + FINGER_PITCH * finger
    return left, left + PAIR_L


def crossing(top, low_y, high_y, reach):
    """Two rails that swap heights at the axis, one on Metal2 and the other over it on Metal3.

    The net low on the left stays on Metal2, so every net has one low and one high half.
    """
    kit.box(top, METAL2, -reach, low_y - RAIL / 2, 0.1, low_y + RAIL / 2)
    kit.box(top, METAL2, -0.1, low_y, 0.1, high_y)
    kit.box(top, METAL2, -0.1, high_y - RAIL / 2, reach, high_y + RAIL / 2)
    kit.box(top, METAL2, -reach, high_y - RAIL / 2, -0.455, high_y + RAIL / 2)
    kit.box(top, METAL2, 0.455, low_y - RAIL / 2, reach, low_y + RAIL / 2)
    kit.via(top, METAL2, METAL3, -0.6, high_y)
    kit.via(top, METAL2, METAL3, 0.6, low_y)
    kit.box(top, METAL3, -0.7, low_y - 0.1, -0.5, high_y)
    kit.box(top, METAL3, -0.7, low_y - 0.1, 0.6, low_y + 0.1)


def draw_pair(layout, top):
    pair = kit.pcell(layout, "nmos", w=f"{PAIR_W * PAIR_FINGERS:g}u", l=f"{PAIR_L:g}u", ng=str(PAIR_FINGERS))
    kit.place(top, pair, origin(PAIR_FINGERS, FINGER_PITCH), PAIR_Y)
    contact_y = PAIR_Y + CONTACT_Y

    # units, gates joined under the drain and dropped to their rails
    for index, kind in enumerate(UNITS):
        first = 1 + 2 * index
        drain = first + 1
        x = strip_x(drain)
        kit.box(top, GATPOLY, finger_span(first)[0], PAIR_Y + BAR_BOTTOM, finger_span(first + 1)[1], PAIR_Y + BAR_TOP)
        kit.poly_contact(top, x, contact_y)
        # left of the axis INP and OUTP take the high rails
        same = (kind == "A") == (x < 0)
        rail_y = GATE_HIGH_Y if same else GATE_LOW_Y
        kit.box(top, METAL1, x - 0.08, rail_y, x + 0.08, contact_y)
        kit.via(top, METAL1, METAL2, x, rail_y)

        drain_y = LOW_Y if same else HIGH_Y
        kit.box(top, METAL1, x - 0.08, PAIR_Y + PAIR_W, x + 0.08, drain_y)
        kit.via(top, METAL1, METAL2, x, drain_y)

    # sources to the tail rail
    for strip in range(1, PAIR_FINGERS, 2):
        x = strip_x(strip)
        kit.box(top, METAL1, x - 0.08, TAIL_RAIL_Y, x + 0.08, PAIR_Y)

    # end dummies, gate and both sides on TAIL
    for finger, outer, inner in ((0, 0, 1), (PAIR_FINGERS - 1, PAIR_FINGERS, PAIR_FINGERS - 1)):
        left, right = finger_span(finger)
        kit.box(top, GATPOLY, left, PAIR_Y + BAR_BOTTOM, right, PAIR_Y + BAR_TOP)
        kit.poly_contact(top, (left + right) / 2, contact_y)
        x1, x2 = sorted((strip_x(outer), strip_x(inner)))
        kit.box(top, METAL1, x1 - 0.08, contact_y - 0.08, x2 + 0.08, contact_y + 0.08)
        kit.box(top, METAL1, strip_x(outer) - 0.08, contact_y, strip_x(outer) + 0.08, PAIR_Y)

    # gate rails
    end = strip_x(PAIR_FINGERS) - 0.3
    crossing(top, GATE_LOW_Y, GATE_HIGH_Y, end)
    kit.pin(top, METAL2, "INP", -end, GATE_HIGH_Y - RAIL / 2, -end + 1.0, GATE_HIGH_Y + RAIL / 2)
    kit.pin(top, METAL2, "INN", end - 1.0, GATE_HIGH_Y - RAIL / 2, end, GATE_HIGH_Y + RAIL / 2)

    # tail rail
    reach = strip_x(PAIR_FINGERS - 1) + 0.08
    kit.box(top, METAL1, -reach, TAIL_RAIL_Y - RAIL / 2, reach, TAIL_RAIL_Y + RAIL / 2)
    kit.label(top, METAL1, "TAIL", strip_x(5), TAIL_RAIL_Y)


def draw_outputs(top):
    crossing(top, LOW_Y, HIGH_Y, -strip_x(2) + 0.15)

    # up to the loads, OUTP on the left and OUTN on the right
    pad_y = LOAD_Y - LOAD_PAD
    for name, x in (("OUTP", LOAD_X[1]), ("OUTN", LOAD_X[2])):
        kit.box(top, METAL2, x - 0.15, HIGH_Y, x + 0.15, pad_y)
        kit.via(top, METAL1, METAL2, x, pad_y)
        kit.pin(top, METAL2, name, x - 0.15, HIGH_Y + 0.6, x + 0.15, HIGH_Y + 1.4)


def draw_tail(layout, top):
    tail = kit.pcell(layout, "nmos", w=f"{TAIL_W * TAIL_FINGERS:g}u", l=f"{TAIL_L:g}u", ng=str(TAIL_FINGERS))
    left = origin(TAIL_FINGERS, TAIL_PITCH)
    kit.place(top, tail, left, TAIL_Y)
    kit.box(top, GATPOLY, left + 0.34, TAIL_Y + BAR_BOTTOM, -left - 0.34, TAIL_Y + BAR_TOP)
    kit.poly_contact(top, 0.0, TAIL_Y + CONTACT_Y)
    kit.box(top, METAL1, -0.2, TAIL_Y + BAR_BOTTOM, 0.2, TAIL_Y + BAR_TOP - 0.07)
    kit.via(top, METAL1, METAL2, 0.0, TAIL_Y + CONTACT_Y)

    for strip in range(TAIL_FINGERS + 1):
        x = left + 0.15 + TAIL_PITCH * strip
        if strip % 2:
            kit.box(top, METAL1, x - 0.08, TAIL_Y + TAIL_W, x + 0.08, TAIL_RAIL_Y)
        else:
            kit.box(top, METAL1, x - 0.08, VSS_Y, x + 0.08, TAIL_Y)

    # bias pin below the ground rail
    kit.box(top, METAL2, -0.15, 0.0, 0.15, TAIL_Y + CONTACT_Y)
    kit.pin(top, METAL2, "NBIAS", -0.15, 0.0, 0.15, 0.8)

    # ground rail on a substrate tie
    kit.box(top, METAL1, -RIM, VSS_Y - 0.2, RIM, VSS_Y + 0.2)
    tie = kit.pcell(layout, "ptap1", w="20u", l="0.78u")
    kit.place(top, tie, -10.0, VSS_Y - 0.39)
    kit.pin(top, METAL1, "VSS", -RIM, VSS_Y - 0.2, -RIM + 1.0, VSS_Y + 0.2)


def draw_loads(layout, top):
    load = kit.pcell(layout, "rppd", w=f"{LOAD_W:g}u", l=f"{LOAD_L:g}u")
    for x in LOAD_X:
        kit.place(top, load, x - LOAD_W / 2, LOAD_Y)

    # dummies, both ends on VDDA
    for x in (LOAD_X[0], LOAD_X[3]):
        kit.via(top, METAL1, METAL2, x, LOAD_Y - LOAD_PAD)
        kit.via(top, METAL1, METAL2, x, LOAD_Y + LOAD_L + LOAD_PAD)
        kit.box(top, METAL2, x - 0.15, LOAD_Y - LOAD_PAD, x + 0.15, LOAD_Y + LOAD_L + LOAD_PAD)

    top_y = LOAD_Y + LOAD_L + LOAD_PAD
    kit.box(top, METAL1, LOAD_X[0] - 0.23, top_y - 0.15, LOAD_X[3] + 0.23, top_y + 0.15)
    kit.pin(top, METAL1, "VDDA", -1.0, top_y - 0.15, 1.0, top_y + 0.15)


def draw_caps(layout, top):
    cap = kit.pcell(layout, "cmim", w=f"{CAP_SIDE:g}u", l=f"{CAP_SIDE:g}u")
    for side, load_x in ((-1, LOAD_X[1]), (1, LOAD_X[2])):
        inner = side * CAP_INNER
        left = inner if side > 0 else inner - CAP_SIDE
        kit.place(top, cap, left, CAP_Y)

        # top plate down to a Metal5 island under the plate's edge, then to the load's wire
        strap_x = inner + side * (0.34 + STRAP / 2)
        kit.box(top, TOPMETAL1, strap_x - STRAP / 2, ISLAND_Y - 0.63, strap_x + STRAP / 2, CAP_Y + 1.5)
        kit.box(top, METAL5, strap_x - ISLAND / 2, ISLAND_Y - ISLAND / 2, strap_x + ISLAND / 2, ISLAND_Y + ISLAND / 2)
        kit.box(top, TOPVIA1, strap_x - 0.21, ISLAND_Y - 0.21, strap_x + 0.21, ISLAND_Y + 0.21)
        stack(top, METAL3, METAL5, strap_x, ISLAND_Y)
        kit.box(top, METAL3, min(strap_x, load_x), ISLAND_Y - 0.1, max(strap_x, load_x), ISLAND_Y + 0.1)
        kit.via(top, METAL2, METAL3, load_x, ISLAND_Y)

        # bottom plate to VSS by a riser at the cell's edge
        riser = side * RISER_X
        plate_edge = side * (CAP_INNER + CAP_SIDE + 0.6)
        via_y = CAP_Y + CAP_SIDE / 2
        kit.box(top, METAL5, min(riser, plate_edge) - 0.3, via_y - 0.5, max(riser, plate_edge) + 0.3, via_y + 0.5)
        stack(top, METAL3, METAL5, riser, via_y)
        stack(top, METAL1, METAL3, riser, VSS_Y)
        kit.box(top, METAL3, riser - 0.2, VSS_Y, riser + 0.2, via_y)


def draw(layout, top):
    draw_pair(layout, top)
    draw_outputs(top)
    draw_tail(layout, top)
    draw_loads(layout, top)
    draw_caps(layout, top)


if __name__ == "__main__":
    kit.main("baira_preamp", draw, __doc__)
