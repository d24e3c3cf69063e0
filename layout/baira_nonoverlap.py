#!/usr/bin/env python3
"""Draw baira_nonoverlap, the shared sampling and reference phases, as one pair of logic rows."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD  # noqa: E402


# rows: VSS rail, nmos, five Metal2 tracks, pmos, VDDA rail
RAIL = 0.3
NMOS_Y, PMOS_Y = 0.8, 6.6
TRACKS = (3.8, 4.3, 4.8, 5.3, 5.8)
VDDA_Y = 10.0
# the well tie is 0.6 um tall so that its buried layer is 1 um wide (NBL.a)
WELL_TIE = 0.6
TOP_EDGE = VDDA_Y + WELL_TIE

# one nmos and one pmos a column, gates joined by poly across the tracks
PITCH = 1.2
FIRST = 0.6
LOADS = FIRST + 13 * PITCH
WIDTH = LOADS + 2.33

# series nodes of the nor gates are joined above the nmos and above the pmos
NMOS_LINK = NMOS_Y + 0.5


def column_x(index):
    return FIRST + PITCH * index


def column(layout, top, index, wn, wp, lp, input_track, output_track=None, pmos_source=True):
    """nmos source on VSS, pmos source on VDDA unless pmos_source is False; returns the pads' x."""
    x = column_x(index)
    kit.place(top, kit.pcell(layout, "nmos", w=f"{wn}u", l="0.13u", ng="1"), x, NMOS_Y)
    kit.place(top, kit.pcell(layout, "pmos", w=f"{wp}u", l=f"{lp}u", ng="1"), x, PMOS_Y)
    kit.box(top, METAL1, x + 0.07, RAIL, x + 0.23, NMOS_Y)
    if pmos_source:
        kit.box(top, METAL1, x + 0.07, PMOS_Y + wp, x + 0.23, VDDA_Y)

    kit.box(top, GATPOLY, x + 0.34, NMOS_Y + wn, x + 0.47, PMOS_Y)
    kit.box(top, GATPOLY, x, input_track - 0.15, x + 0.47, input_track + 0.15)
    kit.gate_pad(top, x + 0.15, input_track)

    if output_track is not None:
        kit.box(top, METAL1, x + 0.58, NMOS_Y + wn - 0.05, x + 0.74, PMOS_Y + 0.05)
        kit.box(top, METAL1, x + 0.58, PMOS_Y - 0.4, x + 0.61 + lp, PMOS_Y + 0.05)
        kit.via(top, METAL1, METAL2, x + 0.66, output_track, horizontal=False)
    return x + 0.15, x + 0.66


def series_links(top, first, last, wp):
    """Join the nmos drains of columns first..last above the nmos, and chain the pmos from left to right."""
    for index in range(first, last + 1):
        x = column_x(index)
        kit.box(top, METAL1, x + 0.58, NMOS_Y + 0.25, x + 0.74, NMOS_LINK + 0.16)
    kit.box(top, METAL1, column_x(first) + 0.58, NMOS_LINK, column_x(last) + 0.74, NMOS_LINK + 0.16)
    link = PMOS_Y + wp + 0.2
    for index in range(first, last):
        x = column_x(index)
        kit.box(top, METAL1, x + 0.75, PMOS_Y + wp - 0.05, x + 0.91, link + 0.16)
        kit.box(top, METAL1, x + PITCH + 0.07, PMOS_Y + wp - 0.05, x + PITCH + 0.23, link + 0.16)
        kit.box(top, METAL1, x + 0.75, link, x + PITCH + 0.23, link + 0.16)


def draw_gates(layout, top):
    # first track SMP and REFB, second smpb, sen, SIN and rphi, third REF, fourth rghi,
    # fifth SINB, ren and rahi
    first, second, third, fourth, fifth = TRACKS

    # SMP inverter
    _, smpb_out = column(layout, top, 0, 0.3, 0.5, 0.3, first, second)

    # sen = nor(smpb, REF, rghi), pmos chain VDDA smpb senx REF seny rghi sen
    smpb_in, _ = column(layout, top, 1, 0.3, 2, 0.3, second)
    ref_in, _ = column(layout, top, 2, 0.3, 2, 0.3, third, pmos_source=False)
    rghi_in, sen_out = column(layout, top, 3, 0.3, 2, 0.3, fourth, second, pmos_source=False)
    series_links(top, 1, 3, 2)

    # shared sampling gates
    sen_in, sinb_out = column(layout, top, 4, 0.6, 2.8, 0.2, second, fifth)
    sinb_in, sin_out = column(layout, top, 5, 1.4, 1.2, 0.2, fifth, second)

    # ren = nor(SMP, SIN), pmos chain VDDA SMP renx SIN ren
    smp_nor_in, _ = column(layout, top, 6, 0.3, 1, 0.3, first)
    sin_in, ren_out = column(layout, top, 7, 0.3, 1, 0.3, second, fifth, pmos_source=False)
    series_links(top, 6, 7, 1)

    # reference phase
    ren_in, refb_out = column(layout, top, 8, 0.6, 1.2, 0.2, fifth, first)
    _, ref_out = column(layout, top, 9, 0.3, 0.6, 0.2, first, third)

    # replica of the slowest vrefh gate path
    replica_in, rahi_out = column(layout, top, 10, 0.3, 0.3, 0.3, first, fifth)
    rahi_in, rphi_out = column(layout, top, 11, 0.3, 0.6, 0.2, fifth, second)
    rphi_in, rghi_out = column(layout, top, 12, 0.3, 0.6, 0.2, second, fourth)
    rghi_load, rphi_load = draw_loads(layout, top, fourth, second)

    # tracks
    kit.track(top, first, 0, smp_nor_in)
    kit.track(top, second, smpb_out, smpb_in)
    kit.track(top, third, ref_in, ref_out)
    kit.track(top, fourth, rghi_in, rghi_load)
    kit.track(top, second, sen_out, sen_in)
    kit.track(top, fifth, sinb_out, sinb_in)
    # the short SINB segment carries three pads, and one patch over them avoids notches
    kit.box(top, METAL2, sinb_out - 0.105, fifth - 0.145, sinb_in + 0.145, fifth + 0.145)
    kit.track(top, second, sin_out, sin_in)
    kit.track(top, fifth, ren_out, ren_in)
    kit.track(top, first, refb_out, replica_in)
    kit.track(top, fifth, rahi_out, rahi_in)
    kit.track(top, second, rphi_out, rphi_load)

    # outputs go up to the top edge on Metal3
    for name, y, x in (("SINB", fifth, 6.4), ("SIN", second, 8.5),
                       ("REF", third, 10.0), ("REFB", first, 12.2)):
        kit.via(top, METAL2, METAL3, x, y)
        kit.box(top, METAL3, x - 0.1, y, x + 0.1, TOP_EDGE)
        kit.pin(top, METAL3, name, x - 0.1, TOP_EDGE - 0.4, x + 0.1, TOP_EDGE)
    kit.pin(top, METAL2, "SMP", 0, first - 0.1, 0.4, first + 0.1)

    kit.label(top, METAL2, "sen", sen_out + 0.35, second)
    kit.label(top, METAL2, "ren", ren_out + 0.35, fifth)
    kit.label(top, METAL2, "rghi", rghi_out + 0.35, fourth)


def draw_loads(layout, top, rghi, rphi):
    """The replica's gate loads: three nmos fingers on rghi, three pmos fingers on rphi."""
    x = LOADS
    kit.place(top, kit.pcell(layout, "nmos", w="7.71u", l="0.13u", ng="3"), x, NMOS_Y)
    kit.place(top, kit.pcell(layout, "pmos", w="7.71u", l="0.13u", ng="3"), x, PMOS_Y)
    for k in range(4):
        kit.box(top, METAL1, x + 0.07 + 0.51 * k, RAIL, x + 0.23 + 0.51 * k, NMOS_Y)
        kit.box(top, METAL1, x + 0.07 + 0.51 * k, PMOS_Y + 2.57, x + 0.23 + 0.51 * k, VDDA_Y)

    # nmos gates joined above, pmos gates below, each riser to its own track
    nmos_top = NMOS_Y + 2.57 + 0.18
    kit.box(top, GATPOLY, x + 0.34, nmos_top, x + 1.49, nmos_top + 0.3)
    kit.box(top, GATPOLY, x + 0.34, nmos_top, x + 0.47, rghi)
    kit.gate_pad(top, x + 0.405, rghi)
    pmos_bottom = PMOS_Y - 0.18
    kit.box(top, GATPOLY, x + 0.34, pmos_bottom - 0.3, x + 1.49, pmos_bottom)
    kit.box(top, GATPOLY, x + 1.36, rphi, x + 1.49, pmos_bottom)
    kit.gate_pad(top, x + 1.425, rphi)
    return x + 0.405, x + 1.425


def draw_rows(layout, top):
    kit.place(top, kit.pcell(layout, "ptap1", w=f"{WIDTH}u", l=f"{RAIL}u"), 0, 0)
    kit.box(top, METAL1, 0, 0, WIDTH, RAIL)
    kit.place(top, kit.pcell(layout, "ntap1", w=f"{WIDTH}u", l=f"{WELL_TIE}u"), 0, VDDA_Y)
    kit.box(top, METAL1, 0, VDDA_Y, WIDTH, TOP_EDGE)
    kit.box(top, NWELL, FIRST - 0.31, PMOS_Y - 0.31, LOADS + 2.14, VDDA_Y)
    # one implant over the pmos row, so that the gaps between columns stay legal
    kit.box(top, PSD, FIRST - 0.18, PMOS_Y - 0.3, LOADS + 2.01, PMOS_Y + 3.1)
    kit.pin(top, METAL1, "VSS", 0, 0, 1.0, RAIL)
    kit.pin(top, METAL1, "VDDA", 0, VDDA_Y, 1.0, TOP_EDGE)


def draw(layout, top):
    draw_rows(layout, top)
    draw_gates(layout, top)


if __name__ == "__main__":
    kit.main("baira_nonoverlap", draw, __doc__)
