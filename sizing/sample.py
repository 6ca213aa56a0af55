"""ngspice samples of the bitcell's margins for many sizes at once.

The read and hold decks hold one instance per design (or per mismatch sample), all swept by
shared sources, so one DC sweep gives every design's curve (their forced curves have no jump).
The write trip and the retention point run one design a deck: a cell that flips, or one design's
convergence trouble, re-solves the whole matrix and moved other designs' states when batched
(Design failures). A mismatch sample of those decks draws with its own seed (seed + offset +
sample). Decks carry their own header: the kit's
cornerMOSlv.lib section (mos_ss, or mos_ss_mismatch with a fixed .option seed), temperature and
{vdd}; the OSDI lines come from the kit's .spiceinit, copied beside the deck. At most MAX_JOBS
ngspice processes run at once (environment SIZING_JOBS, default 3), each on one thread.

Figures per design (mV, uA), the same definitions as the margin benches:
  rnm   read butterfly (WL on, bitlines at VDD), largest square in the smaller lobe
  wm    bitline trip voltage (WL on, one bitline swept down)
  hnm   hold butterfly (WL off) at the corner's DC retention VDDA
  vret  that VDDA: the power gate in retention (xschem/power_gate.sch) feeding the hold bench's
        array as its equivalent (array_equivalent: the 16 checkerboard columns as one column of
        m=16 kit devices, two cells of m=128), the same circuit at nominal, reached as the
        hold bench reaches it (written states forced, released, then the array header off).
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
MAX_JOBS = int(os.environ.get("SIZING_JOBS", "3"))
VRET_CHUNK = 1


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
    return body + "\n" + array_equivalent(out) + "\n"


STDCELL = os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")


def _subckts(path):
    """{name: (ports, body lines)} of the .subckt definitions in a netlist file."""
    try:
        text = open(path).read()
    except OSError:
        raise SampleError(f"{path} missing: run make netlists") from None
    out, cur = {}, None
    for line in text.splitlines():
        w = line.split()
        if not w or line.startswith("*"):
            continue
        if w[0].lower() == ".subckt":
            cur = (w[1].lower(), [p.upper() for p in w[2:]], [])
        elif w[0].lower() == ".ends" and cur:
            out[cur[0]] = (cur[1], cur[2])
            cur = None
        elif cur:
            cur[2].append(line)
    return out


def _flat(defs, name, nets, prefix, m):
    """The devices of subcircuit name, flattened, with kit MOS devices carrying m = m.

    nets: {port: net}; internal nets become prefix + net. A subcircuit instance in the body is
    flattened from defs (the project's leaves and the kit's standard cells)."""
    if name not in defs:
        raise SampleError(f"array equivalent: no subcircuit {name}")
    ports, body = defs[name]
    lines = []
    for line in body:
        w = line.split()
        inst = w[0]
        if not inst.upper().startswith("X"):
            raise SampleError(f"array equivalent: {name}: unexpected line {line[:40]}")
        names = [t for t in w[1:] if "=" not in t]
        params = [t for t in w[1:] if "=" in t]
        model, conns = names[-1], names[:-1]
        mapped = [nets.get(c.upper(), prefix + c.upper()) for c in conns]
        if model.lower() in ("sg13_lv_nmos", "sg13_lv_pmos"):
            params = [t for t in params if not t.lower().startswith("m=")] + [f"m={m}"]
            lines.append(" ".join([f"X{prefix}{inst[1:]}"] + mapped + [model] + params))
        else:
            sub_ports = defs.get(model.lower(), (None,))[0]
            if sub_ports is None or len(sub_ports) != len(mapped):
                raise SampleError(f"array equivalent: {name}: cannot flatten {inst} ({model})")
            lines += _flat(defs, model.lower(), dict(zip(sub_ports, mapped)), f"{prefix}{inst[1:]}_", m)
    return lines


def array_equivalent(cell_lines):
    """.subckt arr_eq VDD VDDP VDDA VSS: the array of the hold bench in retention, 16 columns as one.

    The hold bench's array (spice/array.spice) holds a checkerboard with every word line low,
    PRE_N at VDDP, DIN, WE and SAE low and WLOFF at VDD. Each of its 16 columns has, on BL, 8 cells
    holding Q = 1 and 8 holding Q = 0, and the same precharge, write driver and sense amplifier:
    at nominal the 16 columns are the same circuit. Here one column stands for them: one cell
    holding Q = 1 and one holding Q = 0 whose kit devices carry m = 128, and the column's
    periphery (xschem precharge, write_driver, sense_amp, the kit's NAND2 inside) flattened with
    m = 16 on each kit device. Under mismatch the kit's sigma / sqrt(m) is the average over those
    devices. The power gate is instanced beside it, as in the bench."""
    defs = {}
    defs.update(_subckts(STDCELL))
    for leaf in ("precharge", "write_driver", "sense_amp"):
        defs.update(_subckts(os.path.join(ROOT, "build", "xschem", leaf + ".spice")))
    arr = [".subckt arr_eq VDD VDDP VDDA VSS wpu=0.15u lpu=0.13u wpd=0.4u lpd=0.13u wpg=0.26u lpg=0.13u"]
    for tag in ("A", "C"):     # A holds Q = 1, C holds Q = 0 (nodesets in deck_vret)
        for line in cell_lines:
            if re.match(r"^XMP", line, re.I):
                w = line.split()
                nodes = {"BL": "BL", "BLB": "BLB", "WL": "VSS", "VDDA": "VDDA", "VSS": "VSS",
                         "Q": "Q" + tag, "QB": "QB" + tag}
                conn = [nodes[t.upper()] for t in w[1:5]]
                rest = [t for t in w[5:] if not t.lower().startswith("m=")] + ["m=128"]
                arr.append(" ".join([w[0] + tag] + conn + rest))
    nets = {"BL": "BL", "BLB": "BLB", "PRE_N": "VDDP", "VDDP": "VDDP", "VSS": "VSS",
            "DIN": "VSS", "WE": "VSS", "WLOFF": "VDD", "SAE": "VSS"}
    arr += _flat(defs, "precharge", nets, "PRE_", 16)
    arr += _flat(defs, "write_driver", nets, "WD_", 16)
    arr += _flat(defs, "sense_amp", nets, "SA_", 16)
    arr.append(".ends arr_eq")
    if sum(1 for l in arr if " m=128" in l) != 12:
        raise SampleError("array equivalent: expected 12 cell devices")
    return "\n".join(arr)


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
    bad = [l for l in text.splitlines()
           if re.search(r"\berror\b|singular|aborted|too small", l, re.I)]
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


def deck_write(x, hdr, both):
    """One design alone: the trip is where the cell flips, a jump that the DC sweep's Newton
    meets with gmin stepping, which with many instances in one matrix re-solves every cell and
    flips cells that had not reached their own trip (seen: fs_hot 647 mV for five designs whose
    own trips are 338 to 582 mV)."""
    top = 3 if both else 1
    lines = ["* write trip and read current of one design", hdr, sized_cell(),
             "VDDG VDDG 0 {vdd}", "VT T 0 0",
             "BBL BL 0 V = pwl(v(T), 0, {vdd}, 1, 0, 2, {vdd}, 3, {vdd})",
             "BBLB BLB 0 V = pwl(v(T), 0, {vdd}, 2, {vdd}, 3, 0)",
             f"X0 BL BLB0 VDDG VDDG 0 Q0 QB0 bitcell_s {_params(x)}",
             "VIB0 BLB BLB0 0", ".nodeset v(q0)={vdd} v(qb0)=0"]
    ctl = [".control", "set num_threads=1", "op", "wrdata iread.txt i(vib0)",
           "save v(bl) v(blb) v(q0) v(qb0)", f"dc VT 0 {top} 0.001",
           "wrdata trip.txt v(bl) v(blb) v(q0) v(qb0)", ".endc", ".end"]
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
    """The DC retention point by continuation, as the hold bench reaches it: one DC sweep of TS,
    each point starting from the last. TS from -1 to 0: header on (VDDA at VDD), each storage
    node pulled to its written value by a conductance falling from 10 mS to 0 (the nodesets
    alone were lost at ss_cold, where the first operating point needs gmin stepping and ends
    with the cells at their metastable point); TS from 0 to 1 takes the array header's gate to
    VDD (clamped for the last points). VDDA at the last point is the retention point."""
    lines = ["* DC retention point: power gate in retention and the array's equivalent, one system a design",
             hdr, sized_cell(), f".include {ROOT}/build/xschem/power_gate.spice", "VVDD VDD 0 {vdd}",
             "VTS TS 0 0", "BSA SA 0 V = min(max(v(ts), 0), 1) * v(vdd)"]
    for k, x in enumerate(xs):
        lines.append(f"XPG{k} VDD VDD VDD SA VDDP{k} VDDA{k} power_gate")
        lines.append(f"XA{k} VDD VDDP{k} VDDA{k} 0 arr_eq {_params(x)}")
        lines.append(f".nodeset v(xa{k}.qa)={{vdd}} v(xa{k}.qba)=0 v(xa{k}.qc)=0 v(xa{k}.qbc)={{vdd}}")
        # the written states, forced for TS < 0 (10 mS at TS = -1, falling to 0 at TS = 0)
        for node, one in (("qa", True), ("qba", False), ("qc", False), ("qbc", True)):
            to = f"v(xa{k}.{node}) - v(vdda{k})" if one else f"v(xa{k}.{node})"
            lines.append(f"BF{node}{k} xa{k}.{node} 0 I = max(0, -v(ts)) * 1e-2 * ({to})")
    vec = " ".join(f"v(vdda{k})" for k in range(len(xs)))
    held = " ".join(f"v(xa{k}.qa) v(xa{k}.qba) v(xa{k}.qc) v(xa{k}.qbc)" for k in range(len(xs)))
    ctl = [".control", "set num_threads=1", f"save {vec} {held}", "dc VTS -1 1.04 0.02",
           f"wrdata vret.txt {vec}", f"wrdata vret_held.txt {held}", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def _vret(folder, n):
    """VDDA (V) at the sweep's last point for each design; nan where a cell of the equivalent
    holds no state (|Q - QB| under half of VDDA at some point), as the hold bench refuses."""
    v = _table(os.path.join(folder, "vret.txt"), n)
    h = _table(os.path.join(folder, "vret_held.txt"), 4 * n)
    out = v[-1].copy()
    for k in range(n):
        qa, qba, qc, qbc = (h[:, 4 * k + j] for j in range(4))
        # a state, either one, as the hold bench checks: at nominal a cell leaks the same in
        # both, and the operating point at the start may not take the nodeset's
        ok = np.all(np.abs(qa - qba) > 0.5 * v[:, k]) and np.all(np.abs(qbc - qc) > 0.5 * v[:, k])
        if not ok:
            out[k] = np.nan
    return out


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


def _trip(folder, both):
    """Write margin (mV) of the one design in folder/trip.txt; nan when the cell does not write."""
    a = _table(os.path.join(folder, "trip.txt"), 4)
    bl, blb, q, qb = a[:, 0], a[:, 1], a[:, 2], a[:, 3]
    t = np.loadtxt(os.path.join(folder, "trip.txt"), ndmin=2)[:, 0]
    p1 = t <= 1.0 + 1e-9
    p3 = t >= 2.0 - 1e-9
    try:
        w = trip_voltage(bl[p1], q[p1], qb[p1])
        if both:
            w = min(w, trip_voltage(blb[p3], qb[p3], q[p3]))
    except MeasureError:
        return np.nan
    return 1000.0 * w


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
    wm, iread = np.full(n, np.nan), np.full(n, np.nan)
    for k, x in enumerate(xs):
        # a mismatch sample k draws with seed + k: one instance a run, each its own draw
        sub = os.path.join(folder, "write", str(k))
        _run(sub, "write", deck_write(x, header(process, temp, None if seed is None else seed + 100 + k), both))
        wm[k] = _trip(sub, both)
        iread[k] = _iread(sub, 1)[0]
    # the retention point one design (one sample) a run: all designs in one deck (about 12000
    # devices) ran for minutes without an end, and at ss_cold even 12 designs in one deck fail
    # gmin and source stepping (one design's trouble re-solves them all); one takes under 1 s
    vret = np.full(n, np.nan)
    for i in range(0, n, VRET_CHUNK):
        sub = os.path.join(folder, "vret", str(i // VRET_CHUNK))
        part = xs[i:i + VRET_CHUNK]
        _run(sub, "vret", deck_vret(part, header(process, temp, None if seed is None else seed + 7 + i)))
        vret[i:i + len(part)] = _vret(sub, len(part))
    # a design whose equivalent holds no state has no hold margin: nan (dropped from a fit, a
    # failed sample in a mismatch check); its butterfly is swept at VDD only to keep the deck
    lost = ~np.isfinite(vret)
    vsweep = np.where(lost, VDD, vret)
    _run(folder, "hold", deck_hold(xs, vsweep, hdr, both))
    hnm = _butterflies(folder, "hold", n, both, limit=vsweep)
    hnm[lost] = np.nan
    return {"rnm": rnm, "wm": wm, "hnm": hnm, "vret": 1000.0 * vret, "iread": iread}


def iread_job(xs, cond, work):
    process, temp = IREAD_HOT[cond]
    folder = os.path.join(work, cond)
    _run(folder, "iread", deck_iread(xs, header(process, temp)))
    return {"iread": _iread(folder, len(xs))}


def sample_all(xs, work, corners=SAMPLED, hot=tuple(IREAD_HOT), seed=None):
    """Runs every corner (MAX_JOBS ngspice at once); returns {corner: {figure: array}}."""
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
