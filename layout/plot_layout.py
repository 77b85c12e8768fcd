#!/usr/bin/env python3
"""Renders the drawn OTA to a small PNG."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype, colour, dither pattern, drawn bottom to top
STYLE = [
    (31, 0, 0x9ccc9c, 1),   # NWell
    (1, 0, 0x40a040, 2),    # Activ
    (14, 0, 0xd0a000, 1),   # pSD
    (5, 0, 0xd03030, 5),    # GatPoly
    (8, 0, 0x3070ff, 1),    # Metal1
    (10, 0, 0xa040e0, 3),   # Metal2
    (30, 0, 0xe08020, 5),   # Metal3
    (30, 25, 0x000000, 0),  # port names
]
WIDTH = 700


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_layout.py LAYOUT.gds IMAGE.png")
    source, target = sys.argv[1:]
    if not os.path.isfile(source):
        raise SystemExit(f"{source}: no such file")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.load_layout(source, False)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, colour, pattern in STYLE:
        style = lay.LayerPropertiesNode()
        style.source = f"{layer}/{datatype}@1"
        style.fill_color = colour
        style.frame_color = colour
        style.dither_pattern = pattern
        style.transparent = True
        view.insert_layer(view.end_layers(), style)
    view.zoom_fit()

    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2, 2)
    height = round(WIDTH * box.height() / box.width())
    view.save_image_with_options(target, WIDTH, height, 0, 0, 0, box, False)
    print(f"{target}: {WIDTH} x {height} pixels")


if __name__ == "__main__":
    main()
