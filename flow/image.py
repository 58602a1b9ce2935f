import argparse
import sys

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser(description="PNG of the routed block from its GDS.")
parser.add_argument("gds")
parser.add_argument("layers", help="KLayout layer properties of the kit")
parser.add_argument("png")
parser.add_argument("--size", type=int, default=480, help="width and height in pixels")
args = parser.parse_args()

view = lay.LayoutView()
view.load_layout(args.gds, True)
if view.cellview(0).layout().top_cell() is None:
    sys.exit(f"{args.gds}: no top cell")

view.load_layer_props(args.layers)
view.max_hier()
view.zoom_fit()
view.save_image_with_options(args.png, args.size, args.size, 0, 1, 0, db.DBox(), False)
