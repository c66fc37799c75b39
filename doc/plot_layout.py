#!/usr/bin/env python3
import sys

import klayout.db as db
import klayout.lay as lay

# gds layer, fill colour
LAYERS = [
    ((64, 20), 0x9090ff),
    ((65, 20), 0x30c030),
    ((66, 20), 0xd03030),
    ((67, 20), 0xa070d0),
    ((68, 20), 0x3070ff),
    ((69, 20), 0xd0a000),
    ((70, 20), 0x00b0b0),
]

WIDTH_PX = 1400


def main(argv):
    if len(argv) != 2:
        print("usage: plot_layout.py LAYOUT.gds OUTPUT.png", file=sys.stderr)
        return 2
    source, output = argv

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(source, False)
    view.max_hier()

    # drawn layers only, implants would hide the devices
    layout = view.cellview(index).layout()
    for (layer, datatype), colour in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 1
        view.insert_layer(view.end_layers(), properties)

    box = layout.top_cell().dbbox()
    height_px = int(WIDTH_PX * box.height() / box.width()) + 20
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(output, WIDTH_PX, height_px)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
