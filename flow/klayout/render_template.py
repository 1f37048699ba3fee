# Render the double-height template drawing (docs/template.png) from a generated cell, with
# dimension rulers for the height, the rails, the NWell band and the four phase tracks.
#   klayout -zz -r flow/klayout/render_template.py -rd gds=build/cells/pfal_buf_x1.gds -rd out=docs/template.png
import os

import pya

gds = globals().get("gds", "build/cells/pfal_buf_x1.gds")
out = globals().get("out", "docs/template.png")
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "0.25")
view.set_config("ruler-color", "#000000")
view.set_config("ruler-halo", "true")
idx = view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
ly = view.cellview(idx).layout()
top = view.cellview(idx).cell
bb = top.bbox().to_dtype(ly.dbu)
W, H = top.dbbox().width(), 7.56


def ruler(x1, y1, x2, y2, fmt="$D"):
    a = pya.Annotation()
    a.p1 = pya.DPoint(x1, y1)
    a.p2 = pya.DPoint(x2, y2)
    a.fmt = fmt
    a.style = pya.Annotation.StyleArrowBoth
    a.outline = pya.Annotation.OutlineDiag
    view.insert_annotation(a)


# Height, rails and bands on the left; phase tracks on the right.
ruler(-0.9, 0.0, -0.9, H, "cell height $D um")
ruler(-0.45, -0.22, -0.45, 0.22, "VSS rail $D")
ruler(-0.45, 3.56, -0.45, 4.00, "VDD rail $D")
ruler(-0.45, 7.34, -0.45, 7.78, "VSS rail $D")
ruler(-1.35, 1.65, -1.35, 4.26, "NWell band 1.65 .. 4.26")
ruler(-0.45, 0.48, -0.45, 0.98, "NMOS from 0.48")
ruler(-0.45, 4.57, -0.45, 6.5, "evaluation NMOS from 4.57")
ruler(0.0, -0.6, W, -0.6, f"width $D um = {round(W / 0.48)} sites")
for k, y in enumerate([2.94, 3.36, 4.20, 4.62]):
    ruler(W + 0.1, y, W + 0.9, y, f"PC{k} M3 y={y:.2f}")
ruler(W + 1.0, 2.94, W + 1.0, 3.36, "pitch $D")
view.zoom_box(pya.DBox(-4.2, -0.9, W + 2.2, H + 0.4))
tmp = out + ".tmp.png"
view.save_image(tmp, 1000, 1200)
os.replace(tmp, out)
print(f"wrote {out}")
