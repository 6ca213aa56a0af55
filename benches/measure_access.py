"""Post step of the access bench: prints the access and sense-timing figures as NAME = number.

    python3 benches/measure_access.py [FOLDER]     (FOLDER defaults to $SIGNOFF_DIR, else .)

Reads access_wave.txt in FOLDER, written by ngspice's wrdata after `linearize`, with the vectors
of VECTORS in that order (each preceded by its time column, so 2 * len(VECTORS) columns). The
schedule (which edge reads which word, and the value read) is benches/gen_access.py's READS.
For each read, in its window (1 ns before its CLK edge to gen_access.WINDOW after it, once CLK has
fallen and STROBE has closed):
- t_access: CLK's 50 % rise to the later of Q0's and Q15's last 50 % crossing, each of which
  must leave Q at the value read and go that way;
- t_qhold, the output hold: CLK's 50 % rise to the first time that any of Q0..Q15 has moved by
  10 % of VDD from its value at the edge (a host's flop must have taken Q by then);
- the split |BL - BLB| of column 0 and of column 15 when SAE first rises through 50 %;
- the far column's split reaching NEED_MV, and SAE after it (t_need_to_sae);
- WLEN to the read row's word line, both rising through 50 %; CLK to SAE;
- the number of rising 50 % crossings of the read row's word line (word-line pulses);
- SO of both columns when STROBE last falls, which must be the value read;
- every Q at the end of the window against the value read.
For each write (gen_access.WRITES), in its window: the row's word line's and WE's last falling 50 %
crossings and PRE_N's first falling 50 % crossing after the edge (precharge on); the write's
gap is PRE_N's fall less the later of the two (design review DR-9: both fall before PRE_N).
For each write that follows a read (the STROBE race): RD's first falling and the control's OPEN's
first rising 50 % crossing after the edge; the race's margin is OPEN's rise less RD's fall
(STROBE = RD and OPEN and CLK: RD must be low before OPEN rises, or STROBE opens in the write and
Q loses the last read). READY must be high 1 ns before each read's edge. Any missing file, short or garbled table, or
missing crossing raises MeasureError; the script then prints the reason and exits 1.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gen_access as S  # noqa: E402

VECTORS = ["vdd", "clk", "ready", "vddp", "sae", "wlen", "strobe", "wl0", "wl15",
           "bl0", "blb0", "bl15", "blb15", "so0", "so15"] + [f"q{i}" for i in range(16)] + [
           "pre_n", "we", "rd", "open"]
COLUMNS = (0, 15)   # near and far column
FAR = 15
NEED_MV = 90.0      # the plan's need: 30 mV + 4 sigma of offset, about 90 mV (section 3)
ROWS = {0: "wl0", 15: "wl15"}
DROOP_EDGES = (3, 11)  # the accesses before the PD pulse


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


def crossings(t, v, level):
    """Times where v crosses level (linear interpolation) and their direction (+1 rising, -1 falling)."""
    s = v - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) | (s[:-1] >= 0) & (s[1:] < 0))[0]
    tc = t[idx] + (t[idx + 1] - t[idx]) * (-s[idx]) / (s[idx + 1] - s[idx])
    return tc, np.where(s[idx + 1] >= 0, 1, -1)


def first_cross(t, v, level, t_from, t_to, direction):
    tc, d = crossings(t, v, level)
    ok = (tc >= t_from) & (tc <= t_to) & (d == direction)
    if not ok.any():
        way = "rising" if direction > 0 else "falling"
        raise MeasureError(f"no {way} crossing of {level:.3f} V in {t_from * 1e9:.2f}..{t_to * 1e9:.2f} ns")
    return tc[ok][0]


def first_rise(t, v, level, t_from, t_to):
    return first_cross(t, v, level, t_from, t_to, 1)


def last_cross(t, v, level, t_from, t_to, direction=0):
    tc, d = crossings(t, v, level)
    ok = (tc >= t_from) & (tc <= t_to) & ((d == direction) if direction else True)
    if not ok.any():
        raise MeasureError(f"no crossing of {level:.3f} V in {t_from * 1e9:.2f}..{t_to * 1e9:.2f} ns")
    return tc[ok][-1], d[ok][-1]


def count_rises(t, v, level, t_from, t_to):
    tc, d = crossings(t, v, level)
    return int(np.sum((tc >= t_from) & (tc <= t_to) & (d > 0)))


def value_at(t, v, tx):
    if tx < t[0] or tx > t[-1]:
        raise MeasureError(f"{tx * 1e9:.2f} ns lies outside the simulated time")
    return float(np.interp(tx, t, v))


def q_time(t, q, level, tclk, t_to, expect):
    """Q's last 50 % crossing after tclk, which must leave Q at the expected value and go that way."""
    end = value_at(t, q, t_to)
    if (end > level) != bool(expect):
        raise MeasureError(f"Q ends at {end:.3f} V, expected {expect}")
    tq, d = last_cross(t, q, level, tclk, t_to)
    if (d > 0) != bool(expect):
        raise MeasureError("Q's last crossing goes the wrong way")
    return tq


def q_first_change(t, w, tclk, t_to, delta):
    """The first time after tclk that any of Q0..Q15 has moved by delta (V) from its value at tclk:
    the end of the output hold. Every read of the schedule moves every Q, so none moving fails."""
    times = []
    for i in range(16):
        q = w[f"q{i}"]
        dv = np.abs(q - value_at(t, q, tclk))
        try:
            times.append(first_rise(t, dv, delta, tclk, t_to))
        except MeasureError:
            pass
    if not times:
        raise MeasureError(f"no Q moves after the CLK edge at {tclk * 1e9:.2f} ns")
    return min(times)


def window(k, lead=0.0):
    """The window of the access at edge k in seconds: from lead ns before the edge to WINDOW after."""
    return (S.edge(k) - lead) * 1e-9, (S.edge(k) + S.WINDOW) * 1e-9


def one_read(t, w, level, k, word, bit):
    t_from, t_to = window(k, lead=1.0)
    if value_at(t, w["ready"], t_from) < level:
        raise MeasureError(f"READY is low before the read at edge {k}")
    tclk = first_rise(t, w["clk"], level, t_from, t_to)
    tq = max(q_time(t, w[f"q{c}"], level, tclk, t_to, bit) for c in COLUMNS)
    thold = q_first_change(t, w, tclk, t_to, 0.2 * level)
    ts = first_rise(t, w["sae"], level, tclk, t_to)
    twlen = first_rise(t, w["wlen"], level, tclk, t_to)
    wl = w[ROWS[word]]
    twl = first_rise(t, wl, level, tclk, t_to)
    splits = [1e3 * abs(value_at(t, w[f"bl{c}"], ts) - value_at(t, w[f"blb{c}"], ts)) for c in COLUMNS]
    dv = 1e3 * np.abs(w[f"bl{FAR}"] - w[f"blb{FAR}"])
    tn = first_rise(t, dv, NEED_MV, twlen, t_to)
    tstr, _ = last_cross(t, w["strobe"], level, ts, t_to, direction=-1)
    so_ok = all((value_at(t, w[f"so{c}"], tstr) > level) == bool(bit) for c in COLUMNS)
    bits = sum((value_at(t, w[f"q{i}"], t_to) > level) == bool(bit) for i in range(16))
    return {"t_access": 1e9 * (tq - tclk), "t_qhold": 1e9 * (thold - tclk), "split": min(splits), "need_to_sae": 1e9 * (ts - tn),
            "wlen_to_wl": 1e9 * (twl - twlen), "clk_to_sae": 1e9 * (ts - tclk),
            "pulses": count_rises(t, wl, level, tclk, t_to), "so_ok": int(so_ok), "bits": bits}


def one_write(t, w, level, k, word):
    """PRE_N's fall less the later of the word line's and WE's falls, in the write at edge k."""
    t_from, t_to = window(k)
    twl, _ = last_cross(t, w[ROWS[word]], level, t_from, t_to, direction=-1)
    twe, _ = last_cross(t, w["we"], level, t_from, t_to, direction=-1)
    tpre = first_cross(t, w["pre_n"], level, t_from, t_to, -1)
    return 1e9 * (tpre - max(twl, twe))


def one_race(t, w, level, k):
    """OPEN's rise less RD's fall after edge k, a write that follows a read (the STROBE race)."""
    t_from, t_to = window(k)
    trd = first_cross(t, w["rd"], level, t_from, t_to, -1)
    topen = first_cross(t, w["open"], level, t_from, t_to, 1)
    return 1e9 * (topen - trd)


def race_edges(reads, writes):
    """(name, edge) of each write whose edge follows a read's."""
    read_edges = {k for _, k, _, _ in reads}
    return [(name, k) for name, k, _ in writes if k - 1 in read_edges]


def figures(t, w, reads=None, droop_edges=DROOP_EDGES, writes=None, races=None):
    reads = S.READS if reads is None else reads
    writes = S.WRITES if writes is None else writes
    races = race_edges(reads, writes) if races is None else races
    level = 0.5 * float(np.median(w["vdd"]))
    out = {}
    per = []
    for name, k, word, bit in reads:
        r = one_read(t, w, level, k, word, bit)
        per.append(r)
        out[f"t_access_{name}_ns"] = r["t_access"]
        out[f"t_qhold_{name}_ns"] = r["t_qhold"]
        out[f"split_{name}_mv"] = r["split"]
        out[f"t_need_to_sae_{name}_ns"] = r["need_to_sae"]
        out[f"wlen_to_wl_{name}_ns"] = r["wlen_to_wl"]
        out[f"clk_to_sae_{name}_ns"] = r["clk_to_sae"]
    out["t_access_ns"] = max(r["t_access"] for r in per)
    out["t_qhold_ns"] = min(r["t_qhold"] for r in per)
    out["split_mv"] = min(r["split"] for r in per)
    out["t_need_to_sae_ns"] = min(r["need_to_sae"] for r in per)
    out["wlen_to_wl_ns"] = max(r["wlen_to_wl"] for r in per)
    out["clk_to_sae_ns"] = max(r["clk_to_sae"] for r in per)
    out["wl_pulses_max"] = float(max(r["pulses"] for r in per))
    out["so_at_strobe_ok"] = float(sum(r["so_ok"] for r in per))
    out["read_bits_correct"] = float(sum(r["bits"] for r in per))
    gaps = []
    for name, k, word in writes:
        gaps.append(one_write(t, w, level, k, word))
        out[f"t_we_wl_to_pre_{name}_ns"] = gaps[-1]
    if not gaps:
        raise MeasureError("no write in the schedule")
    out["t_we_wl_to_pre_ns"] = min(gaps)
    margins = []
    for name, k in races:
        margins.append(one_race(t, w, level, k))
        out[f"t_rd_to_open_{name}_ns"] = margins[-1]
    if not margins:
        raise MeasureError("no write after a read in the schedule")
    out["t_rd_to_open_ns"] = min(margins)
    a, b = droop_edges
    win = (t >= (S.edge(a) - 0.5) * 1e-9) & (t <= (S.edge(b) + S.WINDOW) * 1e-9)
    if not win.any():
        raise MeasureError("no samples in the droop window")
    out["vddp_droop_mv"] = 1e3 * float(np.max(w["vdd"][win] - w["vddp"][win]))
    return out


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        t, w = read_wave(os.path.join(folder, "access_wave.txt"))
        out = figures(t, w)
    except MeasureError as exc:
        print(f"measure_access: {exc}", file=sys.stderr)
        return 1
    for k, v in out.items():
        print(f"{k} = {v:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
