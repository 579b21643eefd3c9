"""Plots a built GDS (by default the core's) to a PNG for the documentation."""

import argparse

import klayout.db as db
import klayout.lay as lay

# kit layer, colour and KLayout stipple (0 solid, 1 outline only), from the bottom up
LAYERS = [
    ((31, 0), "#f0e0f0", 0),  # NWell
    ((1, 0), "#8fd08f", 0),  # Activ
    ((14, 0), "#e0c040", 0),  # pSD
    ((5, 0), "#d04040", 0),  # GatPoly
    ((8, 0), "#4060e0", 5),  # Metal1
    ((10, 0), "#b050d0", 9),  # Metal2
    ((30, 0), "#20a0a0", 9),  # Metal3
    ((50, 0), "#e08020", 1),  # Metal4
    ((67, 0), "#606060", 1),  # Metal5
    ((36, 0), "#c00000", 1),  # MIM
    ((126, 0), "#303030", 1),  # TopMetal1
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/layout/core.gds")
    parser.add_argument("png", nargs="?", default="doc/core_layout.png")
    parser.add_argument("--width", type=int, default=1200)
    arguments = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(arguments.gds, True)
    layout = view.cellview(index).layout()

    for (number, datatype), colour, stipple in LAYERS:
        if layout.find_layer(number, datatype) is None:
            continue
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/{datatype}@{index + 1}"
        properties.fill_color = int(colour[1:], 16)
        properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = stipple
        view.insert_layer(view.end_layers(), properties)

    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = round(arguments.width * box.height() / box.width())
    view.save_image(arguments.png, arguments.width, height)


if __name__ == "__main__":
    main()
