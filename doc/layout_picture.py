# Generates doc/sampler_core_layout.png, the picture of the sampler core layout, from the built GDS.
import sys

import klayout.db as db
import klayout.lay as lay

gds_file, png_file = sys.argv[1], sys.argv[2]
longest = 1000

# The longer side of the image is fixed and the other follows the cell's aspect ratio
layout = db.Layout()
layout.read(gds_file)
outline = layout.top_cell().dbbox()
scale = longest / max(outline.width(), outline.height() * 1.1)
width = round(outline.width() * scale)
height = round(outline.height() * 1.1 * scale)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds_file, True)
view.max_hier()

# DRAWN LAYERS AND LABELS
# Implants, contacts and vias are hidden to keep the wiring readable.
shown = {(64, 18), (64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20),
         (70, 20), (71, 20), (72, 20), (89, 44),
         (68, 5), (69, 5), (70, 5), (71, 5), (68, 16), (69, 16), (70, 16), (71, 16)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    info = view.cellview(properties.cellview()).layout().get_info(properties.layer_index())
    properties.visible = (info.layer, info.datatype) in shown
    view.set_layer_properties(layer, properties)
    layer.next()

view.zoom_fit()
view.save_image(png_file, width, height)
