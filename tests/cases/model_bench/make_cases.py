"""Types out the model bench's test cases (run from the project's root):

    python3 tests/cases/model_bench/make_cases.py

Each case is a folder holding one table in the wrdata layout that benches/model_bench.py reads (a
time column before each vector; the DC table of model_ret.sp has VDDA as its scale). Waveforms are
piecewise linear with breakpoints on a 50 ps grid, so that linear interpolation gives every crossing
exactly. VDD = 1.2 V (50 % = 0.6 V). Times below in ns.
- ctl_nominal (model_ctl_wave.txt): CLK crosses 50 % at 9.05, STROBE at 10.00 (CLK to STROBE
  0.95), WL15 at 10.35 (1.30), SAE at 10.85 (1.80). ctl_swapped: WL15 at 10.85 and SAE at 10.35
  (t_clk_sae 1.30, t_clk_wl 1.80: the figures follow the nets, not their order).
  ctl_no_sae: SAE never rises (the figure is missing, which must fail).
- sense_nominal (model_sense_wave.txt): WL15 at 2.00, STROBE at 1.70, SAE at 2.50, SO at 2.80
  (t_sa 0.30), Q starts at 1, falls through 50 % at 2.10 (0.40 after STROBE) and rises at 3.05
  (t_strobe_q 0.25); BL stays at 1.2 V, BLB falls 0.5 V/ns from 2.00 (split at SAE 250 mV).
  sense_closed: Q falls only at 2.90, after SO has risen (the latch was not open: must fail).
- bitline_nominal (model_bitline_wave.txt): VDDP 1.2 V; BLB falls 0.5 V/ns from 0.50 (10 uA into
  20 fF: 20 mV below at 0.54, 220 mV at 0.94, c_bl 20 fF); i(VBL) = -0.2 uA and i(VBLB) =
  -25.2 uA at 1.0 ns (i_read 25 uA); Q15 at 1.2 V, QB15 at 0. bitline_flipped: Q15 and QB15
  exchanged (the read cell lost its 1: must fail). bitline_sign: i(VBL) and i(VBLB) exchanged
  (i_read -25 uA: not a read of 1, must fail).
- vddp_nominal (model_vddp_wave.txt): SLEEP_T falls through 50 % at 1.05, VDDP reaches 90 %
  (1.08 V) at 15.05 (t_vddp_up 14.0). vddp_short: VDDP stops at 1.0 V (never 90 %: must fail).
- ret_nominal (model_ret_dc.txt, model_ret_tran.txt): VA swept from 1.2 to 0.3 V in 10 mV steps;
  i(VA) = 10 nA/V x (V - 0.905) (zero at 0.905 V, between two points of the sweep), i(VVDDPG) =
  -(5 nA + 10 nA/V x (V - 0.905)) (5 nA drawn at the retention point); cells at Q = V, QB = 0
  (even rows) and Q = 0, QB = V (odd);
  the transient 2 us long, i(VVDDL) = -8 nA over its last 500 ns (-100 nA before 1.5 us), SLEEP_P
  and WLOFF high, ISO_N low at its end. i_ret 13 nA. ret_twice: i(VA) changes sign three times
  (must fail). ret_lost: row 3's cell loses its state (Q = QB) at 0.95 V, above the retention
  point (must fail). ret_awake: ISO_N high at the end (must fail).
- read_nominal (model_read_wave.txt, from 85 ns): READY high; CLK crosses 50 % at 90.05, WL15 at
  91.40,
  SAE at 91.90, GLS at 91.00, SO0 at 92.20 and SO15 at 92.30, Q0 rises at 92.50 and Q15 at 92.40:
  t_transistor 2.45 (Q0 the later: tr_sa 0.30, tr_strobe_q 0.30); BL of both columns at 1.2 V,
  BLB0 falls 0.5 V/ns from 91.40 (split 250 mV), BLB15 0.4 V/ns (200 mV, the smaller).
  read_swapped: Q0 at 92.40 and Q15 at 92.50 (Q15 the later: tr_sa 0.40, tr_strobe_q 0.20).
  read_wrong: Q15 stays 0 (must fail). read_not_ready: READY low (must fail).
- garbled: text in model_ctl_wave.txt; short: a table with too few columns.
"""
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
VDD = 1.2
EDGE = 0.1  # ns, 10-90 % ramps drawn as 0..100 % over EDGE centred on the 50 % time


def grid(stop, step=0.05, start=0.0):
    return np.round(np.arange(start, stop + 1e-9, step), 6)


def pwl(t, points):
    x, y = zip(*points)
    return np.interp(t, x, y)


def step_up(t, t50, lo=0.0, hi=VDD):
    return pwl(t, [(t[0], lo), (t50 - EDGE / 2, lo), (t50 + EDGE / 2, hi), (t[-1], hi)])


def step_down(t, t50, hi=VDD, lo=0.0):
    return pwl(t, [(t[0], hi), (t50 - EDGE / 2, hi), (t50 + EDGE / 2, lo), (t[-1], lo)])


def const(t, v):
    return np.full_like(t, float(v))


def write(case, name, t_ns, vectors, scale=1e-9):
    """wrdata layout: for each vector its scale column (t in s, or the DC sweep's voltage) and its
    values."""
    folder = os.path.join(HERE, case)
    os.makedirs(folder, exist_ok=True)
    cols = []
    for v in vectors:
        cols += [t_ns * scale, v]
    np.savetxt(os.path.join(folder, name), np.column_stack(cols), fmt="%.9e")


def ctl(case, t_wl=10.35, t_sae=10.85, sae=True):
    t = grid(13.0)
    w = [const(t, VDD), step_up(t, 9.05), step_up(t, t_sae) if sae else const(t, 0.0),
         step_up(t, t_wl), step_up(t, 9.80), step_up(t, 10.00), step_up(t, 9.3), step_up(t, 9.5)]
    write(case, "model_ctl_wave.txt", t, w)


def sense(case, t_dip=2.10):
    t = grid(7.0)
    q = pwl(t, [(0, VDD), (t_dip - EDGE / 2, VDD), (t_dip + EDGE / 2, 0.0),
                (3.05 - EDGE / 2, 0.0), (3.05 + EDGE / 2, VDD), (7.0, VDD)])
    if t_dip > 3.05:  # the dip after SO: Q falls at t_dip and rises 0.2 ns later
        q = pwl(t, [(0, VDD), (t_dip - EDGE / 2, VDD), (t_dip + EDGE / 2, 0.0),
                    (t_dip + 0.2 - EDGE / 2, 0.0), (t_dip + 0.2 + EDGE / 2, VDD), (7.0, VDD)])
    blb = pwl(t, [(0, VDD), (2.0, VDD), (4.0, VDD - 1.0), (7.0, VDD - 1.0)])
    w = [const(t, VDD), step_up(t, 1.0), step_up(t, 2.00), step_up(t, 1.70), step_up(t, 1.8),
         step_up(t, 2.50), step_up(t, 2.80), q, const(t, VDD), blb]
    write(case, "model_sense_wave.txt", t, w)


def bitline(case, flipped=False, sign=False):
    t = grid(2.0)
    blb = pwl(t, [(0, VDD), (0.5, VDD), (2.0, VDD - 0.75)])
    ibl, iblb = const(t, -0.2e-6), const(t, -25.2e-6)
    if sign:
        ibl, iblb = iblb, ibl
    q15, qb15 = const(t, VDD), const(t, 0.0)
    if flipped:
        q15, qb15 = qb15, q15
    w = [const(t, VDD), blb, step_up(t, 0.55), ibl, iblb, q15, qb15]
    write(case, "model_bitline_wave.txt", t, w)


def vddp(case, top=VDD):
    t = grid(20.0)
    # VDDP from 0 at 1.05 ns, linear to 1.08 V at 15.05 ns (90 %), then on to its top at 17.05
    up = pwl(t, [(0, 0.0), (1.05, 0.0), (15.05, 1.08), (17.05, 1.2), (20.0, 1.2)])
    w = [const(t, VDD), step_down(t, 1.05), np.minimum(up, top), const(t, VDD)]
    write(case, "model_vddp_wave.txt", t, w)


def ret(case, twice=False, lost=False, awake=False):
    v = np.round(np.arange(1.2, 0.3 - 1e-9, -0.01), 6)
    ia = 10e-9 * (v - 0.905)
    if twice:  # two more sign changes above the retention point
        ia = np.where((v > 1.0) & (v < 1.1), -1e-9, ia)
    ipg = -(5e-9 + 10e-9 * (v - 0.905))
    cols = [v, ia, ipg]
    for r in range(16):
        q, qb = (v, 0 * v) if r % 2 == 0 else (0 * v, v)
        if lost and r == 3:
            q = np.where(v <= 0.95, 0.5 * v, q)
            qb = np.where(v <= 0.95, 0.5 * v, qb)
        cols += [q, qb]
    folder = os.path.join(HERE, case)
    os.makedirs(folder, exist_ok=True)
    out = []
    for c in cols:
        out += [v, c]
    np.savetxt(os.path.join(folder, "model_ret_dc.txt"), np.column_stack(out), fmt="%.9e")
    t = grid(2000.0, 10.0)
    ivddl = np.where(t >= 1500.0, -8e-9, -100e-9)
    iso = const(t, VDD) if awake else step_down(t, 30.0)
    w = [ivddl, step_up(t, 30.0), step_up(t, 29.0), iso]
    write(case, "model_ret_tran.txt", t, w)


def read(case, q0=92.50, q15=92.40, wrong=False, ready=True):
    t = grid(102.0, start=85.0)
    names = {}
    names["vdd"] = const(t, VDD)
    names["clk"] = step_up(t, 90.05)
    names["ready"] = const(t, VDD if ready else 0.0)
    names["vddp"] = const(t, VDD)
    names["sae"] = step_up(t, 91.90)
    names["wlen"] = step_up(t, 91.10)
    names["strobe"] = step_up(t, 90.90)
    names["gls"] = step_up(t, 91.00)
    names["wl15"] = step_up(t, 91.40)
    names["bl0"] = const(t, VDD)
    names["blb0"] = pwl(t, [(85.0, VDD), (91.40, VDD), (93.40, VDD - 1.0), (102.0, VDD - 1.0)])
    names["bl15"] = const(t, VDD)
    names["blb15"] = pwl(t, [(85.0, VDD), (91.40, VDD), (93.90, VDD - 1.0), (102.0, VDD - 1.0)])
    names["so0"] = step_up(t, 92.20)
    names["so15"] = step_up(t, 92.30)
    names["q0"] = step_up(t, q0)
    names["q15"] = const(t, 0.0) if wrong else step_up(t, q15)
    order = ["vdd", "clk", "ready", "vddp", "sae", "wlen", "strobe", "gls", "wl15",
             "bl0", "blb0", "bl15", "blb15", "so0", "so15", "q0", "q15"]
    write(case, "model_read_wave.txt", t, [names[n] for n in order])


def main():
    ctl("ctl_nominal")
    ctl("ctl_swapped", t_wl=10.85, t_sae=10.35)
    ctl("ctl_no_sae", sae=False)
    sense("sense_nominal")
    sense("sense_closed", t_dip=3.10)
    bitline("bitline_nominal")
    bitline("bitline_flipped", flipped=True)
    bitline("bitline_sign", sign=True)
    vddp("vddp_nominal")
    vddp("vddp_short", top=1.0)
    ret("ret_nominal")
    ret("ret_twice", twice=True)
    ret("ret_lost", lost=True)
    ret("ret_awake", awake=True)
    read("read_nominal")
    read("read_swapped", q0=92.40, q15=92.50)
    read("read_wrong", wrong=True)
    read("read_not_ready", ready=False)
    os.makedirs(os.path.join(HERE, "garbled"), exist_ok=True)
    with open(os.path.join(HERE, "garbled", "model_ctl_wave.txt"), "w") as f:
        f.write("0 1.2 0 0\n1e-9 1.2 oops 0\n")
    os.makedirs(os.path.join(HERE, "short"), exist_ok=True)
    with open(os.path.join(HERE, "short", "model_ctl_wave.txt"), "w") as f:
        f.write("".join(f"{i}e-10 1.2 {i}e-10 0\n" for i in range(20)))


if __name__ == "__main__":
    main()
