#!/usr/bin/env python3
# ============================================================================
# layout/plot.py : picture of the drawn interpolator
# ============================================================================
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
if "PDK_ROOT" not in os.environ:
    sys.exit("layout/plot.py: PDK_ROOT is not set")
COLOURS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser(description="Draws a GDS cell into a PNG with the kit's layer colours.")
    parser.add_argument("gds", nargs="?", default=str(ROOT / "build/gds/pi.gds"))
    parser.add_argument("png", nargs="?", default=str(ROOT / "doc/pi_layout.png"))
    parser.add_argument("--width", type=int, default=1000)
    parser.add_argument("--box", help="x1,y1,x2,y2 in um; the whole cell by default")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(COLOURS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    cell = view.cellview(0).layout().top_cell()
    box = db.DBox(*map(float, args.box.split(","))) if args.box else cell.dbbox()
    view.zoom_box(box)
    height = round(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)
    print(f"layout/plot.py: wrote {args.png} ({args.width} x {height})")


if __name__ == "__main__":
    main()
