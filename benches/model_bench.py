#!/usr/bin/env python3
"""The model's command bench: block simulations at the corner, the real-number model run with
their figures, and the transistors' access time on the whole macro, compared.

    python3 benches/model_bench.py           (signoff runs it in the project's root, once a corner,
                                              with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST set)
    python3 benches/model_bench.py --rules   the block simulations and the model only, no
                                              transistor read: the model's own checks
                                              (model_rule_errors), a bench of its own (model_rules)
                                              so that a fault on those checks reruns about a
                                              minute a corner, not the whole comparison

Every deck runs in $SIGNOFF_DIR beside header.spice and cells.spice (signoff's header with the
corner's models, temperature and vdd, and the netlist of the bench's listed block: the column as
Magic extracted it). The SPICE levels (spice/cupram.spice and what it includes: the schematic
leaves, the row decoder, the array, the synthesised sequencer) are written out there as one file,
levels.spice, with every include of a file whose blocks the netlist already defines left out, as
signoff does for its own decks: every column below is the extracted one. The block decks
(architecture, sections 3 and 7):
  benches/model_ctl.sp      CLK pin to SAE and to the read row's word line, the first read after
                            an idle cycle through the CE_R and ACT_R registers (design review
                            DR-15): t_clk_sae_ns, t_clk_wl_ns, and CLK to STROBE (which places
                            STROBE in the sense deck)
  benches/model_bitline.sp  the extracted column's bitline capacitance and read current:
                            c_bl_ff, i_read_ua
  benches/model_sense.sp    the sense amplifier on the extracted column and the output latch,
                            with STROBE, the word line and SAE spaced as model_ctl.sp gives them:
                            t_sa_ns (SAE to SO), t_strobe_q_ns (SO to Q: STROBE opens on the
                            word line, before SAE, so Q follows SO; design review DR-18), and
                            t_qhold_ns (CLK to STROBE plus STROBE to Q's first change)
  benches/model_vddp.sp     the power gate with the periphery's load: t_vddp_up_ns (SLEEP_T
                            falling to VDDP at 90 %, on the trickle header HPT alone)
  benches/model_ret.sp      the retention current: the power gate and the array at VDDA's DC
                            retention point, and the always-on logic in retention: i_ret_na
Then the model (model/cupram.sv, model/tb_access.sv, Icarus) with those figures as plusargs,
and the whole macro (benches/model_read.sp): one read of 1 after an idle cycle, CLK at the pin to
the later of Q0 and Q15 at 50 %. It prints NAME = number lines: access_error_pct (|model -
transistors| / transistors, in %), t_model_ns, t_transistor_ns, every block figure, the model's
own figures (split_at_sae_mv, split_need_mv, model_i_ret_na, model_t_wake_ns, and
model_rule_errors, the checks that the model found broken: a split at SAE under the need, a word
line released before VDDP is up) and the transistor run's crossings (tr_*), and each deck's CPU
time on stderr (command.log). Any failed simulation, missing file or figure, or crossing not found
makes it exit 1. It writes no cache: every run simulates.
"""
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import gen_model as S  # noqa: E402
import measure_access as M  # noqa: E402

NEED_MV = M.NEED_MV       # the plan's need at SAE: 30 mV + 4 sigma of offset (section 3)
CTL_EDGE = 9.0            # ns: the read's CLK edge in model_ctl.sp
CTL_WINDOW = 3.99
SENSE_STOP = 7.0          # ns: model_sense.sp's stop
SENSE_AFTER = 3.0         # ns simulated at least after SAE's input edge
PLACE_TOL = 0.002         # ns: STROBE and SAE placed within 2 ps of the spacing asked for
CBL_I = 10e-6             # A: the current that discharges BLB in model_bitline.sp
CBL_FROM, CBL_TO = 0.02, 0.22   # V below the precharged level
IREAD_AT = 1.0e-9         # s: 0.5 ns after WL15's edge in model_bitline.sp
MODEL_SOURCES = ["rtl/cupram_seq.sv", "model/cupram.sv", "model/tb_access.sv"]
MODEL_OUT = ["t_access_ns", "split_at_sae_mv", "split_need_mv", "i_ret_na", "t_wake_ns",
             "model_rule_errors"]

CTL_VECTORS = ["vdd", "clk", "sae", "wl15", "wlen", "strobe", "pre_n", "ce_r"]
SENSE_VECTORS = ["vdd", "pre_n", "wl15", "strobe", "gls", "sae", "so", "q", "bl", "blb"]
BITLINE_VECTORS = ["vddp", "blb", "wl", "ibl", "iblb", "q15", "qb15"]
VDDP_VECTORS = ["vdd", "sleep_t", "vddp", "vdda"]
RET_DC_COLUMNS = 3 + 32          # v(vdda), i(va), i(vvddpg), then Q and QB of rows 0..15
RET_TRAN_VECTORS = ["ivddl", "sleep_p", "wloff", "iso_n"]
RET_AVERAGE = 500e-9             # s: the always-on logic's current, averaged over the run's end
READ_VECTORS = ["vdd", "clk", "ready", "vddp", "sae", "wlen", "strobe", "gls", "wl15",
                "bl0", "blb0", "bl15", "blb15", "so0", "so15", "q0", "q15"]


class BenchError(Exception):
    pass


# ---- measurements on waves (tests: tests/test_model_bench.py)

def half(w):
    """The 50 % level: half the supply over the run."""
    return 0.5 * float(np.median(w["vdd"]))


def ctl_figures(t, w, edge_ns=CTL_EDGE, window=CTL_WINDOW):
    """CLK at the pin to SAE, to WL15 and to STROBE, all rising through 50 %, at the read's edge."""
    lv = half(w)
    a, b = (edge_ns - 1.0) * 1e-9, (edge_ns + window) * 1e-9
    tclk = M.first_rise(t, w["clk"], lv, a, b)
    ts = M.first_rise(t, w["sae"], lv, tclk, b)
    twl = M.first_rise(t, w["wl15"], lv, tclk, b)
    tstr = M.first_rise(t, w["strobe"], lv, tclk, b)
    return {"t_clk_sae_ns": 1e9 * (ts - tclk), "t_clk_wl_ns": 1e9 * (twl - tclk),
            "t_clk_strobe_ns": 1e9 * (tstr - tclk)}


def sense_figures(t, w):
    """Crossings of the sense deck (times in ns from its start) and the figures between them.
    Q starts at 1: STROBE opening on SO's default 0 must move Q down first (its first change),
    and SO's rise must bring it back up; SO must rise after the latch is open (Q has dipped),
    or Q would follow STROBE, not SO, and the decomposition would not hold."""
    lv = half(w)
    end = t[-1]
    twl = M.first_rise(t, w["wl15"], lv, 0, end)
    tstr = M.first_rise(t, w["strobe"], lv, 0, end)
    ts = M.first_rise(t, w["sae"], lv, 0, end)
    tso = M.first_rise(t, w["so"], lv, ts, end)
    tdip = M.first_cross(t, w["q"], lv, tstr, end, -1)
    if tdip > tso:
        raise BenchError("Q did not follow STROBE before SO resolved: the latch was not open")
    tq = M.first_rise(t, w["q"], lv, tso, end)
    split = 1e3 * abs(M.value_at(t, w["bl"], ts) - M.value_at(t, w["blb"], ts))
    return {"wl": 1e9 * twl, "strobe": 1e9 * tstr, "sae": 1e9 * ts,
            "t_sa_ns": 1e9 * (tso - ts), "t_strobe_q_ns": 1e9 * (tq - tso),
            "t_strobe_dip_ns": 1e9 * (tdip - tstr), "split_col_mv": split}


def bitline_figures(t, w):
    """c_bl from the time BLB takes between two levels under CBL_I; i_read at IREAD_AT."""
    v0 = M.value_at(t, w["vddp"], 0.45e-9)
    t1 = M.first_cross(t, w["blb"], v0 - CBL_FROM, 0.5e-9, t[-1], -1)
    t2 = M.first_cross(t, w["blb"], v0 - CBL_TO, t1, t[-1], -1)
    c_bl = CBL_I * (t2 - t1) / (CBL_TO - CBL_FROM)
    # the sources' currents are positive into their + node, so a current given is negative
    i_read = M.value_at(t, w["ibl"], IREAD_AT) - M.value_at(t, w["iblb"], IREAD_AT)
    if M.value_at(t, w["q15"], IREAD_AT) < M.value_at(t, w["qb15"], IREAD_AT):
        raise BenchError("the read cell lost its 1 in the read-current run")
    if i_read <= 0:
        raise BenchError(f"read current {i_read:.3e} A: not a read of 1")
    return {"c_bl_ff": 1e15 * c_bl, "i_read_ua": 1e6 * i_read}


def vddp_figures(t, w):
    """SLEEP_T falling through 50 % to VDDP rising through 90 % of the supply."""
    lv = half(w)
    ts = M.first_cross(t, w["sleep_t"], lv, 0, t[-1], -1)
    tv = M.first_rise(t, w["vddp"], 1.8 * lv, ts, t[-1])
    return {"t_vddp_up_ns": 1e9 * (tv - ts)}


def load_table(path, n):
    """A wrdata table of n vectors (each with its scale column) as an array of n columns."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise BenchError(f"{path}: not a numeric table ({exc})")
    if data.shape[1] != 2 * n or data.shape[0] < 3 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: {data.shape} table, expected {2 * n} finite columns")
    return data[:, 1::2]


def ret_figures(dc, t, w):
    """The DC sweep of VA (columns: VDDA, VA's current, the power gate's current from VDD, Q and
    QB of each row): VDDA's retention point is where VA's current changes sign (the power gate
    feeds the array alone); the power gate's draw there plus the always-on logic's current
    averaged over the transient's last RET_AVERAGE, with the sequencer in retention."""
    v, ia, ipg = dc[:, 0], dc[:, 1], dc[:, 2]
    idx = np.nonzero(np.sign(ia[:-1]) != np.sign(ia[1:]))[0]
    if len(idx) != 1:
        raise BenchError(f"VA's current changes sign {len(idx)} times over the sweep, not once")
    k = idx[0]
    f = ia[k] / (ia[k] - ia[k + 1])
    vret = v[k] + f * (v[k + 1] - v[k])
    i_pg = -(ipg[k] + f * (ipg[k + 1] - ipg[k]))
    upto = v >= vret - 1e-9
    held = np.abs(dc[:, 3::2] - dc[:, 4::2])[np.nonzero(upto)[0]]
    if np.any(held < 0.5 * v[upto][:, None]):
        raise BenchError("a cell of the column lost its state in the retention sweep")
    lv = half({"vdd": np.array([v[0]])})
    end = t[-1]
    if not (M.value_at(t, w["sleep_p"], end) > lv and M.value_at(t, w["wloff"], end) > lv
            and M.value_at(t, w["iso_n"], end) < lv):
        raise BenchError("the sequencer did not reach retention (SLEEP_P, WLOFF high, ISO_N low)")
    sel = t >= end - RET_AVERAGE
    i_aon = -float(np.trapezoid(w["ivddl"][sel], t[sel]) / (t[sel][-1] - t[sel][0]))
    if i_pg <= 0 or i_aon <= 0:
        raise BenchError(f"retention currents {i_pg:.3e} A, {i_aon:.3e} A: not drawn from VDD")
    return {"v_ret_mv": 1e3 * vret, "i_ret_gate_array_na": 1e9 * i_pg,
            "i_ret_logic_na": 1e9 * i_aon, "i_ret_na": 1e9 * (i_pg + i_aon)}


def read_figures(t, w, edge_ns=None, window=S.WINDOW):
    """The transistor read: CLK at the pin to the later of Q0's and Q15's last 50 % crossing,
    which must leave Q at 1 (the read of 1); the same run's CLK to SAE, to WL15 and to GLS (the
    output latches' gate), SAE to SO and SO to Q (the later column's), and its split at SAE."""
    edge_ns = S.edge(S.READ_EDGE) if edge_ns is None else edge_ns
    lv = half(w)
    a, b = (edge_ns - 1.0) * 1e-9, (edge_ns + window) * 1e-9
    if M.value_at(t, w["ready"], a) < lv:
        raise BenchError("READY is low before the read")
    tclk = M.first_rise(t, w["clk"], lv, a, b)
    tq = {c: M.q_time(t, w[f"q{c}"], lv, tclk, b, 1) for c in (0, 15)}
    late = max(tq, key=lambda c: tq[c])
    ts = M.first_rise(t, w["sae"], lv, tclk, b)
    tso = M.first_rise(t, w[f"so{late}"], lv, ts, b)
    twl = M.first_rise(t, w["wl15"], lv, tclk, b)
    tgls = M.first_rise(t, w["gls"], lv, tclk, b)
    split = min(1e3 * abs(M.value_at(t, w[f"bl{c}"], ts) - M.value_at(t, w[f"blb{c}"], ts))
                for c in (0, 15))
    return {"t_transistor_ns": 1e9 * (tq[late] - tclk), "tr_clk_sae_ns": 1e9 * (ts - tclk),
            "tr_sa_ns": 1e9 * (tso - ts), "tr_strobe_q_ns": 1e9 * (tq[late] - tso),
            "tr_clk_wl_ns": 1e9 * (twl - tclk), "tr_gls_before_so_ns": 1e9 * (tso - tgls),
            "tr_split_at_sae_mv": split, "tr_late_column": float(late)}


def error_pct(t_model, t_tr):
    if not (t_tr > 0 and math.isfinite(t_model)):
        raise BenchError(f"no access time to compare (model {t_model}, transistors {t_tr})")
    return abs(t_model - t_tr) / t_tr * 100.0


def parse_model(text, names=MODEL_OUT):
    """The model bench's NAME = number lines; each of names must be there once, and finite."""
    out = {}
    for line in text.splitlines():
        m = re.match(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", line)
        if m and m.group(1) in names:
            try:
                v = float(m.group(2))
            except ValueError:
                raise BenchError(f"model: {m.group(1)} = {m.group(2)} is not a number")
            if m.group(1) in out:
                raise BenchError(f"model: {m.group(1)} printed twice")
            if not math.isfinite(v):
                raise BenchError(f"model: {m.group(1)} = {v}")
            out[m.group(1)] = v
    missing = [n for n in names if n not in out]
    if missing:
        raise BenchError("model: no " + ", ".join(missing))
    return out


# ---- running decks

def subckts(text):
    return {m.group(1).lower() for m in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def level(path, have, seen=None):
    """The text of a SPICE level with its includes written out, each included file whose
    blocks the netlist already defines (have) left out, as signoff does for its decks."""
    seen = set() if seen is None else seen
    path = os.path.normpath(path)
    if path in seen:
        return f"* {os.path.relpath(path, ROOT)} already written out above\n"
    seen.add(path)
    if not os.path.isfile(path):
        raise BenchError(f"{path}: missing")
    text = open(path).read()
    out = []
    for line in text.splitlines():
        m = re.match(r"^\s*\.include\s+\"?([^\"\s]+)\"?", line, re.I)
        if not m:
            out.append(line)
            continue
        inc = os.path.join(os.path.dirname(path), m.group(1))
        if not os.path.isfile(inc):
            raise BenchError(f"{path}: included {inc} missing")
        defs = subckts(open(inc).read())
        if defs and defs <= have:
            out.append(f"* {os.path.relpath(inc, ROOT)} left out: the netlist defines "
                       + ", ".join(sorted(defs)))
        else:
            out.append(f"* ---- {os.path.relpath(inc, ROOT)}")
            out.append(level(inc, have, seen))
    return "\n".join(out) + "\n"


SPICEINIT = """* written by benches/model_bench.py: the kit's compiled device models
osdi '{kit}/libs.tech/ngspice/osdi/psp103.osdi'
osdi '{kit}/libs.tech/ngspice/osdi/psp103_nqs.osdi'
osdi '{kit}/libs.tech/ngspice/osdi/r3_cmc.osdi'
osdi '{kit}/libs.tech/ngspice/osdi/mosvar.osdi'
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
"""


def ngspice(run_dir, deck, params=None):
    """Copy benches/<deck> into run_dir (with model_params.spice) and run it; the run fails on a
    non-zero exit or an ERROR line. Returns its output."""
    shutil.copy(os.path.join(HERE, deck), os.path.join(run_dir, deck))
    if params is not None:
        with open(os.path.join(run_dir, "model_params.spice"), "w") as f:
            f.write("* written by benches/model_bench.py for " + deck + "\n")
            f.write(".param " + " ".join(f"{k}={v:.6g}" for k, v in params.items()) + "\n")
    log = os.path.join(run_dir, deck.replace(".sp", ".log"))
    cpu0 = os.times()
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, stdout=f, stderr=subprocess.STDOUT)
    cpu1 = os.times()
    print(f"model_bench: {deck} took {cpu1.children_user - cpu0.children_user:.1f} s of CPU, "
          f"{cpu1.elapsed - cpu0.elapsed:.1f} s of wall time", file=sys.stderr)
    text = open(log).read()
    if r.returncode != 0:
        raise BenchError(f"{deck}: ngspice exited {r.returncode} (see {log})")
    bad = [x for x in text.splitlines() if x.startswith("ERROR") or "simulation(s) aborted" in x
           or "Timestep too small" in x or "timestep too small" in x]
    if bad:
        raise BenchError(f"{deck}: {bad[0]} (see {log})")
    return text


def wave(run_dir, name, names):
    try:
        return M.read_wave(os.path.join(run_dir, name), names)
    except M.MeasureError as exc:
        raise BenchError(str(exc))


def place_sense(run_dir, ctl):
    """Run the sense deck with STROBE and SAE placed about the word line as the control deck
    has them; a first run with late edges gives each driver's delay, then at most three more."""
    spacing = {"sae": ctl["t_clk_sae_ns"] - ctl["t_clk_wl_ns"],
               "strobe": ctl["t_clk_strobe_ns"] - ctl["t_clk_wl_ns"]}
    p = {"t_str": 3.0, "t_sae": 3.5}
    for _ in range(4):
        if p["t_str"] < 1.1 or p["t_sae"] < 1.1 or p["t_sae"] > SENSE_STOP - SENSE_AFTER:
            raise BenchError(f"STROBE or SAE placed outside the sense deck's window: {p}")
        ngspice(run_dir, "model_sense.sp", p)
        t, w = wave(run_dir, "model_sense_wave.txt", SENSE_VECTORS)
        lv = half(w)
        twl = 1e9 * M.first_rise(t, w["wl15"], lv, 0, t[-1])
        tstr = 1e9 * M.first_rise(t, w["strobe"], lv, 0, t[-1])
        ts = 1e9 * M.first_rise(t, w["sae"], lv, 0, t[-1])
        err_s = (ts - twl) - spacing["sae"]
        err_t = (tstr - twl) - spacing["strobe"]
        if abs(err_s) <= PLACE_TOL and abs(err_t) <= PLACE_TOL:
            return sense_figures(t, w)
        p = {"t_str": p["t_str"] - err_t, "t_sae": p["t_sae"] - err_s}
    raise BenchError("the sense deck's edges did not settle within 2 ps of the control's spacing")


def run_model(run_dir, fig):
    args = {"T_CLK_SAE_NS": fig["t_clk_sae_ns"], "T_SA_NS": fig["t_sa_ns"],
            "T_STROBE_Q_NS": fig["t_strobe_q_ns"], "T_QHOLD_NS": fig["t_qhold_ns"],
            "T_CLK_WL_NS": fig["t_clk_wl_ns"], "I_READ_UA": fig["i_read_ua"],
            "C_BL_FF": fig["c_bl_ff"], "SPLIT_NEED_MV": NEED_MV,
            "T_VDDP_UP_NS": fig["t_vddp_up_ns"], "I_RET_NA": fig["i_ret_na"]}
    for src in MODEL_SOURCES:
        if not os.path.isfile(os.path.join(ROOT, src)):
            raise BenchError(f"{src}: missing")
    vvp = os.path.join(run_dir, "model.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-o", vvp] + MODEL_SOURCES, cwd=ROOT,
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise BenchError("iverilog: " + (r.stderr or r.stdout).strip()[:400])
    cmd = ["vvp", "-n", vvp] + [f"+{k}={v:.6g}" for k, v in args.items()]
    r = subprocess.run(cmd, cwd=run_dir, capture_output=True, text=True, timeout=120)
    with open(os.path.join(run_dir, "model.log"), "w") as f:
        f.write(" ".join(cmd) + "\n" + r.stdout + r.stderr)
    if r.returncode != 0:
        raise BenchError(f"vvp exited {r.returncode} (see model.log)")
    return parse_model(r.stdout)


def main(argv=()):
    rules_only = "--rules" in argv
    try:
        run_dir = os.environ["SIGNOFF_DIR"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        header = os.environ["SIGNOFF_HEADER"]
    except KeyError as exc:
        print(f"model_bench: {exc.args[0]} is not set (signoff runs this bench)", file=sys.stderr)
        return 1
    try:
        for src, name in ((header, "header.spice"), (netlist, "cells.spice")):
            if not os.path.isfile(src):
                raise BenchError(f"{src}: missing")
            if os.path.abspath(src) != os.path.abspath(os.path.join(run_dir, name)):
                shutil.copy(src, os.path.join(run_dir, name))
        have = subckts(open(netlist).read())
        if "column" not in have:
            raise BenchError("the netlist has no column")
        kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
        with open(os.path.join(run_dir, ".spiceinit"), "w") as f:
            f.write(SPICEINIT.format(kit=kit))
        with open(os.path.join(run_dir, "levels.spice"), "w") as f:
            f.write("* spice/cupram.spice written out by benches/model_bench.py (generated)\n")
            f.write(level(os.path.join(ROOT, "spice/cupram.spice"), have))
        for name in ("model_mirror.spice", "model_front.spice", "macro_options.spice",
                     "model_read_stim.spice"):
            shutil.copy(os.path.join(HERE, name), os.path.join(run_dir, name))

        fig = {}
        ngspice(run_dir, "model_ctl.sp")
        fig.update(ctl_figures(*wave(run_dir, "model_ctl_wave.txt", CTL_VECTORS)))
        ngspice(run_dir, "model_bitline.sp")
        fig.update(bitline_figures(*wave(run_dir, "model_bitline_wave.txt", BITLINE_VECTORS)))
        sense = place_sense(run_dir, fig)
        for k in ("t_sa_ns", "t_strobe_q_ns", "split_col_mv"):
            fig[k] = sense[k]
        fig["t_qhold_ns"] = fig["t_clk_strobe_ns"] + sense["t_strobe_dip_ns"]
        ngspice(run_dir, "model_vddp.sp")
        fig.update(vddp_figures(*wave(run_dir, "model_vddp_wave.txt", VDDP_VECTORS)))
        ngspice(run_dir, "model_ret.sp")
        dc = load_table(os.path.join(run_dir, "model_ret_dc.txt"), RET_DC_COLUMNS)
        fig.update(ret_figures(dc, *wave(run_dir, "model_ret_tran.txt", RET_TRAN_VECTORS)))
        model = run_model(run_dir, fig)
        out = {"t_model_ns": model["t_access_ns"]}
        if not rules_only:
            ngspice(run_dir, "model_read.sp")
            tr = read_figures(*wave(run_dir, "model_read_wave.txt", READ_VECTORS))
            out["access_error_pct"] = error_pct(model["t_access_ns"], tr["t_transistor_ns"])
            out.update(tr)
    except (BenchError, M.MeasureError, OSError, subprocess.SubprocessError) as exc:
        print(f"model_bench: {exc}", file=sys.stderr)
        return 1
    out.update(fig)
    out["split_at_sae_mv"] = model["split_at_sae_mv"]
    out["split_need_mv"] = model["split_need_mv"]
    out["model_i_ret_na"] = model["i_ret_na"]
    out["model_t_wake_ns"] = model["t_wake_ns"]
    out["model_rule_errors"] = model["model_rule_errors"]
    for k, v in out.items():
        print(f"{k} = {v:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
