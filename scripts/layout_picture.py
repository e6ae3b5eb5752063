#!/usr/bin/env python3
"""Draws the zcstage layout as a PNG with KLayout: python3 scripts/layout_picture.py GDS PNG"""

import sys

import klayout.db as db
import klayout.lay as lay

# sky130 layers shown, (layer, datatype), lowest first
SHOWN = {
    "diff": (65, 20), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20),
    "met2": (69, 20), "met3": (70, 20), "capm": (89, 44), "met4": (71, 20),
}
COLOURS = {
    "diff": 0x2e8b57, "poly": 0xd03030, "li1": 0x8a6fd0, "met1": 0x3080ff,
    "met2": 0xe0a030, "met3": 0x30c0c0, "capm": 0xff60c0, "met4": 0xc0c0c0,
}


def main(gds, png, width=2400, height=420):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(gds, False)
    for name, (layer, datatype) in SHOWN.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = props.frame_color = COLOURS[name]
        props.dither_pattern = 5 if name in ("met3", "met4", "capm") else 0
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(png, width, height, 0, 1, 0, db.DBox(), False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_picture.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
