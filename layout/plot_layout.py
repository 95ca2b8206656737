#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py  writes the generated PNG of a layout
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    sys.exit("plot_layout.py: the klayout module is missing; run it with $PYTHON_EXE")

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# drawn layers shown, the rest hidden to keep the image readable
SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0)}


def plot(gds, png, width, height):
    if not gds.is_file():
        raise FileNotFoundError(f"no layout at {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.top_cells():
        raise ValueError(f"{gds} holds no cell")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    kit = os.environ.get("PDK_ROOT")
    if kit and (Path(kit) / LAYER_PROPERTIES).is_file():
        view.load_layer_props(str(Path(kit) / LAYER_PROPERTIES))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser(description="Plot a GDS layout to a PNG.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=800)
    args = parser.parse_args()
    try:
        plot(args.gds, args.png, args.width, args.height)
    except (OSError, ValueError, RuntimeError) as problem:
        sys.exit(f"plot_layout.py: {problem}")
    if not args.png.is_file() or args.png.stat().st_size == 0:
        sys.exit(f"plot_layout.py: no image was written to {args.png}")


if __name__ == "__main__":
    main()
