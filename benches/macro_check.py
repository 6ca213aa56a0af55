#!/usr/bin/env python3
"""Measurement of the whole-macro function bench (benches/macro_function.sp).

Reads the transient that the deck wrote (mf.txt: ngspice wrdata with one time column and a
header of vector names; phase 2 starts at benches/macro_sched.py's P2_T0) from $SIGNOFF_DIR, or
from the folder given as the first argument, and prints:
  correct_bits    bits read back equal to what was written, over the two full reads
                  (the checkerboard in phase 1, its inverse after wake-up): 512 when all right.
                  A read counts only if READY was high before its edge; a Q sample that is
                  not a clean logic level (between 30% and 70% of VDD) counts as wrong.
  t_wake_ns       PD falling (50%) to READY rising (50%), phase 2.
  vret_mv         VDDA at P2_T0 (the DC retention point at the start of the 200 ns), and
  vddp_ret_mv     VDDP there (the collapsed periphery rail the wake-up starts from).
  wl_wake_max_mv  the highest word-line voltage from PD falling to just before the first read
                  edge after wake-up (design review DR-4).
  i_wake_peak_ma  the peak supply current drawn from VDD (VVDD's branch current, negative while
                  it supplies) from PD falling to READY rising: the wake in-rush (DR-3).
VDD is taken as the high level of CLK (its largest value in the file).
Any missing file, vector or crossing is an error (exit status 1), never a figure.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import macro_sched as S  # noqa: E402


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """ngspice wrdata with wr_singlescale and wr_vecnames -> {name: array}."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing {path}")
    with open(path) as f:
        header = f.readline().split()
        if not header or header[0].lower() != "time":
            raise MeasureError(f"{path}: no header of vector names")
        try:
            data = np.loadtxt(f, ndmin=2)
        except ValueError as e:
            raise MeasureError(f"{path}: unreadable data ({e})")
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1] if data.size else 0} columns for {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    return {name.lower(): data[:, i] for i, name in enumerate(header)}


def vec(d, name, path="data"):
    key = name.lower()
    for k in (key, f"v({key})"):
        if k in d:
            return d[k]
    raise MeasureError(f"{path}: no vector {name}")


def sample(t, y, at):
    if at < t[0] or at > t[-1]:
        raise MeasureError(f"sample time {at:g} s outside the run ({t[0]:g} to {t[-1]:g} s)")
    return float(np.interp(at, t, y))


def crossing(t, y, level, rising, after=None):
    """First time after `after` where y crosses `level` in the given direction (linear)."""
    start = 0 if after is None else int(np.searchsorted(t, after))
    s = y[start:] - level
    if rising:
        idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    if idx.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")
    i = start + idx[0]
    return float(t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i]))


def count_bits(d, reads, vdd, path="data"):
    """Bits of the given reads [(edge ns, sample ns, word, expected)] that match."""
    t = vec(d, "time", path)
    ready = vec(d, "ready", path)
    q = [vec(d, f"q{b}", path) for b in range(S.BITS)]
    good = 0
    for edge, at, _word, expect in reads:
        if sample(t, ready, (edge - 0.5) * 1e-9) < 0.7 * vdd:
            continue  # no access admitted: none of its bits is read back
        for b in range(S.BITS):
            v = sample(t, q[b], at * 1e-9)
            if v > 0.7 * vdd:
                bit = 1
            elif v < 0.3 * vdd:
                bit = 0
            else:
                continue  # not a logic level
            good += bit == (expect >> b) & 1
    return good


def measure(folder):
    path = os.path.join(folder, "mf.txt")
    d = read_wrdata(path)
    t = vec(d, "time", path)
    vdd = float(vec(d, "clk", path).max())
    if not 0.5 < vdd < 2.0:
        raise MeasureError(f"CLK high level {vdd:g} V is not a supply voltage")
    t0 = S.P2_T0
    if t[-1] < (t0 + S.P2_STOP - 1.0) * 1e-9:
        raise MeasureError(f"{path}: the run ends at {t[-1]:g} s, before phase 2 does")
    r1 = [(e, s, w, x) for ph, e, s, w, x in S.reads() if ph == 1]
    r2 = [(t0 + e, t0 + s, w, x) for ph, e, s, w, x in S.reads() if ph == 2]
    c1 = count_bits(d, r1, vdd, path)
    c2 = count_bits(d, r2, vdd, path)
    t_pd = crossing(t, vec(d, "pd", path), vdd / 2, rising=False, after=t0 * 1e-9)
    t_ready = crossing(t, vec(d, "ready", path), vdd / 2, rising=True, after=t_pd)
    t_end = (t0 + S.p2_edge(S.P2_READ0) - 0.1) * 1e-9
    if t_end <= t_pd:
        raise MeasureError("the first read edge is before PD falls")
    win = (t >= t_pd) & (t <= t_end)
    if not np.any(win):
        raise MeasureError("no point between PD falling and the first read")
    wl_max = max(float(vec(d, f"xdut.wl{r}", path)[win].max()) for r in range(16))
    wake = (t >= t_pd) & (t <= t_ready)
    if not np.any(wake):
        raise MeasureError("no point between PD falling and READY rising")
    i_peak = float(-vec(d, "vvdd#branch", path)[wake].min())
    return {
        "correct_bits": c1 + c2,
        "correct_bits_read1": c1,
        "correct_bits_read2": c2,
        "t_wake_ns": (t_ready - t_pd) * 1e9,
        "wl_wake_max_mv": wl_max * 1e3,
        "i_wake_peak_ma": i_peak * 1e3,
        "vret_mv": sample(t, vec(d, "xdut.vdda", path), t0 * 1e-9) * 1e3,
        "vddp_ret_mv": sample(t, vec(d, "xdut.vddp", path), t0 * 1e-9) * 1e3,
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("macro_check: no folder (give one or set SIGNOFF_DIR)", file=sys.stderr)
        return 1
    try:
        figs = measure(folder)
    except MeasureError as e:
        print(f"macro_check: {e}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
