#!/usr/bin/env python3
"""Two IHP SG13G2 layout rules measured on a GDS by the project's own script.

    python3 scripts/kit_rules.py build/layout/column.gds [TOPCELL] [--netlist NETLIST]

With --netlist (signoff passes the extracted netlist of the cell), the GDS's top cell must be a
.subckt of that netlist, so the figures belong to the circuit that signoff simulates.

LU.b: every part of N+ Activ outside an n-well lies within 20 um of a P+ substrate tie (P+
Activ outside an n-well). Printed as lu_b_max_um, the largest Euclidean distance from a point of
such N+ to the nearest tie, taken at every vertex of the N+ and on a 0.05 um grid inside it, so
within 0.04 um of the true largest; lu_b_violations is 1 when it comes within that of 20 um or
passes it (a missing tie reads inf).

Wide-metal spacing: beside a line wider than 0.3 um on Metal1 the space is at least 0.22 um,
beside one wider than 0.39 um on Metal2 to Metal5 at least 0.24 um, where the two run side by
side over more than 1 um; 0.6 um where width and run both pass 10 um; on TopMetal2 5 um beside
a line wider than 5 um over a run above 50 um. A wide line is the part of a shape that an
opening by half the width keeps. Printed per layer: LAYER_wide_violations (edge pairs closer
than the rule) and LAYER_wide_min_space_um (the closest space found next to a wide line over
the rule's run, looked for within twice the rule's space and at least 2 um; that window when
none is that close).

Exit status 1 when a rule is broken, 2 when the GDS can't be read or holds no shapes.
"""
import sys
from pathlib import Path

import klayout.db as db
import numpy as np

# GDS layer/datatype of the kit (IHP SG13G2 layer table)
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METALS = {"m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm2": (134, 0)}
# (layer, width above which a line is wide, run above which the rule applies, space), in um
WIDE_RULES = [("m1", 0.30, 1.0, 0.22)] + [(m, 0.39, 1.0, 0.24) for m in ("m2", "m3", "m4", "m5")] \
    + [(m, 10.0, 10.0, 0.60) for m in ("m1", "m2", "m3", "m4", "m5")] + [("tm2", 5.0, 50.0, 5.0)]
LU_LIMIT_UM = 20.0
LU_GRID_UM = 0.05
LU_RESOLUTION_UM = 0.04   # half the grid's diagonal, rounded up
REPORT_WITHIN_UM = 2.0


class RuleError(Exception):
    pass


def load(path, top=None):
    p = Path(path)
    if not p.is_file():
        raise RuleError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(p))
    except Exception as e:  # klayout raises RuntimeError on a garbled file
        raise RuleError(f"can't read {path}: {e}")
    if top is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name one")
        cell = tops[0]
    else:
        if not layout.has_cell(top):
            raise RuleError(f"{path}: no cell {top}")
        cell = layout.cell(top)
    if cell.bbox().empty():
        raise RuleError(f"{path}: the top cell holds no shapes")
    return layout, cell


def region(layout, cell, ld):
    li = layout.find_layer(*ld)
    if li is None:
        return db.Region()
    r = db.Region(cell.begin_shapes_rec(li))
    r.merge()
    return r


def _points(region, dbu):
    """every vertex of the region's polygons and a LU_GRID_UM grid inside them, in um"""
    pts = []
    step = int(round(LU_GRID_UM / dbu))
    for poly in region.each():
        for pt in poly.each_point_hull():
            pts.append((pt.x, pt.y))
        box = poly.bbox()
        for x in range(box.left, box.right + 1, step):
            for y in range(box.bottom, box.top + 1, step):
                if poly.inside(db.Point(x, y)):
                    pts.append((x, y))
    return np.array(pts, dtype=float) * dbu


def _distance_to(points, region, dbu):
    """Euclidean distance (um) from each point to the nearest edge of region (the N+ points
    lie outside every tie, since N+ is Activ outside pSD and a tie Activ inside it)"""
    edges = np.array([(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in region.edges().each()], dtype=float) * dbu
    best = np.full(len(points), np.inf)
    px, py = points[:, 0:1], points[:, 1:2]
    for chunk in np.array_split(edges, max(1, len(edges) // 256)):
        x1, y1, x2, y2 = (chunk[:, i][None, :] for i in range(4))
        dx, dy = x2 - x1, y2 - y1
        t = np.clip(((px - x1) * dx + (py - y1) * dy) / np.maximum(dx * dx + dy * dy, 1e-18), 0.0, 1.0)
        d = np.hypot(px - (x1 + t * dx), py - (y1 + t * dy))
        best = np.minimum(best, d.min(axis=1))
    return best


def lu_b(layout, cell):
    """Largest distance (um) from N+ outside n-wells to the nearest substrate tie; None if no N+."""
    dbu = layout.dbu
    activ, psd, nwell = (region(layout, cell, ld) for ld in (ACTIV, PSD, NWELL))
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return None
    if ties.is_empty():
        return float("inf")
    points = _points(nplus, dbu)
    return float(_distance_to(points, ties, dbu).max())


def wide_spacing(layout, cell, name, width, run, space):
    """(violations, closest space next to a wide line over the run, up to REPORT_WITHIN_UM)."""
    dbu = layout.dbu
    metal = region(layout, cell, METALS[name])
    window = max(REPORT_WITHIN_UM, 2 * space)
    if metal.is_empty():
        return 0, window
    half = int(width / dbu) // 2 + 1  # keeps what is strictly wider than width
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0, window
    wide_edges = wide.edges() & metal.edges()
    window = max(REPORT_WITHIN_UM, 2 * space)
    pairs = metal.space_check(int(round(window / dbu)), False, db.Metrics.Euclidian,
                              None, int(round(run / dbu)) + 1, None)
    closest = window
    violations = 0
    for ep in pairs.each():
        on_wide = any(not (db.Edges([e]) & wide_edges).is_empty() for e in (ep.first, ep.second))
        if not on_wide:
            continue
        d = ep.distance() * dbu
        closest = min(closest, d)
        if d < space - 1e-9:
            violations += 1
    return violations, closest


def measure(path, top=None):
    layout, cell = load(path, top)
    fig = {}
    lu = lu_b(layout, cell)
    fig["lu_b_max_um"] = 0.0 if lu is None else lu
    fig["lu_b_violations"] = 0 if lu is None or lu + LU_RESOLUTION_UM <= LU_LIMIT_UM else 1
    for name, width, run, space in WIDE_RULES:
        tag = name if width < 5.0 or name == "tm2" else f"{name}_10um"
        v, closest = wide_spacing(layout, cell, name, width, run, space)
        fig[f"{tag}_wide_violations"] = v
        fig[f"{tag}_wide_min_space_um"] = closest
    fig["wide_violations"] = sum(v for k, v in fig.items() if k.endswith("_wide_violations"))
    return fig


def check_netlist(netlist, top):
    """the netlist must define .subckt TOP (case-insensitive)"""
    p = Path(netlist)
    if not p.is_file():
        raise RuleError(f"no netlist at {netlist}")
    for line in p.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == top.lower():
            return
    raise RuleError(f"{netlist} defines no .subckt {top}")


def main(argv):
    args = list(argv[1:])
    netlist = None
    if "--netlist" in args:
        i = args.index("--netlist")
        if i + 1 >= len(args):
            print("kit_rules: --netlist needs a path", file=sys.stderr)
            return 2
        netlist = args[i + 1]
        del args[i:i + 2]
    if len(args) not in (1, 2):
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    argv = [argv[0]] + args
    try:
        if netlist is not None:
            _, cell = load(argv[1], argv[2] if len(argv) == 3 else None)
            check_netlist(netlist, cell.name)
        fig = measure(argv[1], argv[2] if len(argv) == 3 else None)
    except RuleError as e:
        print(f"kit_rules: {e}", file=sys.stderr)
        return 2
    for k, v in fig.items():
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
    broken = fig["lu_b_violations"] + fig["wide_violations"]
    print("kit_rules: " + ("FAIL" if broken else "pass") + f" ({argv[1]})")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
