#!/usr/bin/env python3
"""Renders the built DCO layout to a small PNG with the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
# drawn layers worth seeing at this scale; implants and cut layers only blur the picture
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("output")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args(argv)
    if not Path(args.gds).is_file():
        print(f"error: no layout at {args.gds}; run make layout first", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    if PROPERTIES.is_file():
        view.load_layer_props(str(PROPERTIES))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(args.width * box.height() / box.width()))
    view.save_image_with_options(args.output, args.width, height, 0, 0, 0, box, False)
    print(f"wrote {args.output}: {args.width} x {height} px of {box.width():.0f} x {box.height():.0f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
