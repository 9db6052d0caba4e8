import os
import sys

import klayout.lay as lay

gds, layers, png = sys.argv[1:4]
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
view.save_image(png, 600, 600)
