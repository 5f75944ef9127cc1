"""Generates the picture of the drawn core, doc/core-layout.png, from build/layout/core.gds with KLayout."""

import argparse
import os

import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("--gds", default="build/layout/core.gds")
parser.add_argument("--out", default="doc/core-layout.png")
args = parser.parse_args()

view = lay.LayoutView()
view.load_layout(args.gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(args.out, 540, 1000)
