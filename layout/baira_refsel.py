#!/usr/bin/env python3
"""Draw baira_refsel, the VREFH selector with its break-before-make and gate drivers."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, VIA1, VIA2  # noqa: E402


# rows (um): rails, reference bands and device rows, bottom to top
VSS_RAIL = (0.0, 0.4)
VRF_BAND = (0.8, 2.6)
NMOS_Y = 3.0
VREFH_BAND = (5.6, 8.6)
PMOS_Y = 9.2
VRH_BAND = (11.8, 13.4)
VDDA_RAIL = (13.8, 14.4)
NWELL_BOTTOM = 8.89
NWELL_TOP = 14.64

# switch gate bars, each contacted at its left end where its driver is
NMOS_BAR, PMOS_BAR = (5.1, 5.4), (8.8, 9.1)

# logic tracks on Metal2 between the rows
COARSE_TRACK, GF_TRACK, SHARED_TRACK, AF_TRACK, PH_TRACK = 4.75, 5.25, 6.25, 7.25, 8.25

# switches: 8 um fingers turned on their side, so each sits in its row at the kit's 0.51 um
# finger pitch, with even strips on the reference and odd ones on VREFH
SWITCH_X = 13.6
FINGER_WIDTH, FINGER_PITCH = 8.0, 0.51
PMOS_FINGERS, NMOS_FINGERS = 4, 3
CONTACT_X = SWITCH_X - 0.6
RIGHT_EDGE = SWITCH_X + 9.0

# Metal2 straps across the strips, alternating between the reference and VREFH
STRAP_PITCH, STRAP_WIDTH = 1.0, 0.4
STRAPS = 8

# via arrays: cut, space inside an array (V1.b1, V2.b1) and margin to the metal edge
CUT, CUT_SPACE, CUT_MARGIN = 0.19, 0.29, 0.1


def via_array(top, layer, x1, y1, x2, y2):
    pitch = CUT + CUT_SPACE
    columns = int((x2 - x1 - 2 * CUT_MARGIN - CUT) / pitch) + 1
    rows = int((y2 - y1 - 2 * CUT_MARGIN - CUT) / pitch) + 1
    left = (x1 + x2 - (columns - 1) * pitch - CUT) / 2
    bottom = (y1 + y2 - (rows - 1) * pitch - CUT) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            kit.box(top, layer, x, y, x + CUT, y + CUT)


def band(top, x1, x2, y1, y2, with_metal1=False):
    """A wide bus of stacked Metal2 and Metal3, over Metal1 where the devices reach it."""
    kit.box(top, METAL2, x1, y1, x2, y2)
    kit.box(top, METAL3, x1, y1, x2, y2)
    via_array(top, VIA2, x1, y1, x2, y2)
    if with_metal1:
        kit.box(top, METAL1, x1, y1, x2, y2)
        via_array(top, VIA1, x1, y1, x2, y2)


def to_rails(top, x, nmos_top, pmos_top, nmos_strips=(0.07,), pmos_strips=(0.07,)):
    for strip in nmos_strips:
        kit.box(top, METAL1, x + strip, VSS_RAIL[1], x + strip + 0.16, nmos_top)
    for strip in pmos_strips:
        kit.box(top, METAL1, x + strip, pmos_top, x + strip + 0.16, VDDA_RAIL[0])


def inverter(layout, top, x, nmos, pmos, input_track, output_track):
    """Inverter in one column; nmos and pmos are (w, l) in um. Returns the input and output x."""
    (wn, ln), (wp, lp) = nmos, pmos
    kit.place(top, kit.pcell(layout, "nmos", w=f"{wn}u", l=f"{ln}u", ng="1"), x, NMOS_Y)
    kit.place(top, kit.pcell(layout, "pmos", w=f"{wp}u", l=f"{lp}u", ng="1"), x, PMOS_Y)
    to_rails(top, x, NMOS_Y, PMOS_Y + wp)

    kit.box(top, GATPOLY, x + 0.34, NMOS_Y + wn, x + 0.47, PMOS_Y)
    kit.box(top, GATPOLY, x, input_track - 0.15, x + 0.47, input_track + 0.15)
    kit.gate_pad(top, x + 0.15, input_track)

    right = x + 0.61 + max(ln, lp)
    kit.box(top, METAL1, x + 0.45 + ln, NMOS_Y, right, PMOS_Y + wp)
    output = (x + 0.45 + ln + right) / 2
    kit.via(top, METAL1, METAL2, output, output_track, horizontal=False)
    return x + 0.15, output


def nor(layout, top, x, wn, wp, outer_track, inner_track, output_track):
    """Two-input NOR, nmos VSS OUT VSS at 0.13 um, pmos VDDA MID OUT at 0.3 um.

    The outer input drives the pmos next to VDDA. Returns the outer, inner and output x.
    """
    kit.place(top, kit.pcell(layout, "nmos", w=f"{2 * wn}u", l="0.13u", ng="2"), x, NMOS_Y)
    kit.place(top, kit.pcell(layout, "pmos", w=f"{2 * wp}u", l="0.3u", ng="2"), x, PMOS_Y)
    to_rails(top, x, NMOS_Y, PMOS_Y + wp, nmos_strips=(0.07, 1.09))

    # the inner gates sit at different x in the two PCells, so the poly steps over above the nmos
    kit.box(top, GATPOLY, x + 0.34, NMOS_Y + wn, x + 0.47, PMOS_Y)
    kit.box(top, GATPOLY, x + 0.85, NMOS_Y + wn + 0.15, x + 1.15, NMOS_Y + wn + 0.45)
    kit.box(top, GATPOLY, x + 1.02, NMOS_Y + wn + 0.15, x + 1.15, PMOS_Y)
    kit.box(top, GATPOLY, x, outer_track - 0.15, x + 0.47, outer_track + 0.15)
    kit.box(top, GATPOLY, x + 1.02, inner_track - 0.15, x + 2.1, inner_track + 0.15)
    kit.gate_pad(top, x + 0.15, outer_track)
    kit.gate_pad(top, x + 1.95, inner_track)

    kit.box(top, METAL1, x + 0.58, NMOS_Y, x + 0.74, output_track + 0.145)
    kit.box(top, METAL1, x + 0.58, output_track - 0.145, x + 1.59, output_track + 0.145)
    kit.box(top, METAL1, x + 1.43, output_track - 0.145, x + 1.59, PMOS_Y + wp)
    kit.via(top, METAL1, METAL2, x + 1.1, output_track, horizontal=False)
    return x + 0.15, x + 1.95, x + 1.1


def draw_logic(layout, top):
    # break-before-make and drivers, left to right towards the switches
    coarse_in, cb_out = inverter(layout, top, 0.6, (0.3, 0.13), (0.5, 0.3), COARSE_TRACK, SHARED_TRACK)
    cb_in, gf_in, ah_out = nor(layout, top, 2.0, 0.3, 1, SHARED_TRACK, GF_TRACK, SHARED_TRACK)
    ah_in, ph_out = inverter(layout, top, 4.6, (0.3, 0.13), (2, 0.2), SHARED_TRACK, PH_TRACK)
    ph_in, hon_out = inverter(layout, top, 6.0, (0.3, 0.13), (0.5, 0.3), PH_TRACK, SHARED_TRACK)
    coarse_nor, hon_in, af_out = nor(layout, top, 7.4, 0.3, 1, COARSE_TRACK, SHARED_TRACK, AF_TRACK)
    af_in, pf_out = inverter(layout, top, 10.0, (0.3, 0.13), (0.5, 0.3), AF_TRACK, SHARED_TRACK)
    pf_in, gf_out = inverter(layout, top, 11.4, (1, 0.13), (0.6, 0.2), SHARED_TRACK, GF_TRACK)

    # one implant over every pmos of the row, the switch's included
    kit.box(top, PSD, 0.42, PMOS_Y - 0.3, SWITCH_X + FINGER_WIDTH + 0.3,
            PMOS_Y + FINGER_PITCH * PMOS_FINGERS + 0.48)

    # tracks
    kit.track(top, COARSE_TRACK, 0.145, coarse_nor)
    kit.track(top, SHARED_TRACK, cb_out, cb_in)
    kit.track(top, SHARED_TRACK, ah_out, ah_in)
    kit.track(top, SHARED_TRACK, hon_out, hon_in)
    kit.track(top, SHARED_TRACK, pf_out, pf_in)
    kit.track(top, AF_TRACK, af_out, af_in)
    kit.track(top, GF_TRACK, gf_in, CONTACT_X)
    kit.track(top, PH_TRACK, ph_out, CONTACT_X)
    kit.pin(top, METAL2, "COARSE", 0, COARSE_TRACK - 0.1, 0.4, COARSE_TRACK + 0.1)
    return hon_out


def switch(layout, top, kind, fingers, y, reference_end, vrefh_end):
    """One switch on its side with its strips strapped on Metal2 to both bands."""
    kit.place(top, kit.pcell(layout, kind, w=f"{FINGER_WIDTH * fingers:g}u", l="0.13u", ng=str(fingers)),
              SWITCH_X + FINGER_WIDTH, y, rotation=90)
    strips = [y + 0.15 + FINGER_PITCH * k for k in range(fingers + 1)]
    reference, vrefh = strips[0::2], strips[1::2]
    for index in range(STRAPS):
        x = SWITCH_X + STRAP_PITCH * (index + 0.5)
        ours, end = (reference, reference_end) if index % 2 == 0 else (vrefh, vrefh_end)
        far = max(ours, key=lambda strip: abs(strip - end))
        reach = far - 0.145 if end > far else far + 0.145
        kit.box(top, METAL2, x - STRAP_WIDTH / 2, min(end, reach), x + STRAP_WIDTH / 2, max(end, reach))
        for strip in ours:
            kit.via(top, METAL1, METAL2, x, strip)

    # the gates are joined by a poly spine left of the active, 0.1 um clear of it (Gat.d)
    last_gate = y + 0.34 + FINGER_PITCH * (fingers - 1) + 0.13
    return SWITCH_X - 0.45, SWITCH_X - 0.1, y + 0.34, last_gate


def draw_switches(layout, top):
    spine_left, spine_right, first_gate, last_gate = switch(layout, top, "nmos", NMOS_FINGERS, NMOS_Y,
                                                       VRF_BAND[1], VREFH_BAND[0])
    kit.box(top, GATPOLY, spine_left, first_gate, spine_right, NMOS_BAR[1])
    kit.box(top, GATPOLY, CONTACT_X - 0.15, NMOS_BAR[0], spine_right, NMOS_BAR[1])
    gf = (NMOS_BAR[0] + NMOS_BAR[1]) / 2
    kit.poly_contact(top, CONTACT_X, gf)
    kit.box(top, METAL1, CONTACT_X - 0.15, gf - 0.16, CONTACT_X + 0.15, gf + 0.16)
    kit.via(top, METAL1, METAL2, CONTACT_X, GF_TRACK)

    spine_left, spine_right, first_gate, last_gate = switch(layout, top, "pmos", PMOS_FINGERS, PMOS_Y,
                                                       VRH_BAND[0], VREFH_BAND[1])
    kit.box(top, GATPOLY, spine_left, PMOS_BAR[0], spine_right, last_gate)
    kit.box(top, GATPOLY, CONTACT_X - 0.15, PMOS_BAR[0], spine_right, PMOS_BAR[1])
    ph = (PMOS_BAR[0] + PMOS_BAR[1]) / 2
    kit.poly_contact(top, CONTACT_X, ph)
    kit.box(top, METAL1, CONTACT_X - 0.15, PH_TRACK - 0.145, CONTACT_X + 0.15, ph + 0.16)
    kit.via(top, METAL1, METAL2, CONTACT_X, PH_TRACK, horizontal=False)

    # wide buses: the references from the left edge, VREFH out of the right edge
    switch_right = SWITCH_X + FINGER_WIDTH
    band(top, 0, switch_right, *VRF_BAND)
    band(top, 0, switch_right, *VRH_BAND)
    band(top, SWITCH_X, RIGHT_EDGE, *VREFH_BAND, with_metal1=True)
    kit.pin(top, METAL3, "VRF", 0, VRF_BAND[0], 0.6, VRF_BAND[1])
    kit.pin(top, METAL3, "VRH", 0, VRH_BAND[0], 0.6, VRH_BAND[1])
    kit.pin(top, METAL3, "VREFH", RIGHT_EDGE - 0.6, VREFH_BAND[0], RIGHT_EDGE, VREFH_BAND[1])
    return (CONTACT_X, ph), (CONTACT_X, gf)


def draw_supplies(layout, top):
    kit.box(top, METAL1, 0, VSS_RAIL[0], RIGHT_EDGE, VSS_RAIL[1])
    kit.place(top, kit.pcell(layout, "ptap1", w=f"{RIGHT_EDGE - 0.6:.2f}u", l="0.3u"), 0.3, VSS_RAIL[0] + 0.05)
    kit.box(top, METAL1, 0, VDDA_RAIL[0], RIGHT_EDGE, VDDA_RAIL[1])
    kit.place(top, kit.pcell(layout, "ntap1", w=f"{RIGHT_EDGE - 0.6:.2f}u", l="0.6u"), 0.3, VDDA_RAIL[0])
    kit.box(top, NWELL, 0, NWELL_BOTTOM, RIGHT_EDGE, NWELL_TOP)
    kit.pin(top, METAL1, "VSS", 0, VSS_RAIL[0], 1.0, VSS_RAIL[1])
    kit.pin(top, METAL1, "VDDA", 0, VDDA_RAIL[0], 1.0, VDDA_RAIL[1])


def draw(layout, top):
    draw_supplies(layout, top)
    hon_out = draw_logic(layout, top)
    ph, gf = draw_switches(layout, top)

    # inner nets for probes
    kit.label(top, METAL1, "ph", *ph)
    kit.label(top, METAL1, "gf", *gf)
    kit.label(top, METAL1, "hon", hon_out, PMOS_Y - 0.3)


if __name__ == "__main__":
    kit.main("baira_refsel", draw, __doc__)
