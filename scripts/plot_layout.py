#!/usr/bin/env python3
"""Renders the drawn column's GDS (made by make layout) into doc/column.png with KLayout's Python
module and the kit's layer colours: the whole column turned on its side (precharge on the left,
sense amplifier on the right), and under it a close view of rows 10 to 15 and the write driver's
pull-downs. Layers shown: Activ, GatPoly, Cont, Metal1 to Metal4 and their vias, NWell, pSD.

    python3 scripts/plot_layout.py build/layout/column.gds doc/column.png
"""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (31, 0), (14, 0)}


def pixels(gds, cell, box, width, height):
    v = lay.LayoutView()
    v.set_config("background-color", "#ffffff")
    v.set_config("grid-visible", "false")
    v.set_config("text-visible", "false")
    v.load_layout(str(gds), True)
    if LYP.is_file():
        v.load_layer_props(str(LYP))
    it = v.begin_layers()
    while not it.at_end():
        p = it.current()
        p.visible = (p.source_layer, p.source_datatype) in SHOWN
        v.set_layer_properties(it, p)
        it.next()
    cv = v.active_cellview()
    cv.cell_name = cell
    v.max_hier()
    return v.get_pixels_with_options(width, height, 0, 1, 0.0, box)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    gds, png = Path(argv[1]), Path(argv[2])
    if not gds.is_file():
        print(f"plot_layout: no GDS at {gds}", file=sys.stderr)
        return 2
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    bb = top.dbbox()
    # a wrapper cell with the column turned a quarter (the precharge to the left)
    turned = ly.create_cell("column_turned")
    turned.insert(db.DCellInstArray(top.cell_index(), db.DTrans(db.DTrans.R90)))
    tmp = png.with_suffix(".tmp.gds")
    ly.write(str(tmp))
    try:
        tb = turned.dbbox()
        whole = pixels(tmp, "column_turned", tb.enlarged(0.2, 0.2), 1400, 150)
        # (y 20.4 to 31.4 of the column, turned: the write driver's pull-downs and rows 15 to 10,
        # across the whole width with the substrate ties that stand over the side edges)
        close = pixels(tmp, "column_turned", db.DBox(-31.4, -0.35, -20.4, 4.4), 1400, 500)
    finally:
        tmp.unlink()
    out = lay.PixelBuffer(1400, 650)
    out.fill(0xffffffff)
    for y in range(150):
        for x in range(1400):
            out.set_pixel(x, y, whole.pixel(x, y))
    for y in range(500):
        for x in range(1400):
            out.set_pixel(x, 150 + y, close.pixel(x, y))
    png.parent.mkdir(parents=True, exist_ok=True)
    out.write_png(str(png))
    print(f"wrote {png} from {gds} (cell {top.name}, {bb.width():.2f} x {bb.height():.2f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
