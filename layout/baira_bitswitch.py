#!/usr/bin/env python3
"""Draw the bitswitches, one cell a group size of sizing/tables/bitswitch_groups.csv."""

import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path[:0] = [str(HERE), str(ROOT / "spice")]
import kit  # noqa: E402
from kit import GATPOLY, METAL1, METAL2, METAL3, METAL4, NWELL, PSD  # noqa: E402
from bitswitch_netlist import FINGER_MAX, cell_name, fingers, sizes  # noqa: E402

PITCH = 0.51

# logic block: VSS rail, nmos row, tracks on Metal3, pmos row, VDDA rail with the well tie
VSS_RAIL = (0.0, 0.4)
LOGIC_N, LOGIC_P = 0.8, 4.9
TRACKS = {"HI": 1.5, "REFB": 2.0, "hib": 2.5, "ahi": 3.0, "glo": 3.5, "ghi": 4.0, "phi": 4.5}
VDDA_RAIL = (6.5, 7.1)
COLUMN_X, COLUMN_PITCH = 0.4, 1.3

# the gate lines change from Metal2 to Metal4 on the VDDA rail, below the buses
CHANGE_Y = 6.8

# switch block: pmos row bottom-aligned, nmos row top-aligned, gate bars outside both;
# the rows leave room for the widest finger that the schematics allow
MAX_FINGER = float(FINGER_MAX)
PMOS_BAR, PMOS_BASE = 7.4, 7.7
WELL = (4.59, PMOS_BASE + MAX_FINGER + 0.4)
NMOS_TOP = WELL[1] + 0.4 + MAX_FINGER
NMOS_BAR = NMOS_TOP + 0.3
TOP_RAIL = (NMOS_TOP + 0.6, NMOS_TOP + 0.9)

# buses on Metal3; BP runs to the top edge
# BP is wider than 5 um, so it keeps 0.6 um from VINP (M3.f)
# bp stops short of both edges, so abutted sizes keep the wide-metal space (M3.f) between their buses
BP_INSET = 0.3
BUSES = {"VRL": (7.4, 8.9), "VREFH": (9.2, 10.7), "VINP": (11.0, 12.5), "BP": (13.1, TOP_RAIL[1])}

# left channel for the sampling gates, first switch origin
SIN_X, SINB_X, SWITCH_X = 0.4, 0.95, 1.5
CHANNEL_GAP, LINE_GAP = 0.35, 0.55

# logic columns: input, output, pmos width and length, pmos source and drain nets
# (None where the strip joins the next or the previous column in a series stack)
COLUMNS = [
    ("HI", "hib", 0.5, 0.3, "VDDA", "hib"),
    ("REFB", "glo", 1.0, 0.3, "VDDA", None),
    ("HI", "glo", 1.0, 0.3, None, None),
    ("ghi", "glo", 1.0, 0.3, None, "glo"),
    ("REFB", "ahi", 1.0, 0.3, "VDDA", None),
    ("hib", "ahi", 1.0, 0.3, None, None),
    ("glo", "ahi", 1.0, 0.3, None, "ahi"),
    ("ahi", "phi", "2wd", 0.2, "VDDA", "phi"),
    ("phi", "ghi", 0.6, 0.2, "VDDA", "ghi"),
]
BOTTOM_PINS = {"SIN": SIN_X, "SINB": SINB_X, "HI": 1.6, "REFB": 2.2}


def vias(top, bottom, layer, x, y1, y2, pitch):
    """Cuts from bottom to layer along x between y1 and y2, centred."""
    count = max(1, int((y2 - y1 - 0.29) / pitch + 1e-9) + 1)
    start = (y1 + y2) / 2 - (count - 1) * pitch / 2
    for index in range(count):
        kit.via(top, bottom, layer, x, start + index * pitch, horizontal=False)
    # one pad along the cuts, so that no notch is left between them
    kit.box(top, bottom, x - 0.105, start - 0.145, x + 0.105, start + (count - 1) * pitch + 0.145)


def change(top, x):
    """Metal2 gate line onto Metal4, pads upright and large enough for the minimum areas."""
    kit.via(top, METAL2, METAL4, x, CHANGE_Y, horizontal=False)
    for layer in (METAL2, METAL3):
        kit.box(top, layer, x - 0.16, CHANGE_Y - 0.24, x + 0.16, CHANGE_Y + 0.24)


def vline(top, layer, x, y1, y2):
    kit.box(top, layer, x - 0.1, min(y1, y2), x + 0.1, max(y1, y2))


def draw_logic(layout, top, wd, drops):
    """The interlock, the same in every size; drops are the x of the gate lines to the switch bars."""
    spans = {name: [] for name in TRACKS}
    for index, (gate, output, wp, lp, source, drain) in enumerate(COLUMNS):
        x = COLUMN_X + index * COLUMN_PITCH
        wp = 2 * wd if wp == "2wd" else wp
        wn = wd if output == "ghi" else 0.3
        kit.place(top, kit.pcell(layout, "nmos", w=f"{wn}u", l="0.13u", ng="1"), x, LOGIC_N)
        kit.place(top, kit.pcell(layout, "pmos", w=f"{wp:g}u", l=f"{lp}u", ng="1"), x, LOGIC_P)
        pmos_top = LOGIC_P + wp
        drain_x = x + 0.34 + lp + 0.11 + 0.08

        # nmos source to VSS, drain up on Metal2
        kit.box(top, METAL1, x + 0.07, VSS_RAIL[1], x + 0.23, LOGIC_N)
        kit.box(top, METAL1, x + 0.505, LOGIC_N, x + 0.815, LOGIC_N + wn)
        kit.via(top, METAL1, METAL2, x + 0.66, LOGIC_N + wn / 2, horizontal=False)
        low = LOGIC_N + wn / 2 - 0.145
        if drain == output:
            middle = LOGIC_P + wp / 2
            kit.box(top, METAL1, drain_x - 0.155, LOGIC_P, drain_x + 0.155, pmos_top)
            kit.via(top, METAL1, METAL2, drain_x, middle, horizontal=False)
            kit.box(top, METAL2, x + 0.555, low, x + 0.765, middle + 0.145)
            kit.box(top, METAL2, x + 0.555, middle - 0.145, drain_x + 0.105, middle + 0.145)
        else:
            kit.box(top, METAL2, x + 0.555, low, x + 0.765, TRACKS[output] + 0.145)
        kit.via(top, METAL2, METAL3, x + 0.66, TRACKS[output], horizontal=False)
        spans[output].append(x + 0.66)

        # pmos source to VDDA or to the drain of the device before it in the stack
        if source == "VDDA":
            kit.box(top, METAL1, x + 0.07, pmos_top, x + 0.23, VDDA_RAIL[0])
        else:
            previous = x - COLUMN_PITCH + 0.34 + lp + 0.11
            kit.box(top, METAL1, previous, LOGIC_P + 0.3, x + 0.23, LOGIC_P + 0.7)

        # gates joined by poly, contacted on the left at the input's track
        y = TRACKS[gate]
        kit.box(top, GATPOLY, x + 0.34, LOGIC_N + wn + 0.1, x + 0.47, LOGIC_P - 0.1)
        kit.box(top, GATPOLY, x, y - 0.15, x + 0.47, y + 0.15)
        kit.poly_contact(top, x + 0.15, y)
        kit.box(top, METAL1, x, y - 0.16, x + 0.3, y + 0.16)
        kit.via(top, METAL1, METAL3, x + 0.15, y)
        kit.box(top, METAL2, x - 0.01, y - 0.24, x + 0.31, y + 0.24)
        spans[gate].append(x + 0.15)

    last = COLUMN_X + (len(COLUMNS) - 1) * COLUMN_PITCH
    kit.box(top, PSD, COLUMN_X - 0.18, LOGIC_P - 0.3, last + 1.16, LOGIC_P + 1.3)

    # tracks, with the drops from the bottom pins and from the switch bars
    for name, x in list(BOTTOM_PINS.items())[2:] + list(drops.items()):
        kit.via(top, METAL3, METAL4, x, TRACKS[name])
        spans[name].append(x)
        vline(top, METAL4, x, TRACKS[name], CHANGE_Y if name in drops else 0)
    for name, xs in spans.items():
        kit.box(top, METAL3, min(xs) - 0.145, TRACKS[name] - 0.105, max(xs) + 0.145, TRACKS[name] + 0.105)
        kit.label(top, METAL3, name, min(xs), TRACKS[name])
    return last + 1.6


def gate_bar(top, x_contact, x_origin, count, y, layer_x):
    """Poly bar over the gate ends of a finger row, contacted along its length and at x_contact."""
    end = x_origin + 0.34 + PITCH * (count - 1) + 0.13
    kit.box(top, GATPOLY, x_contact - 0.15, y - 0.2, end, y + 0.2)
    kit.box(top, METAL1, x_contact - 0.15, y - 0.08, end, y + 0.08)
    for k in range(count):
        kit.poly_contact(top, x_origin + 0.15 + PITCH * k, y)
    kit.poly_contact(top, x_contact, y)
    kit.via(top, METAL1, METAL2, x_contact, y)
    vline(top, METAL2, layer_x, y, CHANGE_Y)
    change(top, layer_x)


def switch(layout, top, x, count, finger, net, pmos):
    """A finger row on the BP bus: strips alternate the input (even) and BP (odd), so BP gets the shared strips."""
    if float(finger) > MAX_FINGER:
        raise SystemExit(f"a {finger} um finger does not fit the {MAX_FINGER} um rows")
    width = f"{(finger * count).normalize():f}u"
    kit.place(top, kit.pcell(layout, "nmos", w=width, l="0.13u", ng=str(count)), x, NMOS_TOP - float(finger))
    rows = [(NMOS_TOP - float(finger), NMOS_TOP)]
    if pmos:
        kit.place(top, kit.pcell(layout, "pmos", w=width, l="0.13u", ng=str(count)), x, PMOS_BASE)
        rows.append((PMOS_BASE, PMOS_BASE + float(finger)))
    for k in range(count + 1):
        strip = x + 0.15 + PITCH * k
        for low, high in rows:
            if high - low < 0.6:
                kit.box(top, METAL1, strip - 0.155, low, strip + 0.155, high)
            vias(top, METAL1, METAL2, strip, low, high, 0.45)
        kit.box(top, METAL2, strip - 0.105, PMOS_BASE, strip + 0.105, NMOS_TOP)
        bus = BUSES["BP" if k % 2 else net]
        vias(top, METAL2, METAL3, strip, max(bus[0], PMOS_BASE), min(bus[1], NMOS_TOP), 0.5)
    return x + PITCH * count + 0.3


def draw(layout, top, size):
    # each tg is drawn as columns of one nmos and one pmos finger
    for kind in ("in", "hi"):
        if size[f"wn_{kind}"] != size[f"wp_{kind}"]:
            raise SystemExit(f"the {kind} tg has unequal nmos and pmos widths, which its columns can't draw")

    # switch rows: sampling tg, vrefh tg, vrl nmos, each after the channel of its gate lines
    count, finger = fingers(size["wn_in"])
    gate_bar(top, SIN_X, SWITCH_X, count, NMOS_BAR, SIN_X)
    gate_bar(top, SINB_X, SWITCH_X, count, PMOS_BAR, SINB_X)
    end = switch(layout, top, SWITCH_X, count, finger, "VINP", True)

    ghi_x = end + CHANNEL_GAP
    phi_x = ghi_x + LINE_GAP
    origin = phi_x + LINE_GAP
    count, finger = fingers(size["wn_hi"])
    gate_bar(top, ghi_x, origin, count, NMOS_BAR, ghi_x)
    gate_bar(top, phi_x, origin, count, PMOS_BAR, phi_x)
    end = switch(layout, top, origin, count, finger, "VREFH", True)
    pmos_end = end

    glo_x = end + CHANNEL_GAP
    origin = glo_x + LINE_GAP
    count, finger = fingers(size["wn_lo"])
    gate_bar(top, glo_x, origin, count, NMOS_BAR, glo_x)
    end = switch(layout, top, origin, count, finger, "VRL", False)
    kit.box(top, PSD, SWITCH_X - 0.18, PMOS_BASE - 0.3, pmos_end + 0.18, WELL[1] - 0.1)

    logic_end = draw_logic(layout, top, float(size["wd"]), {"ghi": ghi_x, "phi": phi_x, "glo": glo_x})
    width = round(max(end + 0.8, logic_end + 0.4), 1)

    # rails, ties and well across the cell
    kit.place(top, kit.pcell(layout, "ptap1", w=f"{width - 0.4:.2f}u", l="0.3u"), 0.2, VSS_RAIL[0] + 0.05)
    kit.box(top, METAL1, 0, VSS_RAIL[0], width, VSS_RAIL[1])
    kit.place(top, kit.pcell(layout, "ptap1", w=f"{width - 0.4:.2f}u", l="0.3u"), 0.2, TOP_RAIL[0])
    kit.box(top, METAL1, 0, TOP_RAIL[0], width, TOP_RAIL[1])
    kit.place(top, kit.pcell(layout, "ntap1", w=f"{width - 0.6:.2f}u", l="0.6u"), 0.3, VDDA_RAIL[0])
    kit.box(top, METAL1, 0, VDDA_RAIL[0], width, VDDA_RAIL[1])
    kit.box(top, NWELL, 0.09, WELL[0], width - 0.09, WELL[1])

    # the top VSS rail joins the bottom one at the right edge, under the buses
    link = width - 0.3
    kit.via(top, METAL1, METAL2, link, sum(TOP_RAIL) / 2)
    vline(top, METAL2, link, sum(TOP_RAIL) / 2, CHANGE_Y)
    change(top, link)
    vline(top, METAL4, link, CHANGE_Y, sum(VSS_RAIL) / 2)
    kit.via(top, METAL1, METAL4, link, sum(VSS_RAIL) / 2)
    for layer in (METAL2, METAL3):
        kit.box(top, layer, link - 0.24, VSS_RAIL[0] + 0.04, link + 0.24, VSS_RAIL[1] - 0.04)

    # buses and pins
    for name, (low, high) in BUSES.items():
        if name == "BP":
            kit.box(top, METAL3, BP_INSET, low, width - BP_INSET, high)
            continue
        kit.box(top, METAL3, 0, low, width, high)
        kit.pin(top, METAL3, name, 0, low, 0.4, high)
        kit.pin(top, METAL3, name, width - 0.4, low, width, high)
    kit.pin(top, METAL3, "BP", BP_INSET, TOP_RAIL[1] - 0.4, width - BP_INSET, TOP_RAIL[1])
    for name, x in BOTTOM_PINS.items():
        if name.startswith("SIN"):
            vline(top, METAL4, x, 0, CHANGE_Y)
        kit.pin(top, METAL4, name, x - 0.1, 0, x + 0.1, 0.4)
    kit.pin(top, METAL1, "VSS", 0, VSS_RAIL[0], 0.6, VSS_RAIL[1])
    kit.pin(top, METAL1, "VDDA", 0, VDDA_RAIL[0], 0.6, VDDA_RAIL[1])
    return width


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", help="one cell, baira_bitswitch_uN; every size without it")
    parser.add_argument("--out", help="GDS of the one cell (default build/gds/CELL.gds)")
    args = parser.parse_args(argv)

    table = {cell_name(size["units"]): size for size in sizes()}
    if args.cell and args.cell not in table:
        parser.error(f"no size {args.cell}; the table gives {', '.join(table)}")
    if args.out and not args.cell:
        parser.error("--out needs --cell")
    for name, size in table.items():
        if args.cell and name != args.cell:
            continue
        layout, top = kit.new_layout(name)
        draw(layout, top, size)
        kit.write(layout, top, args.out or str(ROOT / "build" / "gds" / f"{name}.gds"))


if __name__ == "__main__":
    main()
