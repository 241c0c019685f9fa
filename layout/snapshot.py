# ======================================================================
# snapshot.py  PNG picture of a drawn cell
# ======================================================================

# Run as: klayout -zz -r layout/snapshot.py -rd gds=FILE -rd png=FILE
# [-rd width=PIXELS]

import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

cell = view.cellview(0).layout().top_cell()
area = cell.dbbox().enlarged(1.0, 1.0)
pixels = int(globals().get("width", "1200"))
height = max(100, int(pixels * area.height() / area.width()))

view.resize(pixels, height)
view.zoom_box(area)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, pixels, height)
