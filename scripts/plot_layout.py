# ----------------------------------------------------------------------
# plot_layout.py  PNG of a drawn cell, for klayout -zz
# ----------------------------------------------------------------------
# Run as: klayout -zz -r scripts/plot_layout.py -rd gds=IN.gds -rd png=OUT.png
import os

import pya

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, int(width) if "width" in dir() else 1200, int(height) if "height" in dir() else 520)
