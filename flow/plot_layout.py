import argparse
import sys
from pathlib import Path

import klayout.lay as lay

# ASAP7 GDS layer numbers of the metals, datatype 0
METALS = {"M1": (19, "#808080"), "M2": (20, "#3060d0"), "M3": (30, "#d03030"), "M4": (40, "#30a030"),
          "M5": (50, "#e09020"), "M6": (60, "#9050c0"), "M7": (70, "#20b0b0")}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--pixels", type=int, default=720)
    arguments = parser.parse_args()
    if not Path(arguments.gds).is_file():
        sys.stderr.write(f"no file {arguments.gds}\n")
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(arguments.gds, False)
    view.clear_layers()
    for name, (layer, colour) in METALS.items():
        properties = lay.LayerPropertiesNode()
        properties.name = name
        properties.source = f"{layer}/0@1"
        properties.fill_color = int(colour[1:], 16)
        properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = 0
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(arguments.png, arguments.pixels, arguments.pixels)
    return 0


if __name__ == "__main__":
    sys.exit(main())
