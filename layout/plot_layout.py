# Layout plot of a drawn block

import os
import sys

import klayout.db as db
import klayout.lay as lay

# Drawn layers, bottom first, as (name, layer, datatype, colour, stipple)
# Stipple 0 is solid and 1 hollow. Wells and big plates are hollow so that
# the devices inside them stay visible.
LAYERS = [
    ("dnwell", 64, 18, 0x8c8c8c, 1),
    ("nwell", 64, 20, 0x6a9fd8, 1),
    ("diff", 65, 20, 0x3cb44b, 0),
    ("tap", 65, 44, 0x9ad99f, 0),
    ("poly", 66, 20, 0xe6194b, 0),
    ("li1", 67, 20, 0x911eb4, 2),
    ("met1", 68, 20, 0x4363d8, 2),
    ("met2", 69, 20, 0xf58231, 2),
    ("met3", 70, 20, 0x008080, 3),
    ("met4", 71, 20, 0xbfae00, 1),
    ("capm", 89, 44, 0x800000, 1),
]


def main(gds_path, png_path):
    if not os.path.isfile(gds_path):
        sys.exit(f"plot_layout: no layout at {gds_path}, run make layout first")

    # Load the core on a white background
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds_path, True)
    layout = view.cellview(index).layout()
    view.clear_layers()

    # Give each drawn layer its colour
    drawn = 0
    for name, layer, datatype, colour, stipple in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        node = lay.LayerPropertiesNode()
        node.name = name
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        node.width = 1
        view.insert_layer(view.end_layers(), node)
        drawn += 1
    if drawn == 0:
        sys.exit(f"plot_layout: {gds_path} holds none of the drawn layers")

    # Fit the whole hierarchy and write the picture
    view.max_hier()
    view.zoom_fit()
    view.save_image(png_path, 640, 400)
    if not os.path.isfile(png_path) or os.path.getsize(png_path) == 0:
        sys.exit(f"plot_layout: no picture written to {png_path}")
    print(f"plot_layout: wrote {png_path} with {drawn} layers")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
