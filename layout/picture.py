"""Writes a PNG of a GDS with the kit's layer colours: klayout -zz -rd gds=IN -rd png=OUT -rd width=N -r layout/picture.py"""

import os

import pya

gds = gds  # noqa: F821 - set by klayout -rd
png = png  # noqa: F821
width = int(width)  # noqa: F821
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
bounds = view.cellview(0).cell.dbbox().enlarged(2, 2)
height = int(width * bounds.height() / bounds.width())
view.save_image_with_options(png, width, height, 0, 0, 0, bounds, False)
