# ----------------------------------------------------------------------
# plot_layout.py   PNG view of a GDS with the kit's layer colours
# ----------------------------------------------------------------------
import os
import sys

import pya

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 600
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# hide markers and text layers that only clutter a whole-cell view
keep = {"Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal5", "TopMetal1",
        "NWell", "PolyRes", "MIM", "pSD"}
it = view.begin_layers()
while not it.at_end():
    node = it.current().dup()
    node.visible = node.name.split(".")[0] in keep and (".drawing" in node.name or "." not in node.name)
    view.set_layer_properties(it, node)
    it.next()

box = view.active_cellview().cell.dbbox()
height = int(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 0, 0, box.enlarged(2.0, 2.0), False)
