"""Margin measurements on DC sweeps of one bitcell.

largest_square: Seevinck's method. Both halves of a butterfly are given in one (Q, QB) plane:
curve A from forcing Q (QB answers), curve B from forcing QB (Q answers). In coordinates turned
by 45 degrees, u = (Q - QB)/sqrt2 and v = (Q + QB)/sqrt2, a square with sides parallel to the axes
that fits in a lobe has its diagonal along v; the largest one has side max|vA(u) - vB(u)|/sqrt2
over that lobe. The upper-left lobe (Q low, QB high) has vA > vB, the lower-right vA < vB; the
voltages of each sweep are interpolated by monotone cubics (PCHIP) in the sweep's own
variable before the turn, so sweeps of 10 to 20 mV steps lose under 1 mV; the lobes are split at the curves' crossing nearest u = 0 (the metastable point). A lobe that has
closed gives a negative side (the curves' closest approach), so a cell that lost a state reads
below zero, never as a small positive tail.

trip_voltage: the bitline voltage at which a DC sweep down flips the cell (the written node
falls below the other one), interpolated between the last point before and the first after.
"""
import math

import numpy as np
from scipy.interpolate import PchipInterpolator


class MeasureError(ValueError):
    """Input that a measurement cannot use: missing, empty, garbled or without the event."""


def _as_curve(x, y, name):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError(f"{name}: Q and QB must be 1-D and of equal length")
    if x.size < 5:
        raise MeasureError(f"{name}: {x.size} points, at least 5 needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{name}: non-finite values")
    return x, y


def _dense(x, y, n=20):
    """Monotone cubic (PCHIP) through both voltages against the sample index, n points a step:
    the sweep's forced voltage is even in the index, so each voltage is a smooth function of it."""
    i = np.arange(x.size, dtype=float)
    f = np.linspace(0.0, x.size - 1.0, (x.size - 1) * n + 1)
    return PchipInterpolator(i, x)(f), PchipInterpolator(i, y)(f)


def _rotated(x, y, name):
    x, y = _dense(x, y)
    u = (x - y) / math.sqrt(2.0)
    v = (x + y) / math.sqrt(2.0)
    order = np.argsort(u, kind="stable")
    u, v = u[order], v[order]
    if np.any(np.diff(u) <= 0):
        # a VTC that is not strictly decreasing (or repeats a point) has no single v for one u
        keep = np.concatenate(([True], np.diff(u) > 0))
        u, v = u[keep], v[keep]
    if u.size < 5:
        raise MeasureError(f"{name}: curve is not a decreasing transfer curve")
    return u, v


def lobes(qa, qba, qb_b_q, qb_b_qb):
    """Sides (V) of the largest squares in the upper-left and lower-right lobes.

    qa, qba: curve A (Q forced, QB answers); qb_b_q, qb_b_qb: curve B (QB forced, Q answers),
    both as Q and QB voltages."""
    xa, ya = _as_curve(qa, qba, "curve A")
    xb, yb = _as_curve(qb_b_q, qb_b_qb, "curve B")
    ua, va = _rotated(xa, ya, "curve A")
    ub, vb = _rotated(xb, yb, "curve B")
    lo, hi = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    if not hi > lo:
        raise MeasureError("the two halves of the butterfly do not overlap")
    u = np.union1d(ua[(ua >= lo) & (ua <= hi)], ub[(ub >= lo) & (ub <= hi)])
    d = np.interp(u, ua, va) - np.interp(u, ub, vb)
    s = np.sign(d)
    idx = np.nonzero(s[:-1] * s[1:] < 0)[0]
    cross = u[idx] - d[idx] * (u[idx + 1] - u[idx]) / (d[idx + 1] - d[idx])
    cross = np.concatenate((cross, u[s == 0]))
    um = cross[np.argmin(np.abs(cross))] if cross.size else 0.0
    left, right = d[u <= um], d[u >= um]
    if left.size == 0 or right.size == 0:
        raise MeasureError("the butterfly has no point on one side of its metastable point")
    return float(left.max() / math.sqrt(2.0)), float((-right).max() / math.sqrt(2.0))


def largest_square(qa, qba, qb_b_q, qb_b_qb):
    """Static noise margin (V): the side of the largest square in the smaller lobe."""
    return min(lobes(qa, qba, qb_b_q, qb_b_qb))


def trip_voltage(vbl, vnode, vother):
    """Bitline voltage (V) at which a sweep of the bitline down flips the node it writes.

    vbl: the swept bitline, in sweep order (falling); vnode: the node on that bitline, which
    holds 1 at the start; vother: the opposite node."""
    vbl = np.asarray(vbl, dtype=float)
    d = np.asarray(vnode, dtype=float) - np.asarray(vother, dtype=float)
    if vbl.ndim != 1 or vbl.shape != d.shape or vbl.size < 5:
        raise MeasureError("trip: bitline and nodes must be 1-D, equal length, at least 5 points")
    if not (np.all(np.isfinite(vbl)) and np.all(np.isfinite(d))):
        raise MeasureError("trip: non-finite values")
    if np.any(np.diff(vbl) > 0):
        raise MeasureError("trip: the bitline does not fall monotonically")
    if d[0] <= 0:
        raise MeasureError("trip: the written node does not hold 1 at the start of the sweep")
    flipped = np.nonzero(d <= 0)[0]
    if flipped.size == 0:
        raise MeasureError("trip: the cell never flipped (write fails over the whole sweep)")
    k = flipped[0]
    f = d[k - 1] / (d[k - 1] - d[k])
    return float(vbl[k - 1] + f * (vbl[k] - vbl[k - 1]))


def read_columns(path, ncols):
    """Numeric table written by ngspice's wrdata: every row ncols numbers."""
    try:
        with open(path) as fh:
            text = fh.read()
    except OSError as exc:
        raise MeasureError(f"{path}: cannot read ({exc.strerror})") from None
    rows = []
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != ncols:
            raise MeasureError(f"{path}:{n}: {len(parts)} columns, {ncols} expected")
        try:
            rows.append([float(p) for p in parts])
        except ValueError:
            raise MeasureError(f"{path}:{n}: not a number: {line.strip()[:60]}") from None
    if not rows:
        raise MeasureError(f"{path}: empty")
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{path}: non-finite values")
    return a
