#!/usr/bin/env python3
"""Layout picture of a GDS, for the documents."""

import sys

import klayout.lay as lay


# read the layout
gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 800
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.max_hier()

# colour the drawn layers, leave markers and pins out
colours = {
    (1, 0): 0x30a030,    # Activ
    (5, 0): 0xd03030,    # GatPoly
    (31, 0): 0xd0d0d0,   # NWell
    (8, 0): 0x3050d0,    # Metal1
    (10, 0): 0xa040c0,   # Metal2
    (30, 0): 0x30b0b0,   # Metal3
    (50, 0): 0xe0a020,   # Metal4
    (67, 0): 0x806040,   # Metal5
    (36, 0): 0x505050,   # MIM
    (126, 0): 0xc08080,  # TopMetal1
}
view.clear_layers()
layout = view.cellview(0).layout()
for index in layout.layer_indexes():
    info = layout.get_info(index)
    key = (info.layer, info.datatype)
    if key not in colours:
        continue
    props = lay.LayerPropertiesNode()
    props.source = f"{info.layer}/{info.datatype}@1"
    props.fill_color = colours[key]
    props.frame_color = colours[key]
    props.dither_pattern = 2 if key in ((31, 0), (36, 0), (67, 0)) else 5
    view.insert_layer(view.end_layers(), props)

# write the picture at the layout's aspect ratio
box = layout.top_cell().dbbox()
height = int(width * box.height() / box.width())
view.zoom_box(box.enlarged(2, 2))
view.save_image(png, width, height)
print(f"layout_png: wrote {png} ({width} x {height})")
