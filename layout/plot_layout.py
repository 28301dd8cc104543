"""Writes a PNG of a GDS layout with KLayout's own renderer.

Usage: python3 layout/plot_layout.py LAYOUT.gds OUT.png [--cell NAME] [--width PX] [--lyp FILE]

The cell defaults to the file's only top cell; the colours to the sky130A kit's layer
properties ($PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp) where that file exists,
else KLayout's defaults.  The height follows the cell's aspect ratio.  A missing or unreadable
GDS, an unknown cell or an empty one is an error (exit status 1).
"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def default_lyp():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    return path if path.is_file() else None


def top_cell(layout, name):
    if name:
        if not layout.has_cell(name):
            raise ValueError(f"no cell {name} in the layout")
        return layout.cell(name)
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise ValueError(f"the layout has {len(tops)} top cells; name one with --cell")
    return tops[0]


def plot(gds, png, cell=None, width=1200, lyp=None):
    """Renders the cell of gds to png; returns (width, height) in pixels."""
    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"{gds}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as err:
        raise ValueError(f"{gds}: not a readable layout ({err})") from err
    top = top_cell(layout, cell)
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise ValueError(f"cell {top.name} is empty")
    height = max(1, round(width * box.height() / box.width()))

    view = lay.LayoutView()
    index = view.load_layout(str(gds), True)
    view.cellview(index).cell_name = top.name
    if lyp:
        view.load_layer_props(str(lyp))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    view.save_image(str(png), width, height)
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell")
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--lyp", help="layer properties (default: the sky130A kit's)")
    args = parser.parse_args(argv)
    try:
        size = plot(args.gds, args.png, args.cell, args.width, args.lyp or default_lyp())
    except (OSError, ValueError) as err:
        print(f"plot_layout: {err}", file=sys.stderr)
        return 1
    print(f"wrote {args.png} ({size[0]} x {size[1]} px)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
