"""Plot of the slice layout"""

import argparse
import os
import sys

import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("--gds", default="build/layout/slice.gds")
parser.add_argument("--out", default="doc/slice_layout.png")
parser.add_argument("--height", type=int, default=900)
args = parser.parse_args()

if not os.path.exists(args.gds):
    sys.exit(f"plot_layout: {args.gds} is missing, run make layout first")

# kit layer colours
pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
layer_file = os.path.join(pdk_root, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(args.gds, True)
if os.path.exists(layer_file):
    view.load_layer_props(layer_file)
view.max_hier()
view.zoom_fit()

# keep the aspect ratio of the cell
box = view.active_cellview().cell.dbbox()
width = max(200, int(args.height * box.width() / box.height()))
print(f"plot_layout: {box.width():.2f} x {box.height():.2f} um to {args.out}, {width} x {args.height} pixels")
view.save_image(args.out, width, args.height)
