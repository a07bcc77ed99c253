#!/usr/bin/env python3
"""A PNG of a drawn cell, all layers with the PDK's layer colours, for the datasheet."""
import argparse
import math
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

    # SCALE BAR
    # A ruler under the cell, of the round length nearest a fifth of its width
    length = 10 ** math.floor(math.log10(box.width() / 5))
    for step in (2, 5, 10):
        if length * step <= box.width() / 5:
            best = length * step
    length = max(length, locals().get("best", length))
    below = 0.08 * box.width()
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(box.left, box.bottom - below / 2)
    ruler.p2 = db.DPoint(box.left + length, box.bottom - below / 2)
    ruler.style = lay.Annotation.StyleRuler
    ruler.fmt = f"{length:g} um"
    view.insert_annotation(ruler)
    # room above the cell for the port labels on its top edge
    frame = db.DBox(box.left, box.bottom - below, box.right, box.top + 0.03 * box.width())

    height = max(1, int(args.width * frame.height() / max(frame.width(), 1e-9)))
    view.resize(args.width, height)
    view.zoom_box(frame.enlarged(0.02 * frame.width(), 0.02 * frame.height()))
    view.save_image(args.png, args.width, height)
    if not os.path.isfile(args.png):
        print(f"layout_png: {args.png} was not written", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
