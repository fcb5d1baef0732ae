#!/usr/bin/env python3
# Render a GDS to PNG

import argparse
import os

import klayout.lay as lay

LAYER_PROPERTIES = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main():
    parser = argparse.ArgumentParser(description="Render the top cell of a GDS file to a PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--height", type=int, default=900)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    if os.path.exists(LAYER_PROPERTIES):
        # Load the kit's colours, then add any layer that the file lacks
        view.load_layer_props(LAYER_PROPERTIES, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)
    print(f"rendered {args.gds} to {args.png} ({args.width} x {args.height})")


if __name__ == "__main__":
    main()
