#!/usr/bin/env python3
"""Draw the built sense array GDS as a small PNG for the documentation."""
import argparse
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 layer, datatype, colour, and whether it is filled
LAYERS = [
    ((64, 20), "#d8c8ff", False),
    ((65, 20), "#40c040", True),
    ((66, 20), "#e03030", True),
    ((67, 20), "#a0a0ff", True),
    ((68, 20), "#4060ff", True),
    ((69, 20), "#e0a000", True),
    ((70, 20), "#20b0b0", True),
    ((89, 44), "#ff60ff", True),
    ((71, 20), "#8040c0", True),
    ((72, 20), "#c08040", True),
]


def render(gds, png, width, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    view.clear_layers()
    for (layer, datatype), colour, filled in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 1 if filled else 0
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--height", type=int, default=690)
    args = parser.parse_args()
    if not args.gds.is_file():
        sys.exit(f"missing {args.gds}")
    layout = db.Layout()
    layout.read(str(args.gds))
    if layout.top_cell() is None:
        sys.exit(f"{args.gds} has no top cell")
    args.png.parent.mkdir(parents=True, exist_ok=True)
    render(args.gds, args.png, args.width, args.height)


if __name__ == "__main__":
    main()
