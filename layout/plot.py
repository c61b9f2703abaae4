"""PNG of a drawn cell, run by klayout -zz -r layout/plot.py -rd gds=FILE -rd png=FILE."""

import os

import pya

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821 (set by klayout -rd)
view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.save_image(png, 640, 480)  # noqa: F821
