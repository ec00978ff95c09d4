#!/usr/bin/env python3
"""Render a drawn cell's GDS to a small PNG for the datasheet (run with $PYTHON_EXE, which has klayout)."""
import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    layer_props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.exists(args.gds) or not os.path.exists(layer_props):
        sys.exit(f"missing {args.gds} or {layer_props}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(layer_props)
    view.max_hier()
    view.zoom_fit()

    box = view.box()
    height = max(200, int(args.width * box.height() / max(box.width(), 1e-9)))
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, view.box(), False)


if __name__ == "__main__":
    main()
