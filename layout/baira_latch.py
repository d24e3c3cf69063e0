#!/usr/bin/env python3
"""Draw baira_latch, the StrongARM latch with its clock gate and output latch."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD  # noqa: E402


# the cell is drawn about x = 0, the N side (INP, DIFFN, LATN) on the left
HALF_WIDTH = 8.6
RAIL = 0.3
# the well tie is 0.6 um tall so that its buried layer is 1 um wide (NBL.a)
WELL_TIE = 0.6

# finger pitch of the kit's 0.5 um PCells
PITCH_PAIR = 0.88

# input pair: 18 fingers of 1.5 um, a dummy at each end, ABBA BAAB in pairs of fingers
PAIR_X, PAIR_Y = -8.07, 5.4
PAIR_ORDER = "DAABBBBAABBAAAABBD"
# the gate, DIFF and latch-node buses change tracks at the axis, so each node has the same wiring
GATE_LOW, GATE_HIGH = 4.15, 4.65
DIFF_LOW, DIFF_HIGH = 7.4, 7.9

TAIL_Y, TAIL_BAR, TAIL_GATE = 1.2, 3.5, 0.82
LCLK_X = 4.6
CROSS_N_Y, CROSS_P_Y, RESET_Y = 8.6, 12.1, 15.0
LAT_LOW, LAT_HIGH = 11.2, 11.7
VDDA_BUS, LCLK_LINE, LANDING = 14.6, 15.9, 16.5
CROSS_X = 2.64

# logic rows: rail, nmos, four tracks, pmos, rail
ROW_BASES = (17.2, 25.2)
STRAP_X = 8.4


def stack(top, x, y):
    """Metal1 to Metal3 on one spot, padded to the minimum areas."""
    kit.via(top, METAL1, METAL3, x, y)
    kit.box(top, METAL1, x - 0.15, y - 0.16, x + 0.15, y + 0.16)
    kit.box(top, METAL2, x - 0.24, y - 0.16, x + 0.24, y + 0.16)


def crossed_buses(top, low, high, sign, lower_reach, upper_reach, bridge=METAL1):
    """Two Metal2 buses that swap tracks at the axis.

    With sign 1 the net that crosses on the bridge layer runs low on the left
    and high on the right, and the other net jogs on Metal2, high on the left
    and low on the right; sign -1 is the mirror image. The reaches are the
    outer ends, as distances from the axis.
    """
    def box(layer, x1, y1, x2, y2):
        kit.box(top, layer, sign * x1, y1, sign * x2, y2)

    lower, upper = (METAL1, METAL2) if bridge == METAL1 else (METAL2, bridge)
    box(METAL2, -lower_reach - 0.145, low - 0.1, -0.45, low + 0.1)
    kit.via(top, lower, upper, -sign * 0.45, low, horizontal=False)
    box(bridge, -0.555, low - 0.1, 0.555, low + 0.1)
    box(bridge, 0.345, low - 0.1, 0.555, high + 0.145)
    kit.via(top, lower, upper, sign * 0.45, high, horizontal=False)
    box(METAL2, 0.45, high - 0.1, upper_reach + 0.145, high + 0.1)

    box(METAL2, -upper_reach - 0.145, high - 0.1, 0.1, high + 0.1)
    box(METAL2, -0.1, low - 0.1, 0.1, high + 0.1)
    box(METAL2, -0.1, low - 0.1, lower_reach + 0.145, low + 0.1)


def draw_core(layout, top):
    # substrate ties and VSS rail
    kit.place(top, kit.pcell(layout, "ptap1", w="17u", l="0.3u"), -8.5, 0)
    kit.box(top, METAL1, -HALF_WIDTH, 0, HALF_WIDTH, RAIL)

    # tail: VSS TAILMID TAIL TAILMID VSS, TAIL on the axis
    kit.place(top, kit.pcell(layout, "nmos", w="8u", l="0.13u", ng="4"), -1.17, TAIL_Y)
    for x in (-1.02, 1.02):
        kit.strip(top, x, RAIL, TAIL_Y)
    for x in (-0.51, 0.51):
        kit.via(top, METAL1, METAL2, x, TAIL_Y + 1.0, horizontal=False)
    kit.box(top, METAL2, -0.615, TAIL_Y + 0.855, 0.615, TAIL_Y + 1.145)
    kit.strip(top, 0, TAIL_Y + 2.0, TAIL_BAR)
    kit.box(top, GATPOLY, -0.83, 0.67, 0.83, TAIL_Y - 0.18)
    kit.poly_contact(top, 0, TAIL_GATE)
    kit.via(top, METAL1, METAL2, 0, TAIL_GATE)
    kit.box(top, METAL1, -0.15, TAIL_GATE - 0.16, 0.15, TAIL_GATE + 0.16)
    kit.box(top, METAL1, -8.0, TAIL_BAR, 8.0, TAIL_BAR + 0.3)

    # input pair, gates contacted below, drains taken up
    kit.place(top, kit.pcell(layout, "nmos", w="27u", l="0.5u", ng="18"), PAIR_X, PAIR_Y)
    diffusion = [PAIR_X + 0.15 + PITCH_PAIR * k for k in range(19)]
    for k, x in enumerate(diffusion):
        if k % 2 == 1 or k in (0, 18):
            kit.strip(top, x, TAIL_BAR, PAIR_Y)
        else:
            kit.strip(top, x, PAIR_Y + 1.5, DIFF_HIGH + 0.145)
            low = (PAIR_ORDER[k - 1] == "A") == (x < 0)
            kit.via(top, METAL1, METAL2, x, DIFF_LOW if low else DIFF_HIGH, horizontal=False)
    for j, kind in enumerate(PAIR_ORDER):
        x = diffusion[j] + 0.44
        kit.box(top, GATPOLY, x - 0.25, PAIR_Y - 0.5, x + 0.25, PAIR_Y - 0.18)
        kit.poly_contact(top, x, PAIR_Y - 0.35)
        if kind == "D":
            # dummy gates on TAIL, tied to the outer strip
            outer = diffusion[0] if j == 0 else diffusion[18]
            kit.box(top, METAL1, min(outer - 0.08, x - 0.15), PAIR_Y - 0.43,
                    max(outer + 0.08, x + 0.15), PAIR_Y - 0.27)
            continue
        kit.box(top, METAL1, x - 0.15, GATE_LOW - 0.105, x + 0.15, PAIR_Y - 0.27)
        high = (kind == "A") == (x < 0)
        kit.via(top, METAL1, METAL2, x, GATE_HIGH if high else GATE_LOW, horizontal=False)
    b_gates = [diffusion[j] + 0.44 for j, kind in enumerate(PAIR_ORDER) if kind == "B"]
    crossed_buses(top, GATE_LOW, GATE_HIGH, 1, -min(b_gates), HALF_WIDTH - 0.145, bridge=METAL3)
    kit.pin(top, METAL2, "INP", -HALF_WIDTH, GATE_HIGH - 0.1, -HALF_WIDTH + 0.4, GATE_HIGH + 0.1)
    kit.pin(top, METAL2, "INN", HALF_WIDTH - 0.4, GATE_HIGH - 0.1, HALF_WIDTH, GATE_HIGH + 0.1)
    drains_n = [diffusion[k] for k in range(2, 18, 2) if PAIR_ORDER[k - 1] == "A"]
    crossed_buses(top, DIFF_LOW, DIFF_HIGH, 1, -min(drains_n), max(drains_n))

    # both halves, mirror images; side -1 is the N side
    for side in (-1, 1):
        centre = side * CROSS_X
        origin = centre - 1.03

        # cross-coupled nmos, sources down to the own DIFF bus
        kit.place(top, kit.pcell(layout, "nmos", w="4u", l="0.5u", ng="2"), origin, CROSS_N_Y)
        for x in (centre - 0.88, centre + 0.88):
            kit.strip(top, x, DIFF_LOW - 0.145, CROSS_N_Y)
            kit.via(top, METAL1, METAL2, x, DIFF_LOW, horizontal=False)

        # cross-coupled pmos, gates joined to the nmos gates
        kit.place(top, kit.pcell(layout, "pmos", w="4u", l="0.5u", ng="2"), origin, CROSS_P_Y)
        for gate in (origin + 0.34, origin + 1.22):
            kit.box(top, GATPOLY, gate, CROSS_N_Y + 2.18, gate + 0.5, CROSS_P_Y - 0.18)

        # the latch node runs from the nmos drain through the pmos and reset drains to its landing
        kit.strip(top, centre, CROSS_N_Y + 2.0, LANDING + 0.2)
        kit.via(top, METAL1, METAL2, centre, LAT_LOW, horizontal=False)
        inner = centre - side * 0.88
        outer_gate = origin + 0.34 if side < 0 else origin + 1.72
        kit.gate_pad(top, inner, LAT_HIGH, outer_gate)

        # pmos sources up to the VDDA bus
        for x in (centre - 0.88, centre + 0.88):
            kit.strip(top, x, CROSS_P_Y + 2.0, VDDA_BUS + 0.145)
            kit.via(top, METAL1, METAL2, x, VDDA_BUS, horizontal=False)

        # reset pmos: latch node, VDDA, DIFF node, outwards from the latch node
        kit.place(top, kit.pcell(layout, "pmos", w="1u", l="0.13u", ng="2"),
                  centre - side * 0.15, RESET_Y, mirror=side < 0)
        source = centre + side * 0.51
        diff = centre + side * 1.02
        kit.strip(top, source, VDDA_BUS - 0.145, RESET_Y)
        kit.box(top, METAL1, min(source, centre + side * 0.88) - 0.105, VDDA_BUS - 0.145,
                max(source, centre + side * 0.88) + 0.105, VDDA_BUS + 0.145)
        kit.strip(top, diff, RESET_Y + 0.5, LANDING + 0.2)
        gates = sorted((centre + side * 0.255, centre + side * 0.765))
        kit.box(top, GATPOLY, gates[0] - 0.065, RESET_Y + 0.58, gates[1] + 0.065, RESET_Y + 0.8)
        kit.box(top, GATPOLY, source - 0.15, RESET_Y + 0.75, source + 0.15, LCLK_LINE + 0.15)
        kit.poly_contact(top, source, LCLK_LINE)
        kit.box(top, METAL1, source - 0.15, LCLK_LINE - 0.16, source + 0.15, LCLK_LINE + 0.16)
        kit.via(top, METAL1, METAL2, source, LCLK_LINE)

        # one implant over both pmos rows of the half
        kit.box(top, PSD, min(origin, centre + side * 1.17) - 0.18, CROSS_P_Y - 0.3,
                max(origin + 2.06, centre + side * 1.17) + 0.18, RESET_Y + 0.8)

        # landings: the DIFF node goes down on Metal3 to its bus, the latch node up to the logic
        stack(top, centre, LANDING)
        stack(top, diff, LANDING)
        kit.box(top, METAL3, diff - 0.1, DIFF_LOW - 0.1, diff + 0.1, LANDING)
        kit.via(top, METAL2, METAL3, diff, DIFF_LOW)

    # latch node tracks between the nmos and pmos rows, LATP crossing on Metal1 where DIFFN does
    crossed_buses(top, LAT_LOW, LAT_HIGH, -1, CROSS_X, CROSS_X - 0.88)

    # pmos well with its tie on the axis, VDDA bus and LCLK line
    kit.box(top, NWELL, -4.3, CROSS_P_Y - 0.31, 4.3, RESET_Y + 1.2)
    kit.place(top, kit.pcell(layout, "ntap1", w="1u", l="0.3u"), -0.5, VDDA_BUS - 0.15)
    kit.via(top, METAL1, METAL2, 0, VDDA_BUS)
    kit.box(top, METAL2, -HALF_WIDTH, VDDA_BUS - 0.1, HALF_WIDTH, VDDA_BUS + 0.1)
    # LCLK comes down the axis to its line and goes on to the tail on both sides,
    # which leaves the axis free for the bus crossings
    kit.track(top, LCLK_LINE, -LCLK_X, LCLK_X)
    kit.via(top, METAL2, METAL3, 0, LCLK_LINE)
    kit.track(top, TAIL_GATE, -LCLK_X, LCLK_X)
    for x in (-LCLK_X, LCLK_X):
        kit.box(top, METAL3, x - 0.1, TAIL_GATE, x + 0.1, LCLK_LINE)
        kit.via(top, METAL2, METAL3, x, TAIL_GATE)
        kit.via(top, METAL2, METAL3, x, LCLK_LINE)

    # inner net labels for probes
    kit.label(top, METAL2, "DIFFN", -5.0, DIFF_LOW)
    kit.label(top, METAL2, "DIFFP", 5.0, DIFF_LOW)
    kit.label(top, METAL1, "LATN", -CROSS_X, CROSS_N_Y + 2.5)
    kit.label(top, METAL1, "LATP", CROSS_X, CROSS_N_Y + 2.5)
    kit.label(top, METAL2, "LCLK", 1.0, LCLK_LINE)


def row_frame(layout, top, base):
    """Rails, ties and well of a logic row; returns nmos y, pmos y, tracks and rail centres."""
    nmos_y = base + 0.8
    tracks = [nmos_y + 1.4 + 0.5 * k for k in range(4)]
    pmos_y = nmos_y + 3.3
    vdda = pmos_y + 2.6
    kit.place(top, kit.pcell(layout, "ptap1", w="17u", l="0.3u"), -8.5, base)
    kit.box(top, METAL1, -HALF_WIDTH, base, HALF_WIDTH, base + RAIL)
    kit.place(top, kit.pcell(layout, "ntap1", w="17u", l=f"{WELL_TIE}u"), -8.5, vdda)
    kit.box(top, METAL1, -HALF_WIDTH, vdda, HALF_WIDTH, vdda + WELL_TIE)
    kit.box(top, NWELL, -8.84, pmos_y - 0.31, 8.84, vdda + WELL_TIE + 0.24)
    return nmos_y, pmos_y, tracks, (base + RAIL / 2, vdda + WELL_TIE / 2)


def implant(top, frame, x1, x2):
    """One pSD over the row's pmos, so that the gaps between gates stay legal."""
    pmos_y = frame[1]
    kit.box(top, PSD, x1 - 0.18, pmos_y - 0.3, x2 + 0.18, pmos_y + 2.3)


def flipped(top, x0, sign):
    """Boxes and PCells of a gate drawn from x0 towards sign, so a gate and its mirror image share code."""
    def box(layer, u1, y1, u2, y2):
        kit.box(top, layer, x0 + sign * u1, y1, x0 + sign * u2, y2)

    def device(cell, y):
        kit.place(top, cell, x0, y, mirror=sign < 0)

    return box, device


def inverter(layout, top, frame, x0, wn, wp, input_track, output_track, sign=1):
    nmos_y, pmos_y, _, (vss, vdda) = frame
    box, device = flipped(top, x0, sign)
    device(kit.pcell(layout, "nmos", w=f"{wn}u", l="0.13u", ng="1"), nmos_y)
    device(kit.pcell(layout, "pmos", w=f"{wp}u", l="0.13u", ng="1"), pmos_y)
    box(METAL1, 0.07, vss, 0.23, nmos_y)
    box(METAL1, 0.07, pmos_y + wp, 0.23, vdda)
    box(METAL1, 0.58, nmos_y, 0.74, pmos_y + wp)
    box(GATPOLY, 0.34, nmos_y + wn, 0.47, pmos_y)
    box(GATPOLY, 0, input_track - 0.15, 0.47, input_track + 0.15)
    kit.gate_pad(top, x0 + sign * 0.15, input_track)
    kit.via(top, METAL1, METAL2, x0 + sign * 0.66, output_track, horizontal=False)
    return x0 + sign * 0.15, x0 + sign * 0.66


def nor(layout, top, frame, x0, wn, wp, first_track, second_track, output_track, sign=1):
    """Two-input NOR: nmos VSS OUT VSS, pmos VDDA MID OUT; first input is the one next to VDDA."""
    nmos_y, pmos_y, _, (vss, vdda) = frame
    box, device = flipped(top, x0, sign)
    device(kit.pcell(layout, "nmos", w=f"{2 * wn}u", l="0.13u", ng="2"), nmos_y)
    device(kit.pcell(layout, "pmos", w=f"{2 * wp}u", l="0.13u", ng="2"), pmos_y)
    box(METAL1, 0.07, vss, 0.23, nmos_y)
    box(METAL1, 1.09, vss, 1.25, nmos_y)
    box(METAL1, 0.07, pmos_y + wp, 0.23, vdda)
    link = nmos_y + wn + 0.2
    box(METAL1, 0.58, nmos_y, 0.74, link + 0.16)
    box(METAL1, 0.58, link, 1.25, link + 0.16)
    box(METAL1, 1.09, link, 1.25, pmos_y + wp)
    for gate in (0.34, 0.85):
        box(GATPOLY, gate, nmos_y + wn, gate + 0.13, pmos_y)
    box(GATPOLY, 0, first_track - 0.15, 0.47, first_track + 0.15)
    box(GATPOLY, 0.85, second_track - 0.15, 1.8, second_track + 0.15)
    kit.gate_pad(top, x0 + sign * 0.15, first_track)
    kit.gate_pad(top, x0 + sign * 1.65, second_track)
    kit.via(top, METAL1, METAL2, x0 + sign * 1.17, output_track, horizontal=False)
    return x0 + sign * 0.15, x0 + sign * 1.65, x0 + sign * 1.17


def draw_logic(layout, top):
    # output latch row: inverters on the latch nodes inside, NOR latch outside
    frame = row_frame(layout, top, ROW_BASES[0])
    lat, set_reset, dec, decb = frame[2]
    latn, set_out = inverter(layout, top, frame, -CROSS_X - 0.15, 0.5, 1, lat, set_reset)
    latp, reset_out = inverter(layout, top, frame, CROSS_X + 0.15, 0.5, 1, lat, set_reset, sign=-1)
    set_in, dec_in, decb_out = nor(layout, top, frame, -5.09, 0.5, 2, set_reset, dec, decb)
    reset_in, decb_in, dec_out = nor(layout, top, frame, 5.09, 0.5, 2, set_reset, decb, dec, sign=-1)
    implant(top, frame, -5.09, 5.09)
    kit.track(top, set_reset, set_in, set_out)
    kit.track(top, set_reset, reset_out, reset_in)
    kit.track(top, dec, dec_in, HALF_WIDTH - 0.145)
    kit.track(top, decb, decb_out, decb_in)
    kit.pin(top, METAL2, "DEC", HALF_WIDTH - 0.4, dec - 0.1, HALF_WIDTH, dec + 0.1)
    for x in (latn, latp):
        stack(top, x, lat)
        kit.box(top, METAL3, x - 0.1, LANDING, x + 0.1, lat)
    vss_low, vdda_low = frame[3]

    # clock gate row, LCLK = LEN and not CLK, driven onto the axis
    frame = row_frame(layout, top, ROW_BASES[1])
    first, second, third, _ = frame[2]
    len_in, lenb_out = inverter(layout, top, frame, -5.7, 0.5, 1, first, second)
    lenb_in, clk_in, gate_out = nor(layout, top, frame, -4.3, 0.5, 2, second, third, second)
    gate_in, gateb_out = inverter(layout, top, frame, -2.0, 0.5, 1, second, first)
    gateb_in, lclk_out = inverter(layout, top, frame, -0.66, 1, 2, first, third)
    implant(top, frame, -5.7, -0.66 + 0.81)
    kit.track(top, first, -HALF_WIDTH + 0.145, len_in)
    kit.track(top, second, lenb_out, lenb_in)
    kit.track(top, third, -HALF_WIDTH + 0.145, clk_in)
    kit.track(top, second, gate_out, gate_in)
    kit.track(top, first, gateb_out, gateb_in)
    kit.pin(top, METAL2, "LEN", -HALF_WIDTH, first - 0.1, -HALF_WIDTH + 0.4, first + 0.1)
    kit.pin(top, METAL2, "CLK", -HALF_WIDTH, third - 0.1, -HALF_WIDTH + 0.4, third + 0.1)
    stack(top, lclk_out, third)
    kit.box(top, METAL3, -0.1, LCLK_LINE, 0.1, third)
    kit.label(top, METAL1, "LCLK", lclk_out, frame[1] + 0.5)
    vss_high, vdda_high = frame[3]

    # supply straps on Metal3 at the edges
    for y in (RAIL / 2, vss_low, vss_high):
        stack(top, -STRAP_X, y)
    kit.box(top, METAL3, -STRAP_X - 0.1, RAIL / 2, -STRAP_X + 0.1, vss_high)
    kit.via(top, METAL2, METAL3, STRAP_X, VDDA_BUS)
    for y in (vdda_low, vdda_high):
        stack(top, STRAP_X, y)
    kit.box(top, METAL3, STRAP_X - 0.1, VDDA_BUS, STRAP_X + 0.1, vdda_high)
    kit.pin(top, METAL1, "VSS", -HALF_WIDTH, 0, -HALF_WIDTH + 1.0, RAIL)
    kit.pin(top, METAL1, "VDDA", HALF_WIDTH - 1.0, vdda_high - RAIL / 2, HALF_WIDTH, vdda_high + RAIL / 2)


def draw(layout, top):
    draw_core(layout, top)
    draw_logic(layout, top)


if __name__ == "__main__":
    kit.main("baira_latch", draw, __doc__)
