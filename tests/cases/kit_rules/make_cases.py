#!/usr/bin/env python3
"""Writes the small GDS cases of tests/test_kit_rules.py into this folder (run by the tests).

Each case is one top cell named after its file, in um on the kit's layers: Activ 1/0, pSD 14/0,
NWell 31/0, Metal1 8/0, Metal2 10/0, Metal3 30/0, TopMetal2 134/0. garbled.gds is not a GDS.
"""
import sys
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
ACTIV, PSD, NWELL, M1, M2, M3, TM2 = (1, 0), (14, 0), (31, 0), (8, 0), (10, 0), (30, 0), (134, 0)


def write(name, boxes):
    """boxes: list of (layer, x1, y1, x2, y2) in um."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    for ld, x1, y1, x2, y2 in boxes:
        li = ly.layer(*ld)
        top.shapes(li).insert(db.DBox(x1, y1, x2, y2))
    ly.write(str(HERE / f"{name}.gds"))


def tie(x, y):
    """a 0.5 um square P+ substrate tie at (x, y)"""
    return [(ACTIV, x, y, x + 0.5, y + 0.5), (PSD, x - 0.1, y - 0.1, x + 0.6, y + 0.6)]


def cases():
    nplus = [(ACTIV, 0, 0, 2, 2)]
    # LU.b: N+ 2x2 um at the origin; a tie 10 um to the right passes, one 30 um away fails
    # (farthest N+ corner (0, 2) to the tie's corner (30, 0.5): 30.04 um)
    write("lu_pass", nplus + tie(12, 0))
    write("lu_fail", nplus + tie(30, 0))
    # two N+ areas, 5 and 15 um from the one tie, written in both orders: the worst is 15 um
    # from the far N+ area's far corner (x 25..26 from the tie at 40): 14.0 to 14.1 um
    near, far = [(ACTIV, 34, 0, 35, 1)], [(ACTIV, 25, 0, 26, 1)]
    write("lu_two_a", near + far + tie(40, 0))
    write("lu_two_b", far + near + tie(40, 0))
    # N+ inside an n-well needs no substrate tie; N+ outside with no tie at all fails
    write("lu_in_well", nplus + [(NWELL, -1, -1, 3, 3)])
    write("lu_no_tie", nplus)
    # Metal1: a 0.5 um wide line beside a 0.2 um one over 2 um, 0.20 apart (under 0.22) or
    # 0.23 apart; two 0.2 um lines 0.20 apart (no wide line); the wide pair over 0.8 um only
    write("m1_wide_fail", [(M1, 0, 0, 2, 0.5), (M1, 0, 0.70, 2, 0.90)])
    write("m1_wide_pass", [(M1, 0, 0, 2, 0.5), (M1, 0, 0.73, 2, 0.93)])
    write("m1_narrow_pass", [(M1, 0, 0, 2, 0.2), (M1, 0, 0.40, 2, 0.60)])
    write("m1_short_run_pass", [(M1, 0, 0, 0.8, 0.5), (M1, 0, 0.70, 0.8, 0.90)])
    # Metal2: 0.45 um wide beside a 0.2 um line, 0.22 apart (under 0.24) or 0.25 apart
    write("m2_wide_fail", [(M2, 0, 0, 3, 0.45), (M2, 0, 0.67, 3, 0.87)])
    write("m2_wide_pass", [(M2, 0, 0, 3, 0.45), (M2, 0, 0.70, 3, 0.90)])
    # Metal3: two 11 um wide lines over 12 um, 0.5 apart (under 0.6) or 0.65 apart
    write("m3_10um_fail", [(M3, 0, 0, 12, 11), (M3, 0, 11.5, 12, 22.5)])
    write("m3_10um_pass", [(M3, 0, 0, 12, 11), (M3, 0, 11.65, 12, 22.65)])
    # TopMetal2: 6 um wide lines over 60 um, 4 um apart (under 5) or 5.5 apart
    write("tm2_fail", [(TM2, 0, 0, 60, 6), (TM2, 0, 10, 60, 16)])
    write("tm2_pass", [(TM2, 0, 0, 60, 6), (TM2, 0, 11.5, 60, 17.5)])
    (HERE / "garbled.gds").write_bytes(b"this is not a GDS stream\n" * 4)


if __name__ == "__main__":
    cases()
    sys.exit(0)
