# Draw doc/norsa_core_layout.png from build/gds/norsa_core.gds with the kit's layer colours.
# Run as: klayout -zz -r layout/norsa_core_png.py
import os

import pya

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
GDS = os.path.join(ROOT, "build", "gds", "norsa_core.gds")
PNG = os.path.join(ROOT, "doc", "norsa_core_layout.png")
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout",
                   "tech", "sky130A.lyp")

view = pya.LayoutView()
view.load_layout(GDS, 0)
if os.path.isfile(LYP):
    view.load_layer_props(LYP)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 640, 780)
print(f"wrote {PNG}")
