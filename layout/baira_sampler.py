#!/usr/bin/env python3
"""Draw baira_sampler, the top-plate switches with their gate drivers and the n bottom-plate switches."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import GATPOLY, METAL1, METAL2, METAL3, NWELL  # noqa: E402


# the cell is drawn about y = 0, TOPP above and TOPN below; rails at +/- HEIGHT
HEIGHT = 9.0
RAIL = 0.6
# both top-switch actives start GAP from the axis, where their gates meet
GAP = 0.5
FINGERS, FINGER_WIDTH, PITCH = 7, 7.0, 0.51
VCM_LINE, TOP_LINE = GAP + 0.45, GAP + FINGER_WIDTH - 0.45

# columns: gate drivers, top-switch nmos, top-switch pmos, bottom-plate switches
DRIVER_X, BUFFER_X, NMOS_X, PMOS_X = 0.8, 2.8, 4.8, 6.3
PMOS_END = PMOS_X + FINGERS * PITCH + 0.3
BN_X = PMOS_END + 0.96
WIDTH = BN_X + 2.0

# TOPP and TOPN leave on Metal3 over the middle of the pmos
TOP_EXIT = (PMOS_X + 0.935, PMOS_X + 2.935)


def gate_contact(top, x, y):
    kit.poly_contact(top, x, y)
    kit.box(top, METAL1, x - 0.15, y - 0.08, x + 0.15, y + 0.08)


def draw_half(layout, top, sign):
    """One top switch and its wires; sign -1 is the mirror image about the axis."""
    def box(layer, x1, y1, x2, y2):
        kit.box(top, layer, x1, sign * y1, x2, sign * y2)

    def device(cell, x):
        if sign > 0:
            kit.place(top, cell, x, GAP)
        else:
            kit.place(top, cell, x, -GAP, mirror=True, rotation=180)

    # nmos, its gate down to the axis
    device(kit.pcell(layout, "nmos", w="1u", l="0.13u", ng="1"), NMOS_X)
    kit.via(top, METAL1, METAL2, NMOS_X + 0.15, sign * VCM_LINE, horizontal=False)
    box(METAL1, NMOS_X + 0.58, GAP, NMOS_X + 0.74, TOP_LINE + 0.145)
    kit.via(top, METAL1, METAL2, NMOS_X + 0.66, sign * TOP_LINE, horizontal=False)
    box(GATPOLY, NMOS_X + 0.34, 0, NMOS_X + 0.47, GAP - 0.18)

    # pmos fingers, even strips on VCM and odd strips on TOP
    device(kit.pcell(layout, "pmos", w=f"{FINGERS * FINGER_WIDTH:.2f}u", l="0.13u", ng=str(FINGERS)), PMOS_X)
    for k in range(FINGERS + 1):
        x = PMOS_X + 0.15 + PITCH * k
        kit.via(top, METAL1, METAL2, x, sign * (TOP_LINE if k % 2 else VCM_LINE), horizontal=False)
    for k in range(FINGERS):
        x = PMOS_X + 0.34 + PITCH * k
        box(GATPOLY, x, 0, x + 0.13, GAP - 0.18)

    # VCM and TOP lines on Metal2, VCM up to its band on the axis, TOP out on Metal3
    box(METAL2, NMOS_X, VCM_LINE - 0.1, PMOS_END - 0.07, VCM_LINE + 0.1)
    # the last strip is on TOP, so its line runs to the end of the pmos
    box(METAL2, NMOS_X + 0.5, TOP_LINE - 0.2, PMOS_END - 0.04, TOP_LINE + 0.2)
    for k in range(FINGERS // 2):
        kit.via(top, METAL2, METAL3, PMOS_X + 0.66 + 2 * PITCH * k, sign * VCM_LINE)
    for x in (TOP_EXIT[0] + 0.3, sum(TOP_EXIT) / 2, TOP_EXIT[1] - 0.3):
        kit.via(top, METAL2, METAL3, x, sign * TOP_LINE)
    box(METAL3, TOP_EXIT[0], TOP_LINE - 0.3, TOP_EXIT[1], HEIGHT)


def draw_switches(layout, top):
    draw_half(layout, top, 1)
    draw_half(layout, top, -1)

    # shared gate wires on the axis: ntop on the nmos, ptop on a poly bar under every pmos finger
    kit.box(top, GATPOLY, NMOS_X + 0.34, -GAP + 0.18, NMOS_X + 0.47, GAP - 0.18)
    gate_contact(top, NMOS_X + 0.405, 0)
    kit.box(top, GATPOLY, PMOS_X + 0.34, -0.15, PMOS_X + 0.47 + PITCH * (FINGERS - 1), 0.15)
    for k in range(FINGERS):
        gate_contact(top, PMOS_X + 0.405 + PITCH * k, 0)
    kit.box(top, METAL1, PMOS_X + 0.255, -0.08, PMOS_X + 0.555 + PITCH * (FINGERS - 1), 0.08)
    for k in range(0, FINGERS, 4):
        kit.via(top, METAL1, METAL2, PMOS_X + 0.66 + PITCH * k, 0)
    kit.via(top, METAL1, METAL2, PMOS_X + 0.405 + PITCH * (FINGERS - 1), 0)

    # VCM band on Metal3 along the axis, out at the left edge
    kit.box(top, METAL3, 0, -VCM_LINE - 0.25, PMOS_END, VCM_LINE + 0.25)
    kit.pin(top, METAL3, "VCM", 0, -0.5, 0.5, 0.5)

    # one well over both pmos, up to the VDDA rail
    kit.box(top, NWELL, PMOS_X - 0.31, -GAP - FINGER_WIDTH - 0.31, PMOS_END + 0.31, HEIGHT - RAIL)

    top_pin = (TOP_EXIT[0], HEIGHT - 0.5, TOP_EXIT[1], HEIGHT)
    kit.pin(top, METAL3, "TOPP", *top_pin)
    kit.pin(top, METAL3, "TOPN", top_pin[0], -top_pin[3], top_pin[2], -top_pin[1])


def inverter(layout, top, x, wn, wp, lp, nmos_y):
    """Gate driver straddling the axis: nmos below, pmos above, input contacted left of the gate at y 0."""
    kit.place(top, kit.pcell(layout, "nmos", w=f"{wn}u", l="0.13u", ng="1"), x, nmos_y)
    kit.place(top, kit.pcell(layout, "pmos", w=f"{wp}u", l=f"{lp}u", ng="1"), x, 0.9)
    kit.strip(top, x + 0.15, -HEIGHT + RAIL, nmos_y)
    kit.strip(top, x + 0.15, 0.9 + wp, HEIGHT - RAIL)
    kit.box(top, METAL1, x + 0.58, nmos_y + wn - 0.05, x + 0.61 + lp, 0.95)
    kit.box(top, GATPOLY, x + 0.34, nmos_y + wn, x + 0.47, 0.9)
    kit.box(top, GATPOLY, x - 0.35, -0.15, x + 0.47, 0.15)
    gate_contact(top, x - 0.2, 0)


def draw_drivers(layout, top):
    # TOP to ptop, then ptop to ntop
    inverter(layout, top, DRIVER_X, 2, 3, 0.3, -2.6)
    inverter(layout, top, BUFFER_X, 0.3, 0.6, 0.2, -0.9)
    kit.box(top, NWELL, DRIVER_X - 0.31, 0.59, BUFFER_X + 1.19, HEIGHT - RAIL)

    # ptop along the axis on Metal2 over the nmos gate, ntop on Metal1 to it
    kit.box(top, METAL1, DRIVER_X + 0.58, -0.08, BUFFER_X - 0.05, 0.08)
    kit.via(top, METAL1, METAL2, DRIVER_X + 0.745, 0)
    kit.box(top, METAL2, DRIVER_X + 0.6, -0.1, PMOS_X + 0.55 + PITCH * (FINGERS - 1), 0.1)
    kit.box(top, METAL1, BUFFER_X + 0.58, -0.08, NMOS_X + 0.555, 0.08)

    kit.pin(top, METAL1, "TOP", 0, -0.08, DRIVER_X - 0.05, 0.08)
    kit.label(top, METAL2, "ptop", PMOS_X + 2.0, 0)
    kit.label(top, METAL1, "ntop", BUFFER_X + 1.5, 0)


def draw_bottom_plate(layout, top):
    """VINN BN VRL: SIN on the left nmos finger, REF on the right one, pmos above."""
    nmos_y = -5.6
    kit.place(top, kit.pcell(layout, "nmos", w="8u", l="0.13u", ng="2"), BN_X, nmos_y)
    kit.place(top, kit.pcell(layout, "pmos", w="1u", l="0.13u", ng="1"), BN_X, 1.0)
    kit.box(top, NWELL, PMOS_END, 0.69, BN_X + 1.12, HEIGHT - RAIL)

    # VINN and BN strips run up into the pmos
    kit.strip(top, BN_X + 0.15, nmos_y + 4.0, 1.0)
    kit.strip(top, BN_X + 0.66, nmos_y + 4.0, 1.0)
    for k, y in ((0, -3.25), (2, -2.6), (1, -1.95)):
        kit.via(top, METAL1, METAL2, BN_X + 0.15 + PITCH * k, y, horizontal=False)
    kit.box(top, METAL2, BN_X, -3.35, WIDTH, -3.15)
    kit.box(top, METAL2, BN_X + 1.02, -2.7, WIDTH, -2.5)
    kit.box(top, METAL2, BN_X + 0.51, -2.05, WIDTH, -1.85)

    # REF on the right gate above, SIN on the left gate below
    kit.box(top, GATPOLY, BN_X + 0.85, nmos_y + 4.18, BN_X + 0.98, -0.95)
    kit.box(top, GATPOLY, BN_X + 0.85, -1.25, BN_X + 1.49, -0.95)
    gate_contact(top, BN_X + 1.17, -1.1)
    kit.box(top, METAL1, BN_X + 1.17, -1.18, WIDTH, -1.02)
    kit.box(top, GATPOLY, BN_X + 0.34, -6.15, BN_X + 0.47, nmos_y - 0.18)
    gate_contact(top, BN_X + 0.405, -6.15)
    kit.box(top, METAL1, BN_X + 0.255, -6.23, WIDTH, -6.07)

    # SINB on the pmos gate above
    kit.box(top, GATPOLY, BN_X + 0.34, 2.18, BN_X + 0.47, 2.65)
    gate_contact(top, BN_X + 0.405, 2.5)
    kit.box(top, METAL1, BN_X + 0.405, 2.42, WIDTH, 2.58)

    for name, layer, y in (("VINN", METAL2, -3.25), ("VRL", METAL2, -2.6), ("BN", METAL2, -1.95)):
        kit.pin(top, layer, name, WIDTH - 0.4, y - 0.1, WIDTH, y + 0.1)
    for name, y in (("REF", -1.1), ("SIN", -6.15), ("SINB", 2.5)):
        kit.pin(top, METAL1, name, WIDTH - 0.4, y - 0.08, WIDTH, y + 0.08)


def draw_rails(layout, top):
    kit.place(top, kit.pcell(layout, "ptap1", w=f"{WIDTH}u", l=f"{RAIL}u"), 0, -HEIGHT)
    kit.box(top, METAL1, 0, -HEIGHT, WIDTH, -HEIGHT + RAIL)
    # the well tie is 0.6 um tall so that its buried layer is 1 um wide (NBL.a)
    kit.place(top, kit.pcell(layout, "ntap1", w=f"{WIDTH}u", l=f"{RAIL}u"), 0, HEIGHT - RAIL)
    kit.box(top, METAL1, 0, HEIGHT - RAIL, WIDTH, HEIGHT)
    kit.pin(top, METAL1, "VSS", 0, -HEIGHT, 1.0, -HEIGHT + RAIL)
    kit.pin(top, METAL1, "VDDA", 0, HEIGHT - RAIL, 1.0, HEIGHT)


def draw(layout, top):
    draw_rails(layout, top)
    draw_switches(layout, top)
    draw_drivers(layout, top)
    draw_bottom_plate(layout, top)


if __name__ == "__main__":
    kit.main("baira_sampler", draw, __doc__)
