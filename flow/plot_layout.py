import os
import sys

import klayout.lay as lay

if len(sys.argv) not in (4, 5):
    sys.exit("usage: plot_layout.py GDS LAYERS.lyp PNG [WIDTHxHEIGHT]")
gds, layers, png = sys.argv[1:4]
size = sys.argv[4] if len(sys.argv) == 5 else "600x600"
try:
    width, height = (int(v) for v in size.split("x"))
except ValueError:
    sys.exit(f"plot_layout: size {size} is not WIDTHxHEIGHT")
for path in (gds, layers):
    if not os.path.isfile(path):
        sys.exit(f"plot_layout: {path} is missing")

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(layers)
# cell and pin names hide the wires at this size
view.set_config("text-visible", "false")
view.set_config("cell-box-text-transform", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
