#!/usr/bin/env python3
"""Types out the synthetic sign-off out folder of tests/test_plots.py (run once from the project's
root; its output is committed beside it):

    python3 tests/cases/plots/make_cases.py

run/ is laid out as `signoff run` leaves it: spec/values.csv and the run folders
spec/BENCH/CONDITION/ with the benches' own files. Its known answers:
- access (1.08 V, -40 and 125 C at the five corners): the worst read is BASE[corner] ns (+0.15 ns
  at 125 C); at -40 C it is the first of the six reads (reset_1), at 125 C the last (wake_1); the
  other five are 0.05 to 0.25 ns shorter. values.csv's access_time holds the same worst.
- read margin: mean - 4 sigma is smallest at fs_hot (100 - 4 x 6 = 76 mV); ff_hot has the
  smallest mean and would be the worst at 2 sigma (90 - 4 x 2 = 82, 90 - 2 x 2 = 86 against 88),
  sf_cold at 8 sigma (200 - 4 x 28 = 88, 200 - 8 x 28 = -24); at fs_hot sample 2 has the smaller
  margin (95 against 105).
- hold margin: mean - 4 sigma smallest at ss_cold (300 - 4 x 40 = 140 mV); ff_hot has the smallest
  mean and would be the worst at 2 sigma (230 - 4 x 9 = 194; 212 against 220); at ss_cold sample 1
  has the smaller margin (260 against 340).
- butterflies: in every file the scale columns (1st and 3rd) run 10, 11, ...; Q (2nd) and QB (4th)
  differ by file: curve A of the worst read sample has Q = 0, 0.2, ... 1.0 and QB = 1.08 falling by
  0.1 a point; curve B has Q = 0.5 + 0.01 i.
- retention VDDA (hold run.log, vret_mv): VRET[corner] and VRET[corner] + 20 mV for samples 1, 2.
- retention current: 18 nA at tt, 4755 nA at ff_hot.
- wake-up: wake_up is longest at ss_cold (45.0 ns; 44.0 to 44.8 elsewhere); ss_cold's mf.txt has
  PD falling 1.08 to 0 V between 200 and 205 ns of phase 2 (50 % at 202.5 ns), READY rising
  between 245 and 250 ns (47.5 ns after), so the plot's window starts 20 ns before PD's fall,
  at P2_T0 + 182.5 ns.
garbled/ holds single broken files that the tests put in place of good ones.
"""
import os
import shutil
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(HERE)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import gen_access  # noqa: E402
import macro_sched as MS  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
BASE = {"tt": 2.4, "ss_cold": 3.0, "ff_hot": 2.0, "sf_cold": 2.45, "fs_hot": 2.5}
RNM = {"tt": (140, 10), "ss_cold": (170, 10), "ff_hot": (90, 2), "sf_cold": (200, 28), "fs_hot": (100, 6)}
RNM_SAMPLES = {"fs_hot": (105.0, 95.0)}
HNM = {"tt": (350, 8), "ss_cold": (300, 40), "ff_hot": (230, 9), "sf_cold": (320, 8), "fs_hot": (260, 9)}
HNM_SAMPLES = {"ss_cold": (260.0, 340.0)}
VRET = {"tt": 900.0, "ss_cold": 950.0, "ff_hot": 800.0, "sf_cold": 880.0, "fs_hot": 820.0}
WAKE = {"tt": 44.5, "ss_cold": 45.0, "ff_hot": 44.0, "sf_cold": 44.8, "fs_hot": 44.2}
VDD = 1.08


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)


def butterfly(folder, first):
    i = np.arange(6)
    scale = 10.0 + i
    if first:
        a = (0.2 * i, 1.08 - 0.1 * i)
        b = (0.5 + 0.01 * i, 0.2 * i)
    else:
        a = (0.1 * i, 1.0 - 0.1 * i)
        b = (0.3 + 0.01 * i, 0.15 * i)
    for name, (q, qb) in (("butterfly_a.txt", a), ("butterfly_b.txt", b)):
        write(os.path.join(folder, name),
              "".join(f" {s:.10e}  {x:.10e}  {s:.10e}  {y:.10e} \n" for s, x, y in zip(scale, q, qb)))


def main():
    run = os.path.join(HERE, "run")
    shutil.rmtree(run, ignore_errors=True)
    spec = os.path.join(run, "spec")
    rows = ["row,where,value,unit,netlist"]
    reads = [r[0] for r in gen_access.READS]
    for c in CORNERS:
        for temp in (-40, 125):
            worst = BASE[c] + (0.15 if temp == 125 else 0.0)
            slot = 0 if temp == -40 else len(reads) - 1
            t = [worst - 0.05 * (1 + abs(k - slot)) if k != slot else worst for k in range(len(reads))]
            lines = [f"t_access_{r}_ns = {v:.4f}" for r, v in zip(reads, t)]
            lines += [f"t_access_ns = {worst:.4f}", "split_mv = 400.0000"]
            write(os.path.join(spec, "access", f"{c}_temp_{temp}_vdd_1.08", "post.log"), "\n".join(lines) + "\n")
            rows.append(f"access_time,{c} temp={temp} vdd=1.08,{worst},ns,configured")
    for prefix, bench, table, samples, fig in (("rnm", "read_margin", RNM, RNM_SAMPLES, "rnm_mv"),
                                               ("hnm", "hold_margin", HNM, HNM_SAMPLES, "hnm_mv")):
        for c in CORNERS:
            mean, sigma = table[c]
            rows.append(f'{prefix}_mean_{c},"{c} vdd=1.08, mean of 2 samples",{mean},mV,configured')
            rows.append(f'{prefix}_sigma_{c},"{c} vdd=1.08, sigma of 2 samples",{sigma},mV,configured')
            margins = samples.get(c, (mean - sigma, mean + sigma))
            worst = int(np.argmin(margins)) + 1
            for s in (1, 2):
                folder = os.path.join(spec, bench, f"{c}_vdd_1.08_sample_{s}")
                write(os.path.join(folder, "post.log"), f"{fig} = {margins[s - 1]:.3f}\n")
                butterfly(folder, s == worst)
                if bench == "hold_margin":
                    write(os.path.join(folder, "run.log"),
                          "Note: no compatibility mode selected!\n\nDoing analysis at TEMP = -40.000000\n"
                          f"vret_mv = {VRET[c] + 20.0 * (s - 1):.10e}\n")
    rows.append("retention_current,tt,18.0,nA,configured")
    rows.append("retention_current_hot,ff_hot,4755.0,nA,configured")
    for c in CORNERS:
        rows.append(f"wake_up,{c},{WAKE[c]},ns,configured")
    write(os.path.join(spec, "values.csv"), "\n".join(rows) + "\n")
    # the function bench at ss_cold: a few points of phase 1, then phase 2 on a 1 ns grid
    t2 = np.arange(0.0, 300.0 + 0.5, 1.0)
    pd = np.interp(t2, [200.0, 205.0], [VDD, 0.0])
    ready = np.interp(t2, [245.0, 250.0], [0.0, VDD])
    clk = np.where((t2 >= MS.P2_FIRST_EDGE) & ((t2 - MS.P2_FIRST_EDGE) % MS.PERIOD < MS.HIGH), VDD, 0.0)
    vdda = np.interp(t2, [200.0, 230.0], [0.8, VDD])
    vddp = np.interp(t2, [200.0, 260.0], [0.3, VDD])
    head = "time clk pd ready xdut.vdda xdut.vddp\n"
    body = "".join(f"{t * 1e-9:.12e} 0 0 0 {VDD} {VDD}\n" for t in (0.0, 100.0, 1000.0))
    body += "".join(f"{(MS.P2_T0 + t) * 1e-9:.15e} {a} {b} {c} {d} {e}\n"
                    for t, a, b, c, d, e in zip(t2, clk, pd, ready, vdda, vddp))
    write(os.path.join(spec, "macro_function", "ss_cold", "mf.txt"), head + body)
    # broken files
    g = os.path.join(HERE, "garbled")
    write(os.path.join(g, "post.log"), "t_access_reset_1_ns = 2.4000\nTraceback (most recent call last):\n")
    write(os.path.join(g, "values.csv"), "row,where,value,unit,netlist\naccess_time,tt temp=-40 vdd=1.08,fast,ns,configured\n")
    write(os.path.join(g, "mf.txt"), head + "0 0 0 0 1.08 1.08\n1e-9 0 0 zero 1.08 1.08\n")
    write(os.path.join(g, "butterfly_a.txt"), " 1.0 0.0 1.0\n 2.0 0.1 2.0\n")
    write(os.path.join(g, "run.log"), "vret_mv = nan-ish\n")


if __name__ == "__main__":
    main()
