#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# layout_png.py  Small PNG plot of a drawn cell
# ------------------------------------------------------------------------------
import argparse
import os

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--cell", default=None)
parser.add_argument("--width", type=int, default=900)
args = parser.parse_args()

pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
layers = os.path.join(pdk, "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(args.gds)
view.load_layer_props(layers)
layout = view.active_cellview().layout()
cell = layout.cell(args.cell) if args.cell else layout.top_cell()
view.select_cell(cell.cell_index(), 0)
view.max_hier()

box = cell.dbbox().enlarged(2.0, 2.0)
height = max(1, round(args.width * box.height() / box.width()))
view.resize(args.width, height)
view.zoom_box(box)
view.save_image_with_options(args.png, args.width, height, 0, 1, 0, box, False)
