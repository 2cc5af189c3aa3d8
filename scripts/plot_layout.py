#!/usr/bin/env python3
# ============================================================================
# plot_layout.py             Picture and size of the converter core layout
# ============================================================================
# Runs under the Python that has the klayout module ($PYTHON_EXE).

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def core_size(gds):
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds} has {len(tops)} top cells, not one")
    box = tops[0].dbbox()
    return tops[0].name, box.width(), box.height()


def picture(gds, png, width, height, layers):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), 0)
    if layers and Path(layers).is_file():
        view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/layout/cv_core.gds")
    parser.add_argument("--png", default="doc/cv_core_layout.png")
    parser.add_argument("--width", type=int, default=1000, help="picture width in pixels")
    parser.add_argument("--layers", default=os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    args = parser.parse_args()

    gds = Path(args.gds)
    if not gds.is_file():
        sys.exit(f"no layout at {gds}: run make layout first")
    name, width, height = core_size(gds)
    print(f"{name}: {width:.2f} um x {height:.2f} um, {width * height:.0f} um2")
    picture(gds, args.png, args.width, max(1, round(args.width * height / width)), args.layers)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
