"""Writes doc/leed_array.png, a picture of the drawn array, from the GDS that Magic writes."""

import argparse
import sys
from pathlib import Path

from klayout import lay

# GDS layer/datatype shown, with its fill colour
LAYERS = [
    ((64, 20), 0x9ac8e8, "nwell"),
    ((65, 20), 0x5fa35f, "diff"),
    ((66, 20), 0xd04040, "poly"),
    ((68, 20), 0x4060d0, "met1"),
    ((69, 20), 0xd070d0, "met2"),
    ((70, 20), 0x40b0b0, "met3"),
    ((71, 20), 0xe0a020, "met4"),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--pixels", type=int, default=900)
    args = parser.parse_args(argv)
    if not args.gds.is_file():
        parser.error(f"no layout at {args.gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(args.gds), True)
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 1
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.pixels, args.pixels)
    return 0


if __name__ == "__main__":
    sys.exit(main())
