#!/usr/bin/env python3
"""Draw baira_bias, the gated bias mirror, from the kit's PCells."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402


# rows (um): nmos actives start at y 0, pmos actives at PMOS_Y
PMOS_Y = 2.6
VSS_RAIL = (-1.5, -0.9)
VDDA_RAIL = (4.4, 5.0)
PDA_Y = 0.9
NBIAS_Y = (1.5, 1.7)

# columns: inverter, transmission gate, pull-down, diode
INVERTER_X, SWITCH_X, PULLDOWN_X, DIODE_X = 0.6, 2.0, 3.4, 4.8
WIDTH = 8.0

# an ng=1 PCell's strips and gate, from its origin
LEFT, RIGHT_SHORT, RIGHT_DIODE = (0.07, 0.23), (0.58, 0.74), (2.45, 2.61)
GATE_SHORT, GATE_DIODE = (0.34, 0.47), (0.34, 2.34)

# gate contact beyond the active edge, and its Metal1 pad
CONTACT_REACH = 0.35
PAD_NEAR, PAD_FAR, PAD_HALF = 0.22, 0.58, 0.15


def gate_contact(cell, gate, edge, direction, shift=0.0):
    """Contact a gate beyond its active edge at y = edge, up (1) or down (-1), shifted sideways by shift."""
    x = (gate[0] + gate[1]) / 2 + shift
    y = edge + direction * CONTACT_REACH
    kit.box(cell, kit.GATPOLY, gate[0], edge, gate[1], y)
    if shift:
        kit.box(cell, kit.GATPOLY, x, y - PAD_HALF, (gate[0] + gate[1]) / 2, y + PAD_HALF)
    kit.poly_contact(cell, x, y)
    kit.box(cell, kit.METAL1, x - PAD_HALF, edge + direction * PAD_NEAR, x + PAD_HALF, edge + direction * PAD_FAR)
    return x, y


def strip(cell, x0, side, y1, y2):
    kit.box(cell, kit.METAL1, x0 + side[0], y1, x0 + side[1], y2)


def draw(layout, top):
    nmos_short = kit.pcell(layout, "nmos", w="0.5u", l="0.13u")
    nmos_switch = kit.pcell(layout, "nmos", w="1u", l="0.13u")
    pmos_short = kit.pcell(layout, "pmos", w="1u", l="0.13u")
    diode = kit.pcell(layout, "nmos", w="1u", l="2u")
    ptap = kit.pcell(layout, "ptap1")
    ntap = kit.pcell(layout, "ntap1", w="1u", l="1u")

    # devices
    kit.place(top, nmos_short, INVERTER_X, 0)
    kit.place(top, pmos_short, INVERTER_X, PMOS_Y)
    kit.place(top, nmos_switch, SWITCH_X, 0)
    kit.place(top, pmos_short, SWITCH_X, PMOS_Y)
    kit.place(top, nmos_short, PULLDOWN_X, 0)
    # the diode keeps the PCell's orientation, gate along y, as the preamplifier's tail devices
    kit.place(top, diode, DIODE_X, 0)
    pmos_top = PMOS_Y + 1.0

    # rails and ties
    kit.box(top, kit.METAL1, 0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
    kit.box(top, kit.METAL1, 0, VDDA_RAIL[0], WIDTH, VDDA_RAIL[1])
    for x in (INVERTER_X - 0.4, DIODE_X + 1.0):
        kit.place(top, ptap, x, VSS_RAIL[0] - 0.09)
    kit.place(top, ntap, INVERTER_X + 0.9, VDDA_RAIL[0] - 0.03)
    # one pSD over both pmos, whose own implants would sit closer than pSD.b
    kit.box(top, kit.PSD, INVERTER_X - 0.18, PMOS_Y - 0.3, SWITCH_X + 0.99, PMOS_Y + 1.3)
    kit.box(top, kit.NWELL, INVERTER_X - 0.31, PMOS_Y - 0.31, SWITCH_X + 1.12, VDDA_RAIL[0] + 1.21)

    # sources to the rails
    strip(top, INVERTER_X, LEFT, VSS_RAIL[1], 0.5)
    strip(top, INVERTER_X, LEFT, pmos_top, VDDA_RAIL[0])
    strip(top, PULLDOWN_X, LEFT, VSS_RAIL[1], 0.5)
    strip(top, DIODE_X, LEFT, VSS_RAIL[1], 1.0)

    # power-down inverter, gates joined across the channel
    inverter = gate_contact(top, (INVERTER_X + GATE_SHORT[0], INVERTER_X + GATE_SHORT[1]), 0.5, 1, -0.2)
    kit.box(top, kit.GATPOLY, INVERTER_X + GATE_SHORT[0], 0.5, INVERTER_X + GATE_SHORT[1], PMOS_Y)
    strip(top, INVERTER_X, RIGHT_SHORT, -0.58, pmos_top)

    # series switch, gates contacted outside the rows
    strip(top, SWITCH_X, LEFT, 0, pmos_top)
    strip(top, SWITCH_X, RIGHT_SHORT, 0, pmos_top)
    switch_n = gate_contact(top, (SWITCH_X + GATE_SHORT[0], SWITCH_X + GATE_SHORT[1]), 0, -1)
    switch_p = gate_contact(top, (SWITCH_X + GATE_SHORT[0], SWITCH_X + GATE_SHORT[1]), pmos_top, 1)
    kit.box(top, kit.METAL1, INVERTER_X + RIGHT_SHORT[0], -0.58, switch_n[0] + PAD_HALF, -0.22)

    # gate pull-down and diode on the nbias line
    pulldown = gate_contact(top, (PULLDOWN_X + GATE_SHORT[0], PULLDOWN_X + GATE_SHORT[1]), 0.5, 1, -0.2)
    strip(top, PULLDOWN_X, RIGHT_SHORT, 0, NBIAS_Y[1])
    gate_contact(top, (DIODE_X + GATE_DIODE[0], DIODE_X + GATE_DIODE[1]), 1.0, 1)
    strip(top, DIODE_X, RIGHT_DIODE, 0, NBIAS_Y[1])
    kit.box(top, kit.METAL1, SWITCH_X + RIGHT_SHORT[0], NBIAS_Y[0], DIODE_X + RIGHT_DIODE[1], NBIAS_Y[1])

    # pda on Metal2 over the nmos row, with a spur up to the switch's pmos gate
    kit.box(top, kit.METAL2, 0, PDA_Y - 0.1, pulldown[0] + 0.1, PDA_Y + 0.1)
    kit.via(top, kit.METAL1, kit.METAL2, inverter[0], PDA_Y)
    kit.via(top, kit.METAL1, kit.METAL2, pulldown[0], PDA_Y)
    kit.via(top, kit.METAL1, kit.METAL2, switch_p[0], switch_p[1] + 0.05, horizontal=False)
    kit.box(top, kit.METAL2, switch_p[0] - 0.1, PDA_Y, switch_p[0] + 0.1, switch_p[1] + 0.05)

    # ports
    kit.pin(top, kit.METAL1, "VSS", 0, VSS_RAIL[0], 0.6, VSS_RAIL[1])
    kit.pin(top, kit.METAL1, "VDDA", 0, VDDA_RAIL[0], 0.6, VDDA_RAIL[1])
    kit.pin(top, kit.METAL2, "PDA", 0, PDA_Y - 0.1, 0.4, PDA_Y + 0.1)
    kit.pin(top, kit.METAL1, "IBIAS", SWITCH_X + LEFT[0], 1.2, SWITCH_X + LEFT[1], 2.4)
    kit.pin(top, kit.METAL1, "NBIAS", DIODE_X + 1.9, NBIAS_Y[0], DIODE_X + RIGHT_DIODE[1], NBIAS_Y[1])
    kit.label(top, kit.METAL1, "PDAB", INVERTER_X + 0.66, 1.8)


if __name__ == "__main__":
    kit.main("baira_bias", draw, __doc__)
