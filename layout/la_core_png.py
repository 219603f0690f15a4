import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype: colour and klayout stipple, drawn bottom first
LAYERS = [
    ((65, 20), 0x7ccf7c, 0),  # diffusion
    ((65, 44), 0xa0a0a0, 0),  # taps
    ((66, 20), 0xe04040, 0),  # poly
    ((68, 20), 0x3050e0, 5),  # metal1
    ((69, 20), 0xc040d0, 9),  # metal2
    ((70, 20), 0x10a8a8, 13),  # metal3
    ((71, 20), 0xd0a010, 3),  # metal4
]

gds, png = sys.argv[1], sys.argv[2]
scale = 5.0

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, False)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour, stipple in LAYERS:
    props = lay.LayerProperties()
    props.source = f"{layer}/{datatype}"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = stipple
    view.insert_layer(view.end_layers(), props)
view.remove_unused_layers()

box = view.active_cellview().cell.dbbox()
if len(sys.argv) > 3:
    box = db.DBox.from_s(sys.argv[3])
view.zoom_box(box)
view.save_image(png, int(box.width() * scale), int(box.height() * scale))
