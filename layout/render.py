# =============================================================================
# render.py  PNG view of a GDS with the kit's layer colours
# =============================================================================
#
# klayout -zz -rd gds=FILE -rd png=FILE [-rd width=PIXELS] -r layout/render.py

import os

import pya

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
pixels = int(globals().get("width", "1200"))

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(kit)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
view.zoom_box(box)
height = max(1, int(pixels * box.height() / box.width()))
view.save_image(png, pixels, height)
print(f"render.py: {png} {pixels} x {height}")
