"""Render a GDS to a small PNG with KLayout."""

import sys

import klayout.db as db
import klayout.lay as lay

# gds layer: colour, in drawing order
LAYERS = [
    ((64, 20), 0xa0c8ff),  # nwell
    ((65, 20), 0x40b040),  # diff
    ((66, 20), 0xd04040),  # poly
    ((66, 13), 0xffa040),  # high-resistance poly
    ((67, 20), 0x8060c0),  # li
    ((68, 20), 0x4060ff),  # met1
    ((69, 20), 0xe040e0),  # met2
    ((70, 20), 0x30c0c0),  # met3
    ((89, 44), 0xc0c040),  # capm
    ((71, 20), 0xa08040),  # met4
]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 800)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
