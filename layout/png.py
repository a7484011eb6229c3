# Picture of a layout, run as: klayout -zz -r layout/png.py -rd gds=IN.gds -rd png=OUT.png [-rd width=PIXELS]
import os

import pya

TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech")

width = int(globals().get("width", "1000"))
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)  # noqa: F821  set with -rd
view.load_layer_props(os.path.join(TECH, "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
box = view.box()
height = int(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 0, 0, pya.DBox(), False)  # noqa: F821
