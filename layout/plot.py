import sys

import klayout.db as db
import klayout.lay as lay

colours = {(64, 20): 0x88cc88, (65, 20): 0x44aa44, (66, 20): 0xcc4444, (67, 20): 0xaa66cc,
           (68, 20): 0x4466dd, (69, 20): 0xdd8833, (70, 20): 0x33aaaa, (71, 20): 0xcccc33,
           (89, 44): 0x885522}

output, *inputs = sys.argv[1:]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
layout = db.Layout()
top = layout.create_cell("core")
x = 0
for path in inputs:
    part = db.Layout()
    part.read(path)
    cell = part.top_cell()
    box = cell.dbbox()
    target = layout.create_cell(cell.name)
    target.copy_tree(cell)
    top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + 20
view.show_layout(layout, True)
view.clear_layers()
for (number, datatype), colour in colours.items():
    node = lay.LayerPropertiesNode()
    node.source = f"{number}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 0
    node.transparent = False
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
view.save_image(output, 1500, 560)
