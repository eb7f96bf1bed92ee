"""Render a GDS cell to a small PNG with the kit's layer colours."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    arguments = parser.parse_args()

    if not os.path.isfile(arguments.gds):
        sys.exit(f"no such file: {arguments.gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(arguments.gds, True)
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(layers)
    view.max_hier()

    # implants and markers hide the devices
    hidden = {(78, 44), (93, 44), (94, 20), (95, 20), (125, 44), (235, 4)}
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in hidden or layer.source_layer == 81:
            layer.visible = False

    view.zoom_fit()
    box = view.cellview(index).cell.dbbox()
    height = max(1, round(arguments.width * box.height() / box.width()))
    view.save_image(arguments.png, arguments.width, height)


if __name__ == "__main__":
    main()
