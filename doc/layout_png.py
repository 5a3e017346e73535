# Picture of the drawn fine line for the docs: klayout -zz -r doc/layout_png.py -rd gds=... -rd png=...
import os

import pya

layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-font", "1")
view.zoom_fit()
view.save_image(png, 1200, 300)
