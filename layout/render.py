#!/usr/bin/env python3
"""Draw a PNG of a GDS with the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
ARRAY = "Metal3 Metal4 MIM TopMetal1 TopMetal2"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=800)
    parser.add_argument("--layers", default=ARRAY, help="drawing layers shown, by name")
    args = parser.parse_args(argv)

    if not Path(args.gds).is_file():
        sys.exit(f"render: no layout {args.gds}")
    shown = {f"{name}.drawing" for name in args.layers.split()}
    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(os.path.expandvars(LAYER_PROPERTIES))
    for layer in view.each_layer():
        layer.visible = layer.name in shown
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.size, args.size)


if __name__ == "__main__":
    main()
