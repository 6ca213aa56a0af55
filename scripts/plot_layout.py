#!/usr/bin/env python3
"""Renders the drawn column's GDS (made by make layout) into doc/column.png with KLayout's Python
module and the kit's layer colours: the whole column turned on its side (precharge on the left,
sense amplifier on the right) with its blocks labelled, and under it a close view of rows 10 to 15
and the write driver's pull-downs; both with axes in um and a scale bar (matplotlib). Layers
shown: Activ, GatPoly, Cont, Metal1 to Metal4 and their vias, NWell, pSD. The blocks' extents
along the column are those of layout/column.tcl's floorplan (its header), from the bottom edge.

    python3 scripts/plot_layout.py build/layout/column.gds doc/column.png
"""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
# (name, from, to) in um from the column's bottom edge (layout/column.tcl, floorplan)
BLOCKS = [("sense amplifier", 0.0, 15.70), ("write driver", 15.70, 23.80),
          ("rows 0 ... 15 (16 bitcells, row 0 beside the precharge)", 24.20, 42.68), ("precharge", 44.80, 47.40)]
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


def to_array(buf):
    """A KLayout PixelBuffer as an RGB array for matplotlib."""
    w, h = buf.width(), buf.height()
    a = np.zeros((h, w, 3), dtype=np.uint8)
    for y in range(h):
        for x in range(w):
            p = buf.pixel(x, y)
            a[y, x] = ((p >> 16) & 255, (p >> 8) & 255, p & 255)
    return a


def scale_bar(ax, x, y, um):
    ax.plot([x, x + um], [y, y], color="black", lw=3, solid_capstyle="butt", clip_on=False)
    ax.text(x + um / 2, y - 0.15, f"{um:g} um", ha="center", va="top", fontsize=9, clip_on=False)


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
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(14, 6.5), gridspec_kw={"height_ratios": [1.2, 3]})
    for ax, img, box in ((ax1, whole, tb.enlarged(0.2, 0.2)), (ax2, close, db.DBox(-31.4, -0.35, -20.4, 4.4))):
        ax.imshow(to_array(img), extent=(box.left, box.right, box.bottom, box.top), interpolation="nearest")
        ax.set_xlabel("um")
    y0 = bb.bottom  # the column's bottom edge; turned, the column's y becomes -x
    for name, a, b in BLOCKS:
        xa, xb = -(y0 + b), -(y0 + a)
        ax1.annotate("", (xa, tb.top + 0.6), (xb, tb.top + 0.6), annotation_clip=False,
                     arrowprops={"arrowstyle": "<->", "lw": 0.8})
        ax1.text(0.5 * (xa + xb), tb.top + 0.9, name, ha="center", va="bottom", fontsize=9)
    scale_bar(ax1, tb.left + 0.5, tb.bottom - 0.9, 5.0)
    scale_bar(ax2, -31.2, -0.25, 1.0)
    ax1.set_title(f"cupram bit column, {bb.width():.2f} x {bb.height():.2f} um (precharge left, "
                  "sense amplifier right; SO and DIN leave at the right edge)", fontsize=10, pad=22)
    ax2.set_title("close view: rows 10 to 15 and the write driver's pull-downs", fontsize=10)
    ax1.set_ylim(tb.bottom - 1.6, tb.top + 2.0)
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(str(png), dpi=100)
    print(f"wrote {png} from {gds} (cell {top.name}, {bb.width():.2f} x {bb.height():.2f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
