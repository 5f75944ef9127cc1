"""Generates the picture of the drawn OTA, doc/ota-layout.png, from build/layout/ota.gds with KLayout."""

import argparse
import os

import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("--gds", default="build/layout/ota.gds")
parser.add_argument("--out", default="doc/ota-layout.png")
args = parser.parse_args()

view = lay.LayoutView()
view.load_layout(args.gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(args.out, 600, 1000)
