"""Post step of the access bench: prints the access figures as NAME = number.

    python3 benches/measure_access.py [FOLDER]     (FOLDER defaults to $SIGNOFF_DIR, else .)

Reads, in FOLDER:
- access_wave.txt, written by ngspice's wrdata after `linearize`, with the vectors of VECTORS in
  that order (each preceded by its time column, so 2 * len(VECTORS) columns);
- sigma_offset_mv.txt, one number: the sense amplifier's offset sigma, typed into the deck.

The schedule (READS) is the one of benches/access.sp: CLK rises at 130 ns for the read of word 0
(Q15 goes to 1, right after a write of 0) and at 170 ns for the read of word 15 (Q15 goes to 0,
right after a write of 1).
Any missing file, short or garbled table, or a crossing that is not there raises MeasureError;
the script then prints the reason and exits 1.
"""
import os
import sys

import numpy as np

VECTORS = ["vdd", "clk", "ready", "vddp", "sae", "bl", "blb"] + [f"q{i}" for i in range(16)]
FAR_BIT = 15
# (name, CLK edge search start, end of the cycle's window, value read on every bit)
READS = [("1", 129e-9, 139.5e-9, 1), ("0", 169e-9, 179.5e-9, 0)]
DROOP_WINDOW = (90e-9, 190e-9)  # the five accesses
READY_AT = 89e-9                 # READY must be 1 before the first access edge


class MeasureError(Exception):
    pass


def read_wave(path, names=VECTORS):
    """Time and one column per name from a wrdata table (time, value pairs)."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise MeasureError(f"{path}: not a numeric table ({exc})")
    if data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)}")
    if data.shape[0] < 10:
        raise MeasureError(f"{path}: only {data.shape[0]} rows")
    t = data[:, 0]
    if not np.all(np.diff(t) > 0):
        raise MeasureError(f"{path}: time is not increasing")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return t, {n: data[:, 2 * i + 1] for i, n in enumerate(names)}


def read_sigma(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    try:
        value = float(open(path).read().split()[0])
    except (ValueError, IndexError):
        raise MeasureError(f"{path}: no number")
    if not (0 < value < 1000):
        raise MeasureError(f"{path}: sigma {value} mV out of range")
    return value


def crossings(t, v, level):
    """Times where v crosses level (linear interpolation) and their direction (+1 rising, -1 falling)."""
    s = v - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) | (s[:-1] >= 0) & (s[1:] < 0))[0]
    tc = t[idx] + (t[idx + 1] - t[idx]) * (-s[idx]) / (s[idx + 1] - s[idx])
    return tc, np.where(s[idx + 1] >= 0, 1, -1)


def first_rise(t, v, level, t_from):
    tc, d = crossings(t, v, level)
    ok = (tc >= t_from) & (d > 0)
    if not ok.any():
        raise MeasureError(f"no rising crossing of {level:.3f} V after {t_from * 1e9:.2f} ns")
    return tc[ok][0]


def last_cross(t, v, level, t_from, t_to):
    tc, d = crossings(t, v, level)
    ok = (tc >= t_from) & (tc <= t_to)
    if not ok.any():
        raise MeasureError(f"no crossing of {level:.3f} V in {t_from * 1e9:.2f}..{t_to * 1e9:.2f} ns")
    return tc[ok][-1], d[ok][-1]


def value_at(t, v, tx):
    if tx < t[0] or tx > t[-1]:
        raise MeasureError(f"{tx * 1e9:.2f} ns lies outside the simulated time")
    return float(np.interp(tx, t, v))


def access_time(t, clk, q, level, t_from, t_to, expect):
    """CLK's first 50 % rise after t_from to Q's last 50 % crossing before t_to, which must leave Q
    at the expected value (1 or 0) and be an edge in that direction."""
    tclk = first_rise(t, clk, level, t_from)
    end = value_at(t, q, t_to)
    if (end > level) != bool(expect):
        raise MeasureError(f"Q ends at {end:.3f} V, expected {expect}")
    tq, d = last_cross(t, q, level, tclk, t_to)
    if (d > 0) != bool(expect):
        raise MeasureError("Q's last crossing goes the wrong way")
    return tq - tclk


def split_at_sae(t, sae, bl, blb, level, t_from):
    ts = first_rise(t, sae, level, t_from)
    return abs(value_at(t, bl, ts) - value_at(t, blb, ts))


def droop(t, vdd, vddp, t_from, t_to):
    w = (t >= t_from) & (t <= t_to)
    if not w.any():
        raise MeasureError("no samples in the droop window")
    return float(np.max(vdd[w] - vddp[w]))


def figures(t, w, sigma_mv):
    level = 0.5 * float(np.median(w["vdd"]))
    if value_at(t, w["ready"], READY_AT) < level:
        raise MeasureError("READY is low before the first access")
    out = {}
    splits = []
    correct = 0
    for name, t_from, t_to, bit in READS:
        out[f"t_access_{name}_ns"] = 1e9 * access_time(t, w["clk"], w[f"q{FAR_BIT}"], level, t_from, t_to, bit)
        s = 1e3 * split_at_sae(t, w["sae"], w["bl"], w["blb"], level, t_from)
        out[f"split_{name}_mv"] = s
        splits.append(s)
        for i in range(16):
            correct += (value_at(t, w[f"q{i}"], t_to) > level) == bool(bit)
    out["t_access_ns"] = max(out[f"t_access_{n}_ns"] for n, *_ in READS)
    out["vddp_droop_mv"] = 1e3 * droop(t, w["vdd"], w["vddp"], *DROOP_WINDOW)
    out["split_mv"] = min(splits)
    out["sigma_offset_mv"] = sigma_mv
    out["sense_margin_mv"] = out["split_mv"] - 4 * sigma_mv
    out["read_bits_correct"] = float(correct)
    return out


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        t, w = read_wave(os.path.join(folder, "access_wave.txt"))
        sigma = read_sigma(os.path.join(folder, "sigma_offset_mv.txt"))
        out = figures(t, w, sigma)
    except MeasureError as exc:
        print(f"measure_access: {exc}", file=sys.stderr)
        return 1
    for k, v in out.items():
        print(f"{k} = {v:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
