#!/usr/bin/env python3
"""Renders a GDS cell to a PNG with KLayout's layout view, using the kit's layer properties."""
import argparse
import os

import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=900)
args = parser.parse_args()

view = lay.LayoutView()
view.load_layout(args.gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
box = view.box()
height = int(args.width * box.height() / box.width())
view.save_image(args.png, args.width, height)
