#!/usr/bin/env python3
"""The datasheet's plots, from the out folder of one `signoff run signoff/cupram.toml` (its
spec/values.csv and the benches' own output in its run folders spec/BENCH/CONDITION/): nothing is
simulated here.

    python3 scripts/plots.py OUT_FOLDER "RUN" [DOC_FOLDER]      (make plots OUT=... RUN=...)

writes into DOC_FOLDER (default doc/), each about 600 x 400 pixels and naming RUN in its title:
  access_corners.png  access time, CLK to Q at 1.08 V, against temperature, one line a corner:
                      at each condition the worst of the six read histories that the access
                      bench's post step printed (t_access_<read>_ns, benches/gen_access.py's
                      READS), which must equal row access_time's figure in values.csv
  butterfly_worst.png the read butterfly (benches/read_margin.sp) and the hold butterfly at the
                      DC retention VDDA (benches/hold_margin.sp), each at the corner with the
                      smallest mean - 4 sigma of its margin (values.csv) and from the mismatch
                      sample with the smallest margin there (the sample's post.log)
  retention.png       the retention VDDA of the hold bench (vret_mv in each sample's run.log;
                      mean, least and greatest over the samples, 1.08 V) against each corner's
                      temperature, and the retention current (rows retention_current and
                      retention_current_hot, power bench, each corner's own supply)
  wakeup.png          PD, VDDP, VDDA and READY (and CLK) of the function bench around the wake-up
                      of its phase 2 (benches/macro_sched.py), at the corner with the longest
                      wake_up figure; time counted from PD's 50 % fall
Corners and their temperatures and supplies, and the rows' limits, are read from
signoff/cupram.limits.toml and signoff/cupram.toml. The read at the slowest corner is
benches/plot_access.py's (doc/access_read.png), the drawn column scripts/plot_layout.py's.
A missing file, folder or figure, a line of figures that does not parse, or run folders that do
not match values.csv stop the script with exit status 1 and the reason; nothing is plotted
from a part.
"""
import csv
import glob
import math
import os
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import gen_access  # noqa: E402
import macro_check  # noqa: E402
import macro_sched as MS  # noqa: E402
from sizing.measure import MeasureError, read_columns  # noqa: E402

CONFIGS = ("signoff/cupram.limits.toml", "signoff/cupram.toml")
READS = [r[0] for r in gen_access.READS]   # the access bench's six read histories
ACCESS_MATCH_NS = 0.001                      # post step and values.csv print 4 decimals
WAKE_BEFORE_NS = 20.0                        # the wake-up plot: from 20 ns before PD falls
WAKE_AFTER_NS = 30.0                         # to 30 ns after READY rises
FIGSIZE, DPI = (6.67, 4.44), 90              # 600 x 400 pixels


class PlotError(Exception):
    pass


# ---- the configuration: corners and limits
def load_config(root=ROOT):
    """({corner: {"temp", "vdd"}} in the configuration's order, {row name: row table})."""
    corners, rows = {}, {}
    for name in CONFIGS:
        path = os.path.join(root, name)
        try:
            with open(path, "rb") as f:
                conf = tomllib.load(f)
        except (OSError, tomllib.TOMLDecodeError) as exc:
            raise PlotError(f"{path}: {exc}")
        for c in conf.get("corner", []):
            corners[c["name"]] = {"temp": float(c["temp"]), "vdd": float(c["vdd"])}
        for r in conf.get("spec", []):
            rows[r["name"]] = r
    if not corners:
        raise PlotError("the configuration names no corner")
    return corners, rows


def limit(rows, row, key="max"):
    if row not in rows or key not in rows[row]:
        raise PlotError(f"the configuration has no {key} for row {row}")
    return float(rows[row][key])


# ---- signoff's values.csv and the benches' printed figures
def read_values(out):
    """{row: [(where, value)]} from OUT/spec/values.csv."""
    path = os.path.join(out, "spec", "values.csv")
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    got = {}
    with open(path, newline="") as f:
        rd = csv.DictReader(f)
        if rd.fieldnames is None or not {"row", "where", "value"} <= set(rd.fieldnames):
            raise PlotError(f"{path}: not signoff's values.csv (columns {rd.fieldnames})")
        for n, line in enumerate(rd, 2):
            try:
                v = float(line["value"])
            except (TypeError, ValueError):
                raise PlotError(f"{path}:{n}: value {line['value']!r} is not a number")
            if not math.isfinite(v) or not line["row"] or line["where"] is None:
                raise PlotError(f"{path}:{n}: unparsed line")
            got.setdefault(line["row"], []).append((line["where"], v))
    if not got:
        raise PlotError(f"{path}: no figures")
    return got


def figure_of(values, row):
    if row not in values:
        raise PlotError(f"values.csv: no figure of row {row}")
    return values[row]


def parse_condition(text, corners):
    """'ss_cold temp=-40 vdd=1.08, mean of 30 samples' -> ('ss_cold', {'temp': -40.0, 'vdd': 1.08})."""
    head = text.split(",")[0].split()
    if not head or head[0] not in corners:
        raise PlotError(f"no corner of the configuration in {text!r}")
    changes = {}
    for word in head[1:]:
        m = re.fullmatch(r"(\w+)=([-+0-9.eE]+)", word)
        if m:
            changes[m.group(1)] = float(m.group(2))
        elif word != "sample" and not word.isdigit():
            raise PlotError(f"unparsed condition {text!r}")
    return head[0], changes


def temperature(text, corners):
    """The temperature of a condition: its temp=, else its corner's."""
    corner, changes = parse_condition(text, corners)
    return changes.get("temp", corners[corner]["temp"])


def parse_folder(name, corners):
    """A run folder's name, 'ss_cold_temp_-40_vdd_1.08' or 'fs_hot_vdd_1.08_sample_3' ->
    (corner, {'temp': -40.0, 'vdd': 1.08}, sample or None)."""
    corner = next((c for c in sorted(corners, key=len, reverse=True)
                   if name == c or name.startswith(c + "_")), None)
    if corner is None:
        raise PlotError(f"run folder {name!r}: no corner of the configuration")
    words = name[len(corner) + 1:].split("_") if name != corner else []
    if len(words) % 2:
        raise PlotError(f"run folder {name!r}: unparsed")
    changes, sample = {}, None
    for key, value in zip(words[::2], words[1::2]):
        try:
            if key == "sample":
                sample = int(value)
            else:
                changes[key] = float(value)
        except ValueError:
            raise PlotError(f"run folder {name!r}: unparsed {key} {value!r}")
    return corner, changes, sample


def printed(path, strict):
    """{name: [values]} of the lines 'name = number' in a log. strict (a post step's output):
    every other non-empty line is an error; else (an ngspice log) other lines are skipped, but a
    line that starts 'name =' must end in one number."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    got = {}
    with open(path, errors="replace") as f:
        for n, line in enumerate(f, 1):
            m = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$", line)
            if not m:
                if strict and line.strip():
                    raise PlotError(f"{path}:{n}: unparsed line {line.strip()[:60]!r}")
                continue
            try:
                v = float(m.group(2))
            except ValueError:
                if strict:
                    raise PlotError(f"{path}:{n}: {m.group(1)} is not a number: {m.group(2)[:40]!r}")
                continue
            if not math.isfinite(v):
                raise PlotError(f"{path}:{n}: {m.group(1)} = {v}")
            got.setdefault(m.group(1).lower(), []).append(v)
    return got


def one_printed(path, name, strict):
    vals = printed(path, strict).get(name)
    if not vals:
        raise PlotError(f"{path}: no {name} printed")
    if len(set(vals)) > 1:
        raise PlotError(f"{path}: {name} printed {len(vals)} times with different values")
    return vals[0]


def run_folders(out, bench, corners):
    """[(corner, changes, sample, folder)] of every run folder of a bench."""
    base = os.path.join(out, "spec", bench)
    if not os.path.isdir(base):
        raise PlotError(f"{base}: missing (no run of bench {bench})")
    found = []
    for folder in sorted(glob.glob(os.path.join(base, "*"))):
        if os.path.isdir(folder):
            found.append((*parse_folder(os.path.basename(folder), corners), folder))
    if not found:
        raise PlotError(f"{base}: no run folder")
    return found


# ---- access time against temperature
def worst_read(figs, path="post.log"):
    """(read, ns): the longest of the six read histories' access times."""
    missing = [r for r in READS if f"t_access_{r}_ns" not in figs]
    if missing:
        raise PlotError(f"{path}: no access time of read {', '.join(missing)}")
    times = {r: figs[f"t_access_{r}_ns"][-1] for r in READS}
    worst = max(READS, key=lambda r: times[r])
    return worst, times[worst]


def access_points(out, corners, rows, values):
    """{corner: [(temp, worst ns, read)]} sorted by temperature, at every corner and every
    temperature of row access_time, each checked against the row's figure in values.csv."""
    at = rows.get("access_time", {}).get("at", {})
    temps = [float(t) for t in np.atleast_1d(at.get("temp", []))]
    vdd = at.get("vdd")
    if not temps or vdd is None:
        raise PlotError("row access_time names no temperatures and supply")
    table = {}
    for where, v in figure_of(values, "access_time"):
        c, ch = parse_condition(where, corners)
        table[(c, ch.get("temp", corners[c]["temp"]))] = v
    pts = {}
    for c, ch, _, folder in run_folders(out, "access", corners):
        t = ch.get("temp", corners[c]["temp"])
        if not math.isclose(ch.get("vdd", corners[c]["vdd"]), vdd):
            continue
        path = os.path.join(folder, "post.log")
        read, ns = worst_read(printed(path, strict=True), path)
        if (c, t) not in table:
            raise PlotError(f"values.csv: no access_time at {c} {t:g} C (run folder {folder})")
        if abs(table[(c, t)] - ns) > ACCESS_MATCH_NS:
            raise PlotError(f"{path}: worst read {ns:.4f} ns, values.csv {table[(c, t)]:.4f} ns: not the same run")
        pts.setdefault(c, []).append((t, ns, read))
    for c in corners:
        for t in temps:
            if t not in [p[0] for p in pts.get(c, [])]:
                raise PlotError(f"no access run at {c} {t:g} C {vdd} V in {out}")
    return {c: sorted(pts[c]) for c in corners}


def plot_access(pts, run, doc, rows):
    vdd = rows["access_time"]["at"]["vdd"]
    fig, ax = plt.subplots(figsize=FIGSIZE)
    for c, p in pts.items():
        ax.plot([x[0] for x in p], [x[1] for x in p], "o-", label=c)
    ax.axhline(limit(rows, "access_time"), color="red", lw=1, ls="--",
               label=f"limit {limit(rows, 'access_time'):g} ns")
    ax.axhline(limit(rows, "access_time_3ns"), color="orange", lw=1, ls=":",
               label=f"stretch {limit(rows, 'access_time_3ns'):g} ns")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("access time, CLK to Q (ns)")
    ax.set_title(f"Access time at {vdd} V, worst of six read histories, near and far column\n"
                 f"extracted column, schematic periphery: {run}", fontsize=9)
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    save(fig, doc, "access_corners.png")


# ---- butterflies at the worst corner
def worst_corner(values, prefix, corners):
    """(corner, mean - 4 sigma, samples) of the corner with the smallest mean - 4 sigma of the
    rows PREFIX_mean_CORNER and PREFIX_sigma_CORNER."""
    best = None
    for c in corners:
        (wm, mean), = figure_of(values, f"{prefix}_mean_{c}")[:1]
        (_, sigma), = figure_of(values, f"{prefix}_sigma_{c}")[:1]
        ran, _ = parse_condition(wm, corners)
        if ran != c:
            raise PlotError(f"values.csv: row {prefix}_mean_{c} was measured at {ran}: not a whole run")
        m = re.search(r"of (\d+) samples", wm)
        if not m:
            raise PlotError(f"values.csv: row {prefix}_mean_{c}: no sample count in {wm!r}")
        m4s = mean - 4 * sigma
        if best is None or m4s < best[1]:
            best = (c, m4s, int(m.group(1)))
    return best


def worst_sample(out, bench, corner, figure, samples, corners):
    """(sample, folder, value) of the sample with the smallest printed FIGURE at CORNER; the
    run must hold SAMPLES sample folders there."""
    found = [(s, f) for c, _, s, f in run_folders(out, bench, corners) if c == corner and s is not None]
    if len(found) != samples:
        raise PlotError(f"{out}: {len(found)} {bench} sample folders at {corner}, values.csv counts {samples}")
    got = [(s, f, one_printed(os.path.join(f, "post.log"), figure, strict=True)) for s, f in found]
    return min(got, key=lambda g: g[2])


def butterfly_curves(folder):
    """(Q, QB) of curve A (Q forced) and of curve B (QB forced): wrdata's scale, Q, scale, QB."""
    curves = []
    for name in ("butterfly_a.txt", "butterfly_b.txt"):
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            raise PlotError(f"{path}: missing")
        try:
            d = read_columns(path, 4)
        except MeasureError as exc:
            raise PlotError(str(exc))
        if d.shape[0] < 5:
            raise PlotError(f"{path}: {d.shape[0]} points")
        curves.append((d[:, 1], d[:, 3]))
    return curves


def butterflies(out, corners, values):
    """[(what, corner, mean - 4 sigma, samples, sample, margin mV, curves)]: the read and the
    hold butterfly, each at its worst corner and from its worst sample there."""
    got = []
    for bench, prefix, figure, what in (
            ("read_margin", "rnm", "rnm_mv", "read (WL on, bitlines at VDD)"),
            ("hold_margin", "hnm", "hnm_mv", "hold, at the DC retention VDDA")):
        c, m4s, n = worst_corner(values, prefix, corners)
        s, folder, v = worst_sample(out, bench, c, figure, n, corners)
        got.append((what, c, m4s, n, s, v, butterfly_curves(folder)))
    return got


def plot_butterfly(data, run, doc):
    fig, axes = plt.subplots(1, 2, figsize=FIGSIZE)
    for ax, (what, c, m4s, n, s, v, curves) in zip(axes, data):
        (qa, qba), (qb_q, qb_qb) = curves
        ax.plot(qa, qba, "-", label="Q forced")
        ax.plot(qb_q, qb_qb, "--", label="QB forced")
        ax.set_xlabel("Q (V)")
        ax.set_ylabel("QB (V)")
        ax.set_aspect("equal")
        ax.set_title(f"{what}\n{c}, sample {s} of {n}: {v:.1f} mV\n(corner's mean - 4 sigma {m4s:.1f} mV)", fontsize=8)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7, loc="upper right")
    fig.suptitle(f"Bitcell butterflies at the worst corner, extracted cell, 1.08 V: {run}", fontsize=8)
    save(fig, doc, "butterfly_worst.png")


# ---- retention
def retention_vdda(out, corners, values):
    """{corner: [vret_mv of each sample]} of the hold bench, every corner, every sample."""
    got = {}
    for c, _, s, f in run_folders(out, "hold_margin", corners):
        if s is not None:
            got.setdefault(c, []).append(one_printed(os.path.join(f, "run.log"), "vret_mv", strict=False))
    for c in corners:
        (wm, _), = figure_of(values, f"hnm_mean_{c}")[:1]
        m = re.search(r"of (\d+) samples", wm)
        if not m:
            raise PlotError(f"values.csv: row hnm_mean_{c}: no sample count in {wm!r}")
        if len(got.get(c, [])) != int(m.group(1)):
            raise PlotError(f"{out}: {len(got.get(c, []))} hold_margin sample folders at {c}, values.csv counts {m.group(1)}")
    return {c: got[c] for c in corners}


def retention_current(values, corners):
    """[(row, corner, temp, nA)] of rows retention_current and retention_current_hot."""
    got = []
    for row in ("retention_current", "retention_current_hot"):
        for where, v in figure_of(values, row):
            c, _ = parse_condition(where, corners)
            got.append((row, c, temperature(where, corners), v))
    return got


def plot_retention(vret, cur, run, doc, corners, rows):
    fig, (a, b) = plt.subplots(1, 2, figsize=FIGSIZE)
    for c, v in vret.items():
        same = [k for k in vret if corners[k]["temp"] == corners[c]["temp"]]
        t = corners[c]["temp"] + 4 * (same.index(c) - (len(same) - 1) / 2)  # side by side
        mean = float(np.mean(v))
        a.errorbar(t, mean, yerr=[[mean - min(v)], [max(v) - mean]], fmt="o", capsize=3,
                   label=f"{c}: {mean:.0f} mV")
    a.set_xlabel("temperature (C)")
    a.set_ylabel("retention VDDA (mV)")
    a.set_title("Array rail in retention, hold bench, 1.08 V\n(mean, least and greatest of the samples;\n"
                "extracted cell and array, schematic power gate)", fontsize=8)
    a.legend(fontsize=7)
    a.grid(alpha=0.3)
    for row, c, t, v in cur:
        b.semilogy(t, v, "s", label=f"{c}, {corners[c]['vdd']:g} V: {v:.1f} nA")
    b.axhline(limit(rows, "retention_current"), color="red", ls="--", lw=1,
              label=f"limit {limit(rows, 'retention_current'):g} nA (tt)")
    b.axhline(limit(rows, "retention_current_hot"), color="orange", ls=":", lw=1,
              label=f"stretch {limit(rows, 'retention_current_hot'):g} nA (ff_hot)")
    b.set_xlabel("temperature (C)")
    b.set_ylabel("supply current in retention (nA)")
    b.set_title("Retention current, power bench\n(extracted column, schematic periphery)", fontsize=8)
    b.legend(fontsize=7)
    b.grid(alpha=0.3, which="both")
    for ax in (a, b):
        ax.set_xlim(-55, 140)
    fig.suptitle(run, fontsize=8)
    save(fig, doc, "retention.png")


# ---- wake-up
def wake_corner(values, corners):
    """(corner, ns) of the longest wake_up figure."""
    got = [(parse_condition(w, corners)[0], v) for w, v in figure_of(values, "wake_up")]
    return max(got, key=lambda g: g[1])


def wake_window(path):
    """The function bench's signals around phase 2's wake-up: {'t': ns from PD's 50 % fall,
    name: volts, ...} over the window and one point beyond each end, and the window's start and
    end, PD's fall and READY's rise (s)."""
    try:
        d = macro_check.read_wrdata(path)
        t = macro_check.vec(d, "time", path)
        vdd = float(macro_check.vec(d, "clk", path).max())
        t0 = MS.P2_T0 * 1e-9
        if t[-1] < t0:
            raise PlotError(f"{path}: ends at {t[-1]:g} s, before phase 2 ({t0:g} s)")
        t_pd = macro_check.crossing(t, macro_check.vec(d, "pd", path), vdd / 2, rising=False, after=t0)
        t_ready = macro_check.crossing(t, macro_check.vec(d, "ready", path), vdd / 2, rising=True, after=t_pd)
        sig = {n: macro_check.vec(d, n, path) for n in ("clk", "pd", "ready", "xdut.vdda", "xdut.vddp")}
    except macro_check.MeasureError as exc:
        raise PlotError(str(exc))
    start, end = t_pd - WAKE_BEFORE_NS * 1e-9, t_ready + WAKE_AFTER_NS * 1e-9
    if start < t[0] or end > t[-1]:
        raise PlotError(f"{path}: the run does not cover {start:g} to {end:g} s")
    m = (t >= start) & (t <= end)
    if np.count_nonzero(m) < 5:
        raise PlotError(f"{path}: {np.count_nonzero(m)} points in the wake-up window")
    # and the points on either side: in retention the solver's steps are milliseconds long, so
    # the last point before PD falls may lie far before the window (the plot is cut at its edges)
    i, j = np.nonzero(m)[0][[0, -1]]
    m[max(i - 1, 0)] = m[min(j + 1, t.size - 1)] = True
    w = {"t": (t[m] - t_pd) * 1e9}
    w.update({n: v[m] for n, v in sig.items()})
    return w, {"start": start, "end": end, "pd": t_pd, "ready": t_ready, "vdd": vdd}


def wakeup(out, corners, values):
    """(corner, signals, times) of the slowest corner's wake-up, checked against its figure."""
    c, ns = wake_corner(values, corners)
    path = os.path.join(out, "spec", "macro_function", c, "mf.txt")
    w, at = wake_window(path)
    t_wake = (at["ready"] - at["pd"]) * 1e9
    if abs(t_wake - ns) > 0.01:
        raise PlotError(f"{path}: PD to READY {t_wake:.3f} ns, values.csv wake_up {ns:.3f} ns: not the same run")
    return c, w, at


def plot_wakeup(data, run, doc, corners):
    c, w, at = data
    fig, ax = plt.subplots(figsize=FIGSIZE)
    ax.plot(w["t"], w["clk"], color="0.75", lw=0.8, label="CLK")
    for n, label in (("pd", "PD"), ("xdut.vddp", "VDDP"), ("xdut.vdda", "VDDA"), ("ready", "READY")):
        ax.plot(w["t"], w[n], label=label)
    t_wake = (at["ready"] - at["pd"]) * 1e9
    ax.annotate("", xy=(t_wake, 0.5 * at["vdd"]), xytext=(0, 0.5 * at["vdd"]),
                arrowprops={"arrowstyle": "<->", "lw": 0.8})
    ax.text(t_wake / 2, 0.53 * at["vdd"], f"{t_wake:.2f} ns", ha="center", fontsize=8)
    ax.set_xlim((at["start"] - at["pd"]) * 1e9, (at["end"] - at["pd"]) * 1e9)
    ax.set_xlabel("time from PD falling (ns)")
    ax.set_ylabel("voltage (V)")
    ax.set_title(f"Wake-up at {c} ({corners[c]['vdd']:g} V, {corners[c]['temp']:g} C), the slowest corner,"
                 f" function bench\nextracted column, schematic periphery: {run}", fontsize=8)
    ax.legend(fontsize=7, loc="center right")
    ax.grid(alpha=0.3)
    save(fig, doc, "wakeup.png")


def save(fig, doc, name):
    fig.tight_layout()
    os.makedirs(doc, exist_ok=True)
    fig.savefig(os.path.join(doc, name), dpi=DPI)
    plt.close(fig)
    print(f"wrote {os.path.join(doc, name)}")


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    out, run = argv[1], argv[2]
    doc = argv[3] if len(argv) == 4 else os.path.join(ROOT, "doc")
    try:
        corners, rows = load_config()
        values = read_values(out)
        # every figure is gathered and checked before anything is drawn
        pts = access_points(out, corners, rows, values)
        bfly = butterflies(out, corners, values)
        vret, cur = retention_vdda(out, corners, values), retention_current(values, corners)
        wake = wakeup(out, corners, values)
        for row in ("access_time", "access_time_3ns", "retention_current", "retention_current_hot"):
            limit(rows, row)
        plot_access(pts, run, doc, rows)
        plot_butterfly(bfly, run, doc)
        plot_retention(vret, cur, run, doc, corners, rows)
        plot_wakeup(wake, run, doc, corners)
    except (PlotError, OSError) as exc:
        print(f"plots: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
