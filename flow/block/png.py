# A PNG of the routed block: cells drawn in full (the kit's layer colours), routing on top.
#   klayout -zz -r flow/block/png.py -rd gds=build/block/cmos_block.gds -rd out=build/block/cmos_block.png
import os

import pya

gds = globals().get("gds", "build/block/cmos_block.gds")
out = globals().get("out", "build/block/cmos_block.png")
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("cell-box-visible", "false")
idx = view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
# the metals, vias, poly and diffusion only (no contacts: keeps the PNG small): implants, wells and fill layers hide the routing
keep = {(1, 0), (5, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)}
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    if (lp.source_layer, lp.source_datatype) not in keep:
        lp.visible = False
        view.set_layer_properties(it, lp)
    it.next()
view.zoom_fit()
tmp = out + ".tmp.png"
view.save_image(tmp, 640, 584)
os.replace(tmp, out)
print(f"wrote {out}")
