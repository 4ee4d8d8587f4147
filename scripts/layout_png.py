#!/usr/bin/env python3
# ----------------------------------------------------------------------
# layout_png.py  picture of a drawn cell from its GDS
# ----------------------------------------------------------------------
"""Render the top cell of a GDS file to a PNG with KLayout, showing the
SKY130 layers that tell the floorplan apart: wells, diffusion, poly,
resistor implant, metals and the MIM capacitor plates.

usage: layout_png.py GDS PNG
"""

import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype, colour, stipple index
LAYERS = [
    ((64, 20), 0x9a9a9a, 1),     # nwell
    ((65, 20), 0x2fa84f, 0),     # diffusion
    ((66, 20), 0xd0342c, 0),     # poly
    ((86, 20), 0xe08a2c, 1),     # high-resistance poly implant
    ((67, 20), 0x7a4fb0, 1),     # local interconnect
    ((68, 20), 0x3c78d8, 2),     # metal1
    ((69, 20), 0xd6a400, 2),     # metal2
    ((70, 20), 0x19a3a3, 3),     # metal3
    ((89, 44), 0xb0306a, 1),     # MIM top plate
    ((71, 20), 0x6a9a2a, 1),     # metal4
    ((72, 20), 0x303030, 5),     # metal5
]
WIDTH = 900


def render(gds, png):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.dbbox()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), colour, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_box(box.enlarged(2.0, 2.0))

    height = int(WIDTH * (box.height() + 4.0) / (box.width() + 4.0))
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py GDS PNG")
    render(sys.argv[1], sys.argv[2])
