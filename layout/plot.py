import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.load_layout(gds, True)
view.max_hier()

# the layers worth seeing, with plain colours
layers = {
    (1, 0): ("#3cb043", "Activ"),
    (31, 0): ("#e8d0ff", "NWell"),
    (5, 0): ("#d62828", "GatPoly"),
    (128, 0): ("#8b4513", "PolyRes"),
    (8, 0): ("#1f4e9c", "Metal1"),
    (10, 0): ("#e07b00", "Metal2"),
    (30, 0): ("#00a6a6", "Metal3"),
    (50, 0): ("#b5179e", "Metal4"),
    (67, 0): ("#7f7f7f", "Metal5"),
    (36, 0): ("#d4a017", "MIM"),
    (126, 0): ("#444444", "TopMetal1"),
}
view.clear_layers()
for (layer, datatype), (colour, name) in layers.items():
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = int(colour[1:], 16)
    props.frame_color = int(colour[1:], 16)
    props.dither_pattern = 1 if layer in (31, 36, 67, 126) else 0
    props.name = name
    view.insert_layer(view.end_layers(), props)

# the image takes the core's own proportions, so it carries no blank margin
box = view.cellview(index).layout().top_cell().dbbox()
height = int(width * box.height() / box.width()) if box.width() else width
view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
view.save_image(png, width, max(height, 100))
