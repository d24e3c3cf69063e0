#!/usr/bin/env python3
"""Measure LU.b and the wide-metal spacing rules of SG13G2 on a GDS with klayout.db."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

LAYER_MAP = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

LATCHUP_REACH = 20.0

# name, layer, wider than, parallel run above, minimum space (um)
WIDE_SPACE = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    ("M2.e", "Metal2", 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", 10.0, 10.0, 0.6),
    ("M3.e", "Metal3", 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", 10.0, 10.0, 0.6),
    ("M4.e", "Metal4", 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", 10.0, 10.0, 0.6),
    ("M5.e", "Metal5", 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

LAYERS = ["Activ", "pSD", "nSD.block", "NWell", "PWell.block", "Metal1", "Metal2", "Metal3", "Metal4",
          "Metal5", "TopMetal2"]


class LayoutError(Exception):
    pass


def layer_map(path=None):
    """Drawing layers by name, from the kit's layer properties."""
    text = Path(os.path.expandvars(path or LAYER_MAP)).read_text()
    found = {}
    for name, layer, datatype in re.findall(r"<name>([^<]*)</name>\s*<source>(\d+)/(\d+)", text):
        if name.endswith(".drawing"):
            found[name[:-len(".drawing")]] = (int(layer), int(datatype))
        elif name.endswith(".block"):
            found[name] = (int(layer), int(datatype))
    missing = [name for name in LAYERS if name not in found]
    if missing:
        raise LayoutError(f"the layer map lacks {', '.join(missing)}")
    return found


def load(path, layers):
    if not Path(path).is_file():
        raise LayoutError(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"unreadable layout {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells, one expected")
    top = tops[0]
    regions = {}
    for name in LAYERS:
        index = layout.find_layer(*layers[name])
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    return layout, regions


def circle(radius, dbu, points=128):
    """A polygon inscribed in the circle, so that the reach it gives is never longer than the rule's."""
    step = 2 * math.pi / points
    return db.Polygon([db.Point(round(radius / dbu * math.cos(i * step)), round(radius / dbu * math.sin(i * step)))
                       for i in range(points)])


def latchup(regions, dbu):
    """N+ parts outside every well that lie farther than 20 um from a substrate tie (LU.b)."""
    nplus = regions["Activ"] - regions["pSD"] - regions["nSD.block"]
    outside_wells = nplus - regions["NWell"] - regions["PWell.block"]
    ties = (regions["Activ"] & regions["pSD"]) - regions["NWell"] - regions["PWell.block"]
    if outside_wells.is_empty():
        return 0
    reach = ties.minkowski_sum(circle(LATCHUP_REACH, dbu)).merged() if not ties.is_empty() else db.Region()
    return (outside_wells - reach).merged().count()


def wide_space(region, wider, run, space, dbu):
    """Edge pairs closer than space between a part wider than wider and any other metal, over a run above run."""
    half = round(wider / 2 / dbu)
    wide = region.sized(-half).sized(half) & region
    if wide.is_empty():
        return 0
    # the wide part lies inside its own metal, which would otherwise shield its edges
    pairs = wide.separation_check(region, round(space / dbu), False, db.Region.Projection, None,
                                  round(run / dbu) + 1, None, False)
    return pairs.count()


def measure(path, layers):
    layout, regions = load(path, layers)
    dbu = layout.dbu
    counts = {"LU.b": latchup(regions, dbu)}
    for name, layer, wider, run, space in WIDE_SPACE:
        counts[name] = wide_space(regions[layer], wider, run, space, dbu)
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--layers", default=None, help="layer properties file (default: the kit's)")
    args = parser.parse_args(argv)

    try:
        counts = measure(args.gds, layer_map(args.layers))
    except (OSError, LayoutError) as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    for name, count in counts.items():
        print(f"{name} {count}")
    failed = sum(counts.values())
    print(f"{args.gds}: {failed} violations" if failed else f"{args.gds}: clean")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
