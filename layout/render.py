import sys

import klayout.db as db
import klayout.lay as lay

COLOURS = {
    (64, 20): 0xa0a0ff, (65, 20): 0x00a000, (65, 44): 0x60c060, (66, 20): 0xd00000, (86, 20): 0xffc0c0,
    (125, 44): 0xe0e060, (67, 20): 0x8080ff, (68, 20): 0x0000c0, (69, 20): 0xc000c0, (70, 20): 0x00a0a0,
    (71, 20): 0xc08000, (89, 44): 0x804000,
}
OUTLINED = {(68, 20), (69, 20), (70, 20), (71, 20)}

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1400

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    key = (node.source_layer, node.source_datatype)
    node.visible = key in COLOURS
    if key in COLOURS:
        node.fill_color = node.frame_color = COLOURS[key]
        node.dither_pattern = 5 if key in OUTLINED else 1
    layer.next()
view.max_hier()
view.zoom_fit()
box = view.cellview(0).layout().top_cell().dbbox()
view.save_image(png, width, int(width * box.height() / box.width()))
