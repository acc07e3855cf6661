import argparse
import sys
from pathlib import Path

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("layers", help="KLayout layer properties of the platform")
    parser.add_argument("png")
    parser.add_argument("--pixels", type=int, default=720)
    arguments = parser.parse_args()
    for path in (arguments.gds, arguments.layers):
        if not Path(path).is_file():
            sys.stderr.write(f"no file {path}\n")
            return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(arguments.gds, True)
    view.load_layer_props(arguments.layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(arguments.png, arguments.pixels, arguments.pixels)
    return 0


if __name__ == "__main__":
    sys.exit(main())
