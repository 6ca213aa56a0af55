#!/usr/bin/env python3
"""Write the synthetic waveform cases of tests/test_macro_check.py (run once; its output is
committed beside it). Each case is one file, mf.txt, as the bench writes it: phase 1 from 0 to
P1_STOP, then phase 2 from P2_T0 (times below are counted from there). Signals are on a 5 ns
grid aligned with the bench's clock, so that every sample the measurement takes falls where the
signal is constant and the answers are exact: VDD = 1.2 V; PD falls between 200 and 205 ns
(50% at 202.5 ns); READY rises between 245 and 250 ns (50% at 247.5 ns): t_wake_ns = 45.
At P2_T0 VDDA is 0.8 V and VDDP 0.3 V (1.2 V both in phase 1): vret_mv = 800,
vddp_ret_mv = 300. The highest word line inside the wake window
is WL3 at 100 mV (WL7 reaches 900 mV only during the reads, outside the window). The supply
current (VVDD's branch current, negative while it supplies) peaks in the wake window at 0.3 mA
(t = 220 ns) against 2 mA during the reads (t = 300 ns) and a 1 mA charge the other way
(t = 225 ns, positive branch current): i_wake_peak_ma = 0.3."""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "..", "benches"))
import macro_sched as S  # noqa: E402

VDD = 1.2


def phase(ph, flips=(), mid=(), ready_low_reads=()):
    stop = S.P1_STOP if ph == 1 else S.P2_STOP
    t = np.arange(0.0, stop + 5.0, 5.0)
    cols = {"clk": np.zeros_like(t), "pd": np.zeros_like(t), "ready": np.zeros_like(t)}
    first = S.P1_FIRST_EDGE if ph == 1 else S.P2_FIRST_EDGE
    cols["clk"][((t - first) % 20.0 < 10.0) & (t >= first)] = VDD
    if ph == 1:
        cols["ready"][t >= 70.0] = VDD
    else:
        cols["pd"][t <= 200.0] = VDD
        cols["ready"][t >= 250.0] = VDD
    q = np.zeros((16, t.size))
    reads = [r for r in S.reads() if r[0] == ph]
    for n, (_, edge, _, _, data) in enumerate(reads):
        on = t >= edge + 5.0
        for b in range(16):
            v = VDD * ((data >> b) & 1)
            if (n, b) in flips:
                v = VDD - v
            if (n, b) in mid:
                v = VDD / 2
            q[b, on] = v
        if n in ready_low_reads:  # READY low around this read's edge
            cols["ready"][(t >= edge - 5.0) & (t <= edge)] = 0.0
    names = ["time", "clk", "pd", "ready"] + [f"q{b}" for b in range(16)]
    t_abs = t if ph == 1 else t + S.P2_T0
    data = [t_abs * 1e-9, cols["clk"], cols["pd"], cols["ready"]] + list(q)
    wl = np.zeros((16, t.size))
    i = np.full(t.size, -20e-6)
    vdda = np.full(t.size, VDD)
    vddp = np.full(t.size, VDD)
    if ph == 2:
        vdda[t < 200.0] = 0.8
        vddp[t < 200.0] = 0.3
        wl[3, t == 230.0] = 0.1
        wl[7, t == 300.0] = 0.9
        i[t == 220.0] = -0.3e-3
        i[t == 225.0] = 1e-3
        i[t == 300.0] = -2e-3
    names += [f"xdut.wl{r}" for r in range(16)] + ["vvdd#branch", "xdut.vdda", "xdut.vddp"]
    data += list(wl) + [i, vdda, vddp]
    return names, np.array(data).T


def write(folder, parts, drop_last_column=False):
    """One mf.txt from phase parts [(names, rows)], phase 1 first."""
    os.makedirs(folder, exist_ok=True)
    names = parts[0][0]
    with open(os.path.join(folder, "mf.txt"), "w") as f:
        f.write(" ".join(names) + "\n")
        for _, arr in parts:
            for row in arr:
                row = row[:-1] if drop_last_column else row
                f.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def main():
    write(os.path.join(HERE, "good"), [phase(1), phase(2)])
    # 3 bits flipped in the first read, 2 in the second, one Q at mid-level: 512 - 6 = 506
    write(os.path.join(HERE, "errors"), [phase(1, flips={(0, 0), (5, 15), (15, 7)}),
                                         phase(2, flips={(2, 3), (9, 9)}, mid={(12, 1)})])
    # READY low before the fourth read of phase 2: its 16 bits are not read back: 496
    write(os.path.join(HERE, "not_ready"), [phase(1), phase(2, ready_low_reads={3})])
    # garbled: a column missing on every data row
    write(os.path.join(HERE, "garbled"), [phase(1), phase(2)], drop_last_column=True)
    # short: the run stopped during the settling (phase 2 never written)
    write(os.path.join(HERE, "short"), [phase(1)])
    # missing: the folder "missing" is not written at all (no mf.txt)


if __name__ == "__main__":
    main()
