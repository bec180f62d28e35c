#!/usr/bin/env python3
"""A small PNG of a GDS cell with the kit's layer colours, drawn by KLayout's Python module.

    $PYTHON_EXE layout/plot.py build/gds/int1_cds.gds docs/int1_cds_layout.png [--width 900]
"""

import argparse
import os
import sys

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--hide", default="63/0,189/0,51/0",
                        help="layers left out (text markers and boundaries), as L/D,L/D")
    args = parser.parse_args(argv)
    if not os.path.isfile(args.gds):
        sys.exit(f"{args.gds}: no such file")
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    props = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(props)
    hidden = set(args.hide.split(","))
    for layer in view.each_layer():
        if f"{layer.source_layer}/{layer.source_datatype}" in hidden:
            layer.visible = False
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.resize(args.width, height)
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    view.save_image(args.png, args.width, height)
    print(f"wrote {args.png} ({args.width} x {height})")


if __name__ == "__main__":
    main()
