# ----------------------------------------------------------------------------
# layout_png.py  renders the core layout to a PNG
# ----------------------------------------------------------------------------

import os

import pya

SOURCE = os.environ.get("URBAL_GDS", "build/layout/urbal_core.gds")
IMAGE = os.environ.get("URBAL_PNG", "doc/urbal_core.png")
PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(SOURCE, False)
view.load_layer_props(PROPERTIES)
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(IMAGE, 800, 500)
