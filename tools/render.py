#!/usr/bin/env python3
# Cell pictures

"""Render built GDS cells to PNG with KLayout and the kit's layer properties.

    python3 tools/render.py --gds build/gds --out doc/pictures inv_small rppd_2k ...
"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 900
# Markers that hide the drawing without adding to it
HIDDEN = {"Substrate", "PolyRes", "EXTBlock", "TEXT"}


class RenderError(Exception):
    pass


def properties():
    root = os.environ.get("PDK_ROOT", "")
    if not root.strip():
        raise RenderError("PDK_ROOT is not set; the kit's layer properties are read from it")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise RenderError(f"layer properties {path} not found")
    return path


def render(gds, png, lyp, width=WIDTH_PX):
    """Write png, a picture of the top cell of gds, about width pixels wide."""
    if not gds.is_file():
        raise RenderError(f"{gds} not found; build the cell first (python3 -m gwatta.build)")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise RenderError(f"{gds} is not a readable layout: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RenderError(f"{gds} has {len(tops)} top cells, not one")
    box = tops[0].dbbox()
    if box.empty():
        raise RenderError(f"{gds} is empty")

    # load the cell with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    view.load_layer_props(str(lyp), index, False)
    view.max_hier()

    # hide markers, keep layers with shapes
    used = {(info.layer, info.datatype) for info in layout.layer_infos()}
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in used and not any(
            node.name.startswith(hidden) for hidden in HIDDEN)

    # frame and save
    margin = 0.04 * max(box.width(), box.height())
    view.zoom_box(box.enlarged(margin, margin))
    height = max(1, round(width * (box.height() + 2 * margin) / (box.width() + 2 * margin)))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 0, 0, db.DBox(), False)
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 tools/render.py")
    parser.add_argument("--gds", default="build/gds", help="folder of built cells")
    parser.add_argument("--out", default="doc/pictures", help="folder for the PNG files")
    parser.add_argument("--width", type=int, default=WIDTH_PX, help="picture width in pixels")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    if not 100 <= args.width <= 4000:
        print(f"render: --width {args.width} is outside 100 to 4000 pixels", file=sys.stderr)
        return 2
    try:
        lyp = properties()
        for cell in args.cells:
            png = Path(args.out) / f"{cell}.png"
            width, height = render(Path(args.gds) / f"{cell}.gds", png, lyp, args.width)
            print(f"render {cell}: {png} ({width} x {height} px)", flush=True)
    except RenderError as error:
        print(f"render: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
