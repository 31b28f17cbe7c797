"""Draw a GDS as a PNG in the kit's layer colours.

    plot.py LAYOUT.gds OUT.png [--size PIXELS]
"""

import argparse
import os

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=640)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, 0)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(args.png, args.size, args.size)


if __name__ == "__main__":
    main()
