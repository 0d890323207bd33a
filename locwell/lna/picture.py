import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from locwell.magic import BUILD, ROOT

# Drawn layers shown in the picture, from the substrate up: GDS layer, datatype and colour
LAYERS = [
    ((31, 0), 0xd0e8d0),    # NWell
    ((1, 0), 0x00cc66),     # Activ
    ((5, 0), 0xff0000),     # GatPoly
    ((8, 0), 0x3366ff),     # Metal1
    ((10, 0), 0xcc66ff),    # Metal2
    ((30, 0), 0x00cccc),    # Metal3
    ((50, 0), 0xffaa00),    # Metal4
    ((67, 0), 0x999999),    # Metal5
    ((36, 0), 0x663300),    # MIM
    ((126, 0), 0xff66aa),   # TopMetal1
    ((134, 0), 0x000000),   # TopMetal2
]
WIDTH = 900


class PictureError(RuntimeError):
    pass


def draw(gds, cell_name, png, width=WIDTH):
    gds = Path(gds)
    if not gds.is_file():
        raise PictureError(f"no layout at {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    if cell is None:
        raise PictureError(f"{gds} has no cell {cell_name!r}")
    box = cell.dbbox()
    if box.empty():
        raise PictureError(f"cell {cell_name!r} is empty")
    height = max(1, round(width * box.height() / box.width()))
    view = lay.LayoutView()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "false")):
        view.set_config(key, value)
    index = view.load_layout(str(gds), False)
    view.active_cellview().cell = view.cellview(index).layout().cell(cell_name)
    view.max_hier()
    view.clear_layers()
    for (number, datatype), colour in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/{datatype}@1"
        properties.frame_color = colour
        properties.fill_color = colour
        properties.dither_pattern = 0
        properties.transparent = False
        properties.width = 1
        view.insert_layer(view.end_layers(), properties)
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    if not png.is_file() or png.stat().st_size == 0:
        raise PictureError(f"KLayout wrote no picture at {png}")
    return png


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws a PNG picture of a built layout with KLayout.")
    parser.add_argument("--gds", default=str(BUILD / "gds" / "lna.gds"))
    parser.add_argument("--cell", default="lna")
    parser.add_argument("--out", default=str(ROOT / "doc" / "lna_layout.png"))
    parser.add_argument("--width", type=int, default=WIDTH)
    args = parser.parse_args(argv)
    os.environ.setdefault("QT_QPA_PLATFORM", "offscreen")
    try:
        png = draw(args.gds, args.cell, args.out, args.width)
    except PictureError as error:
        parser.exit(1, f"picture: {error}\n")
    print(f"picture: {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
