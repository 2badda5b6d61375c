#!/usr/bin/env python3
# `make layout-png` runs this script to write the generated doc/layout_<cell>.png.
import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# SKY130 GDS layers, drawn from the bottom up
LAYERS = [
    ("dnwell", 64, 18, "#8f6fbf", 0, 0.35),
    ("nwell", 64, 20, "#d9c36a", 2, 0.6),
    ("diff", 65, 20, "#3fa34d", 0, 0.9),
    ("tap", 65, 44, "#7cc48a", 0, 0.9),
    ("poly", 66, 20, "#d4463a", 0, 0.9),
    ("li", 67, 20, "#9aa3ad", 5, 0.8),
    ("met1", 68, 20, "#3c6fd1", 0, 0.55),
    ("met2", 69, 20, "#d17a2e", 0, 0.55),
    ("met3", 70, 20, "#2fb3b3", 0, 0.45),
    ("capm", 89, 44, "#c43c8c", 3, 0.5),
    ("met4", 71, 20, "#6b4fb3", 1, 0.45),
]


def colour(hex_colour):
    return int(hex_colour[1:], 16)


def render(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "0.6")
    index = view.load_layout(gds, False)
    view.clear_layers()
    layout = view.cellview(index).layout()

    for name, layer, datatype, fill, dither, opacity in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = colour(fill)
        node.frame_color = colour(fill)
        node.dither_pattern = dither
        node.transparent = opacity < 0.5
        view.insert_layer(view.end_layers(), node)

    # Port labels are kept on met1 to met3 text layers, which the kit numbers /5.
    for layer in (67, 68, 69, 70, 71):
        if layout.find_layer(layer, 5) is not None:
            node = lay.LayerPropertiesNode()
            node.source = f"{layer}/5@{index + 1}"
            node.fill_color = 0
            node.frame_color = 0
            view.insert_layer(view.end_layers(), node)

    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(1, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


def main(argv):
    parser = argparse.ArgumentParser(description="Render a drawn cell's GDS to a PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    arguments = parser.parse_args(argv)
    if arguments.width > 800 or arguments.width < 100:
        parser.error("--width must lie between 100 and 800 pixels")
    render(arguments.gds, arguments.png, arguments.width)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
