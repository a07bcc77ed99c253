#!/usr/bin/env python3
"""A PNG of a drawn cell, all layers with the PDK's layer colours, for the datasheet."""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args(argv)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                              "sg13g2.lyp")
    for path in (args.gds, properties):
        if not os.path.isfile(path):
            print(f"layout_png: {path}: no such file", file=sys.stderr)
            return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(1, int(args.width * box.height() / max(box.width(), 1e-9)))
    view.resize(args.width, height)
    view.zoom_box(box.enlarged(0.02 * box.width(), 0.02 * box.height()))
    view.save_image(args.png, args.width, height)
    if not os.path.isfile(args.png):
        print(f"layout_png: {args.png} was not written", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
