"""The kit's PCells, layers and contact and via cuts for the drawn cells of baira."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

_PYTHON = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [_PYTHON, _PYTHON + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# (layer, datatype); pins on datatype 2, labels on 25
ACTIV, GATPOLY, CONT, NSD, PSD, NWELL = (1, 0), (5, 0), (6, 0), (7, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (
    (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0))
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [VIA1, VIA2, VIA3, VIA4]

# cut sizes and enclosures (um)
CONT_SIZE, CONT_POLY_ENCLOSURE, CONT_M1_ENCLOSURE = 0.16, 0.07, 0.07
VIA_SIZE, VIA_ENCLOSURE, VIA_END = 0.19, 0.01, 0.05
METAL_WIDTH = {METAL1: 0.16, METAL2: 0.2, METAL3: 0.2, METAL4: 0.2, METAL5: 0.2}

_LIBRARY = db.Library.library_by_name("SG13_dev")
_BUILD = Path(__file__).resolve().parent.parent / "build" / "gds"


def new_layout(name):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout, layout.create_cell(name)


def pcell(layout, name, **params):
    """A variant of the kit's PCell, parameters as the kit writes them ('6u')."""
    pcell_id = _LIBRARY.layout().pcell_id(name)
    variant = layout.add_pcell_variant(_LIBRARY, pcell_id, {key: str(value) for key, value in params.items()})
    return layout.cell(variant)


def place(top, cell, x, y, mirror=False, rotation=0):
    """Place cell with its origin at (x, y) um; mirror flips it about the y axis."""
    transform = db.DCplxTrans(1.0, rotation + (180 if mirror else 0), mirror, x, y)
    top.insert(db.DCellInstArray(cell.cell_index(), transform))
    return top.layout().cell(cell.cell_index()).dbbox().transformed(transform)


def box(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def poly_contact(cell, x, y):
    """Gate contact centred at (x, y) with its poly and Metal1 pads."""
    half = CONT_SIZE / 2
    box(cell, CONT, x - half, y - half, x + half, y + half)
    box(cell, GATPOLY, x - half - CONT_POLY_ENCLOSURE, y - half - CONT_POLY_ENCLOSURE,
        x + half + CONT_POLY_ENCLOSURE, y + half + CONT_POLY_ENCLOSURE)
    box(cell, METAL1, x - half - CONT_M1_ENCLOSURE, y - half, x + half + CONT_M1_ENCLOSURE, y + half)


def via(cell, bottom, top, x, y, horizontal=True):
    """Single-cut stack from metal bottom to metal top centred at (x, y), with its end-of-line pads.

    A pad on a layer between bottom and top is under that layer's minimum area, so the
    wire that uses it must cover it or the caller draws a larger one.
    """
    low, high = METALS.index(bottom), METALS.index(top)
    half = VIA_SIZE / 2
    along, across = half + VIA_END, half + VIA_ENCLOSURE
    pad_x, pad_y = (along, across) if horizontal else (across, along)
    for level in range(low, high):
        box(cell, VIAS[level], x - half, y - half, x + half, y + half)
    for level in range(low, high + 1):
        box(cell, METALS[level], x - pad_x, y - pad_y, x + pad_x, y + pad_y)


def pin(cell, layer, name, x1, y1, x2, y2):
    """A port on metal, labelled in the top cell."""
    box(cell, layer, x1, y1, x2, y2)
    box(cell, (layer[0], 2), x1, y1, x2, y2)
    text = db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
    cell.shapes(cell.layout().layer(layer[0], 25)).insert(text)


def label(cell, layer, name, x, y):
    """A label on an inner net, so a deck can probe it under a layout fault."""
    cell.shapes(cell.layout().layer(layer[0], 25)).insert(db.DText(name, db.DTrans(x, y)))


def write(layout, top, path):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)


def strip(cell, x, y1, y2):
    """A source or drain strip of minimum-width Metal1 centred on x."""
    box(cell, METAL1, x - 0.08, y1, x + 0.08, y2)


def track(cell, y, x1, x2):
    """A Metal2 track from x1 to x2, reaching past both via pads."""
    box(cell, METAL2, min(x1, x2) - 0.145, y - 0.1, max(x1, x2) + 0.145, y + 0.1)


def gate_pad(cell, x, y, reach=None):
    """Poly contact with a Metal1 pad and a via to Metal2, its poly reaching the gate at x reach."""
    if reach is not None:
        box(cell, GATPOLY, x, y - 0.15, reach, y + 0.15)
    poly_contact(cell, x, y)
    box(cell, METAL1, x - 0.15, y - 0.16, x + 0.15, y + 0.16)
    via(cell, METAL1, METAL2, x, y)


def main(name, draw, description, argv=None):
    """Draw one cell into build/gds/NAME.gds, or into --out."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--out", default=str(_BUILD / f"{name}.gds"))
    args = parser.parse_args(argv)

    layout, top = new_layout(name)
    draw(layout, top)
    write(layout, top, args.out)
