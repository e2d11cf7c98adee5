# generates the layout PNG of a drawn cell from its GDS
# klayout -zz -r layout/snapshot.py -rd gds=build/layout/CELL.gds -rd png=doc/CELL.png
import os
import pya

layer_properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layer_properties)
view.max_hier()

# no text, grid or oversampling, so that the PNG stays small
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("bitmap-oversampling", "1")
view.zoom_fit()

cell = view.active_cellview().cell
box = cell.dbbox()
width = 900
height = max(200, int(width * box.height() / max(box.width(), 1e-3)))
view.save_image(png, width, min(height, 1600))
