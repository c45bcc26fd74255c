# =============================================================================
# png.py
# Small pictures of the drawn blocks for the documents
# =============================================================================
# Run inside KLayout: klayout -zz -r layout/png.py -rd gds=FILE -rd png=FILE

import os

import pya

WIDTH = 800
HEIGHT = 600

layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
