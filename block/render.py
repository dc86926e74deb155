import sys

import klayout.lay as lay

if len(sys.argv) != 4:
    sys.exit("usage: render.py GDS PNG LAYER_PROPERTIES")
gds, png, properties = sys.argv[1:]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 900)
