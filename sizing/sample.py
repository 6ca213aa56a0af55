"""ngspice samples of the bitcell's margins for many sizes at once.

Each deck holds one instance per design (or per mismatch sample), all swept by shared sources,
so one DC sweep gives every design's curve. Decks carry their own header: the kit's
cornerMOSlv.lib section (mos_ss, or mos_ss_mismatch with a fixed .option seed), temperature and
{vdd}; the OSDI lines come from the kit's .spiceinit, copied beside the deck. At most two
ngspice processes run at once.

Figures per design (mV, uA), the same definitions as the margin benches:
  rnm   read butterfly (WL on, bitlines at VDD), largest square in the smaller lobe
  wm    bitline trip voltage (WL on, one bitline swept down)
  hnm   hold butterfly (WL off) at the corner's DC retention VDDA
  vret  that VDDA: the power gate in retention (xschem/power_gate.sch) feeding 256 cells of the
        design. For the sampled sizes the 256 cells are one cell whose six kit devices carry
        m=256 (at nominal the same currents as 256 cells holding any pattern; under mismatch
        the kit's sigma/sqrt(m) is the average over the cells).
  iread read current (WL on, BL and BLB at VDD), the cell holding Q = 1: current into BLB.
At nominal the cell is symmetric, so one half of each butterfly and one side of the write are
swept and mirrored; with mismatch both halves and both sides are swept, and wm is the worse side.
"""
import concurrent.futures as cf
import csv
import os
import re
import shutil
import subprocess

import numpy as np

from . import doe
from .measure import MeasureError, lobes, trip_voltage

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2")
VDD = 1.08
# name: (process, temperature C)
CORNERS = {
    "ss_cold": ("ss", -40),
    "sf_cold": ("sf", -40),
    "ff_hot": ("ff", 125),
    "fs_hot": ("fs", 125),
    "tt": ("tt", 27),
}
SAMPLED = ("ss_cold", "sf_cold", "ff_hot", "fs_hot")
IREAD_HOT = {"ss_hot": ("ss", 125), "sf_hot": ("sf", 125)}
MAX_JOBS = 2


class SampleError(RuntimeError):
    pass


def header(process, temp, seed=None):
    section = f"mos_{process}" + ("_mismatch" if seed is not None else "")
    lines = [f".lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib {section}"]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    lines += [".option reltol=1e-4 method=gear", f".temp {temp}", f".param vdd={VDD}"]
    return "\n".join(lines) + "\n"


def sized_cell():
    """The netlisted bitcell with its sizes turned into parameters (same devices and nets)."""
    path = os.path.join(ROOT, "build", "xschem", "bitcell.spice")
    try:
        text = open(path).read()
    except OSError:
        raise SampleError(f"{path} missing: run make netlists") from None
    out = []
    for line in text.splitlines():
        m = re.match(r"^(XMP([UDG])\d)\s", line, re.I)
        if line.lower().startswith(".subckt bitcell "):
            line = line.replace(".subckt bitcell ", ".subckt bitcell_s ", 1)
            line += " wpu=0.15u lpu=0.13u wpd=0.4u lpd=0.13u wpg=0.26u lpg=0.13u"
        elif m:
            kind = {"U": "pu", "D": "pd", "G": "pg"}[m.group(2).upper()]
            line = re.sub(r"\bw=\S+", f"w={{w{kind}}}", line)
            line = re.sub(r"\bl=\S+", f"l={{l{kind}}}", line)
        out.append(line)
    body = "\n".join(out)
    if body.count("{wpu}") != 2 or body.count("{wpd}") != 2 or body.count("{wpg}") != 2:
        raise SampleError("bitcell.spice: expected two each of MPU, MPD, MPG devices")
    # the array of 256 cells as one cell of m=256 kit devices, holding Q = 1
    arr = []
    for line in out:
        if line.lower().startswith(".subckt bitcell_s "):
            arr.append(".subckt leak256 VDDA VSS wpu=0.15u lpu=0.13u wpd=0.4u lpd=0.13u wpg=0.26u lpg=0.13u")
        elif re.match(r"^XMP", line, re.I):
            line = re.sub(r"\bm=\S+", "m=256", line)
            arr.append(line.replace(" WL ", " VSS "))
        elif line.startswith("*"):
            continue
        else:
            arr.append(line)
    return body + "\n" + "\n".join(arr) + "\n"


def _params(x):
    return " ".join(f"{n}={v:.5f}u" for n, v in zip(doe.NAMES, x))


def _run(folder, name, deck):
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(KIT, "libs.tech", "ngspice", ".spiceinit"), os.path.join(folder, ".spiceinit"))
    with open(os.path.join(folder, name + ".sp"), "w") as fh:
        fh.write(deck)
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2")
    with open(os.path.join(folder, name + ".log"), "w") as log:
        rc = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT, env=env).returncode
    text = open(os.path.join(folder, name + ".log")).read()
    bad = [l for l in text.splitlines() if re.search(r"\berror\b|singular|aborted|too small", l, re.I)]
    if rc != 0 or bad:
        raise SampleError(f"{folder}/{name}: ngspice failed ({rc}): {bad[:3]}")


def _table(path, nvec):
    """wrdata table of nvec vectors (a scale column before each): the vectors' columns."""
    try:
        a = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise SampleError(f"{path}: {exc}") from None
    if a.shape[1] != 2 * nvec:
        raise SampleError(f"{path}: {a.shape[1]} columns, {2 * nvec} expected")
    return a[:, 1::2]


def deck_read(xs, hdr, both):
    n = len(xs)
    lines = ["* read butterflies, one instance a design", hdr, sized_cell(),
             "VDDG VDDG 0 {vdd}", "VFQ FQ 0 0", "VFQB FQB 0 0"]
    for k, x in enumerate(xs):
        lines.append(f"X{k} VDDG VDDG VDDG VDDG 0 Q{k} QB{k} bitcell_s {_params(x)}")
        lines.append(f"RFQ{k} FQ Q{k} 1")
        lines.append(f"RFQB{k} FQB QB{k} 1e12")
    vec = " ".join(f"v(q{k}) v(qb{k})" for k in range(n))
    ctl = [".control", "set num_threads=1", f"save {vec}", f"dc VFQ 0 {VDD} 0.005", f"wrdata read_a.txt {vec}"]
    if both:
        ctl += [f"alter RFQ{k} 1e12" for k in range(n)] + [f"alter RFQB{k} 1" for k in range(n)]
        ctl += [f"dc VFQB 0 {VDD} 0.005", f"wrdata read_b.txt {vec}"]
    ctl += [".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def deck_write(xs, hdr, both):
    n = len(xs)
    top = 3 if both else 1
    lines = ["* write trip and read current, one instance a design", hdr, sized_cell(),
             "VDDG VDDG 0 {vdd}", "VT T 0 0",
             "BBL BL 0 V = pwl(v(T), 0, {vdd}, 1, 0, 2, {vdd}, 3, {vdd})",
             "BBLB BLB 0 V = pwl(v(T), 0, {vdd}, 2, {vdd}, 3, 0)"]
    for k, x in enumerate(xs):
        lines.append(f"X{k} BL BLB{k} VDDG VDDG 0 Q{k} QB{k} bitcell_s {_params(x)}")
        lines.append(f"VIB{k} BLB BLB{k} 0")
        lines.append(f".nodeset v(q{k})={{vdd}} v(qb{k})=0")
    vec = " ".join(f"v(q{k}) v(qb{k})" for k in range(n))
    cur = " ".join(f"i(vib{k})" for k in range(n))
    ctl = [".control", "set num_threads=1", "op", f"wrdata iread.txt {cur}",
           f"save v(bl) v(blb) {vec}", f"dc VT 0 {top} 0.002", "wrdata trip_bl.txt v(bl) v(blb)",
           f"wrdata trip.txt {vec}", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def deck_iread(xs, hdr):
    lines = ["* read current, one instance a design", hdr, sized_cell(), "VDDG VDDG 0 {vdd}"]
    for k, x in enumerate(xs):
        lines.append(f"X{k} VDDG BLB{k} VDDG VDDG 0 Q{k} QB{k} bitcell_s {_params(x)}")
        lines.append(f"VIB{k} VDDG BLB{k} 0")
        lines.append(f".nodeset v(q{k})={{vdd}} v(qb{k})=0")
    cur = " ".join(f"i(vib{k})" for k in range(len(xs)))
    ctl = [".control", "set num_threads=1", "op", f"wrdata iread.txt {cur}", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def deck_vret(xs, hdr):
    lines = ["* DC retention point: power gate in retention and 256 cells, one system a design",
             hdr, sized_cell(), f".include {ROOT}/build/xschem/power_gate.spice", "VVDD VDD 0 {vdd}"]
    for k, x in enumerate(xs):
        lines.append(f"XPG{k} VDD VDD VDD VDD VDDP{k} VDDA{k} power_gate")
        lines.append(f"XA{k} VDDA{k} 0 leak256 {_params(x)}")
        lines.append(f".nodeset v(xa{k}.q)={{vdd}} v(xa{k}.qb)=0")
    vec = " ".join(f"v(vdda{k})" for k in range(len(xs)))
    ctl = [".control", "set num_threads=1", "op", f"wrdata vret.txt {vec}", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def deck_hold(xs, vret, hdr, both):
    n = len(xs)
    top = float(np.max(vret))
    lines = ["* hold butterflies at each design's retention VDDA", hdr, sized_cell(),
             "VFQ FQ 0 0", "VFQB FQB 0 0"]
    for k, x in enumerate(xs):
        lines.append(f"X{k} VCA{k} VCA{k} 0 VCA{k} 0 Q{k} QB{k} bitcell_s {_params(x)}")
        lines.append(f"VCA{k} VCA{k} 0 {vret[k]:.6f}")
        lines.append(f"RFQ{k} FQ Q{k} 1")
        lines.append(f"RFQB{k} FQB QB{k} 1e12")
    vec = " ".join(f"v(q{k}) v(qb{k})" for k in range(n))
    ctl = [".control", "set num_threads=1", f"save {vec}", f"dc VFQ 0 {top:.4f} 0.005", f"wrdata hold_a.txt {vec}"]
    if both:
        ctl += [f"alter RFQ{k} 1e12" for k in range(n)] + [f"alter RFQB{k} 1" for k in range(n)]
        ctl += [f"dc VFQB 0 {top:.4f} 0.005", f"wrdata hold_b.txt {vec}"]
    ctl += [".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def _butterflies(folder, stem, n, both, limit=None):
    a = _table(os.path.join(folder, stem + "_a.txt"), 2 * n)
    b = _table(os.path.join(folder, stem + "_b.txt"), 2 * n) if both else None
    out = np.full(n, np.nan)
    for k in range(n):
        qa, qba = a[:, 2 * k], a[:, 2 * k + 1]
        if b is None:
            qbq, qbqb = qba, qa        # mirror of the symmetric cell
        else:
            qbq, qbqb = b[:, 2 * k], b[:, 2 * k + 1]
        if limit is not None:
            keep = np.arange(qa.size) <= int(np.floor(limit[k] / 0.005 + 1e-6))
            qa, qba, qbq, qbqb = qa[keep], qba[keep], qbq[keep], qbqb[keep]
        try:
            out[k] = 1000.0 * min(lobes(qa, qba, qbq, qbqb))
        except MeasureError:
            out[k] = np.nan
    return out


def _trips(folder, n, both):
    bl = np.loadtxt(os.path.join(folder, "trip_bl.txt"), ndmin=2)
    t, vbl, vblb = bl[:, 0], bl[:, 1], bl[:, 3]
    v = _table(os.path.join(folder, "trip.txt"), 2 * n)
    out = np.full(n, np.nan)
    p1 = t <= 1.0 + 1e-9
    p3 = t >= 2.0 - 1e-9
    for k in range(n):
        q, qb = v[:, 2 * k], v[:, 2 * k + 1]
        try:
            w = trip_voltage(vbl[p1], q[p1], qb[p1])
            if both:
                w = min(w, trip_voltage(vblb[p3], qb[p3], q[p3]))
            out[k] = 1000.0 * w
        except MeasureError:
            out[k] = np.nan
    return out


def _iread(folder, n):
    i = _table(os.path.join(folder, "iread.txt"), n)[0]
    return 1e6 * i


def corner_jobs(xs, corner, work, seed=None):
    """Figures of every design in xs at one corner: dict of arrays."""
    process, temp = CORNERS[corner]
    both = seed is not None
    hdr = header(process, temp, seed)
    folder = os.path.join(work, corner)
    n = len(xs)
    _run(folder, "read", deck_read(xs, hdr, both))
    rnm = _butterflies(folder, "read", n, both)
    _run(folder, "write", deck_write(xs, hdr, both))
    wm = _trips(folder, n, both)
    iread = _iread(folder, n)
    _run(folder, "vret", deck_vret(xs, header(process, temp, None if seed is None else seed + 7)))
    vret = _table(os.path.join(folder, "vret.txt"), n)[0]
    _run(folder, "hold", deck_hold(xs, vret, hdr, both))
    hnm = _butterflies(folder, "hold", n, both, limit=vret)
    return {"rnm": rnm, "wm": wm, "hnm": hnm, "vret": 1000.0 * vret, "iread": iread}


def iread_job(xs, cond, work):
    process, temp = IREAD_HOT[cond]
    folder = os.path.join(work, cond)
    _run(folder, "iread", deck_iread(xs, header(process, temp)))
    return {"iread": _iread(folder, len(xs))}


def sample_all(xs, work, corners=SAMPLED, hot=tuple(IREAD_HOT), seed=None):
    """Runs every corner (two ngspice at once); returns {corner: {figure: array}}."""
    res = {}
    with cf.ThreadPoolExecutor(max_workers=MAX_JOBS) as pool:
        futs = {pool.submit(corner_jobs, xs, c, work, seed): c for c in corners}
        futs.update({pool.submit(iread_job, xs, c, work): c for c in hot})
        for f in cf.as_completed(futs):
            res[futs[f]] = f.result()
    return res


FIELDS = ("set", "index") + doe.NAMES


def write_csv(path, sets, res):
    """One CSV of samples: a row per design and corner."""
    with open(path, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(FIELDS + ("corner", "rnm_mv", "wm_mv", "hnm_mv", "vret_mv", "iread_ua"))
        for cond in sorted(res):
            r = res[cond]
            start = 0
            for name, xs in sets:
                for k, x in enumerate(xs):
                    j = start + k
                    val = lambda key: "" if key not in r else f"{r[key][j]:.4f}"
                    w.writerow((name, k) + tuple(f"{v:.5f}" for v in x) +
                               (cond, val("rnm"), val("wm"), val("hnm"), val("vret"), val("iread")))
                start += len(xs)


def read_csv(path):
    """Reads the CSV of samples back; refuses a missing, empty or garbled file."""
    if not os.path.isfile(path):
        raise SampleError(f"{path}: no sample file")
    with open(path, newline="") as fh:
        rows = list(csv.reader(fh))
    if not rows:
        raise SampleError(f"{path}: empty sample file")
    head = tuple(rows[0])
    want = FIELDS + ("corner", "rnm_mv", "wm_mv", "hnm_mv", "vret_mv", "iread_ua")
    if head != want:
        raise SampleError(f"{path}: header {','.join(head)[:80]} is not the sample format")
    if len(rows) < 2:
        raise SampleError(f"{path}: no samples")
    out = []
    for n, row in enumerate(rows[1:], 2):
        if len(row) != len(want):
            raise SampleError(f"{path}:{n}: {len(row)} fields, {len(want)} expected")
        try:
            rec = {"set": row[0], "index": int(row[1]),
                   "x": np.array([float(v) for v in row[2:8]]), "corner": row[8]}
            for key, v in zip(("rnm", "wm", "hnm", "vret", "iread"), row[9:]):
                rec[key] = float(v) if v != "" else None
        except ValueError:
            raise SampleError(f"{path}:{n}: not a number") from None
        if rec["set"] not in ("fit", "verify") or np.any(rec["x"] <= 0) or not np.all(np.isfinite(rec["x"])):
            raise SampleError(f"{path}:{n}: bad set name or size")
        out.append(rec)
    return out
