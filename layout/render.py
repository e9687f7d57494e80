#!/usr/bin/env python3
import argparse

import klayout.db as kdb
import klayout.lay as klay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=1600)
parser.add_argument("--span", type=float, default=0.0, help="um of width about the centre; 0 for all")
args = parser.parse_args()

view = klay.LayoutView()
view.load_layout(args.gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
box = view.cellview(0).layout().top_cell().dbbox()
if args.span:
    centre = (box.left + box.right) / 2
    box = kdb.DBox(centre - args.span / 2, box.bottom, centre + args.span / 2, box.top)
margin = 0.02 * box.width()
box = box.enlarged(margin, margin)
view.zoom_box(box)
height = max(200, int(args.width * box.height() / box.width()))
view.save_image(args.png, args.width, height)
