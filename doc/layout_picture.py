# Generates doc/sampler_core_layout.png, the picture of the sampler core layout, from the built GDS.
import sys

import klayout.db as db
import klayout.lay as lay

gds_file, png_file = sys.argv[1], sys.argv[2]
longest = 1000
bar_um = 50

# The longer side of the image is fixed and the other follows the cell's aspect ratio.
# A strip below the cell holds the scale bar.
layout = db.Layout()
layout.read(gds_file)
outline = layout.top_cell().dbbox()
strip = 0.08 * outline.height()
shown_box = db.DBox(outline.left - 2, outline.bottom - strip, outline.right + 12, outline.top + 2)  # room for the port labels
scale = longest / max(shown_box.width(), shown_box.height())
width = round(shown_box.width() * scale)
height = round(shown_box.height() * scale)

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

# SCALE BAR
view.set_config("ruler-color", "#000000")
bar = lay.Annotation()
bar.p1 = db.DPoint(outline.left, outline.bottom - strip / 2)
bar.p2 = db.DPoint(outline.left + bar_um, outline.bottom - strip / 2)
bar.style = lay.Annotation.StyleRuler
bar.outline = lay.Annotation.OutlineDiag
bar.fmt = f"{bar_um} um"
view.insert_annotation(bar)

view.zoom_box(shown_box)
view.save_image(png_file, width, height)
