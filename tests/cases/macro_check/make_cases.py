#!/usr/bin/env python3
"""Write the synthetic waveform cases of tests/test_macro_check.py (run once; its output is
committed beside it). Signals are on a 5 ns grid aligned with the bench's clock, so that
every sample the measurement takes falls where the signal is constant and the answers are
exact: VDD = 1.2 V; PD falls between 200 and 205 ns (50% at 202.5 ns); READY rises between
245 and 250 ns (50% at 247.5 ns): t_wake_ns = 45. The highest word line inside the wake window
is WL3 at 100 mV (WL7 reaches 900 mV only during the reads, outside the window)."""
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
    data = [t * 1e-9, cols["clk"], cols["pd"], cols["ready"]] + list(q)
    if ph == 2:
        wl = np.zeros((16, t.size))
        wl[3, t == 230.0] = 0.1
        wl[7, t == 300.0] = 0.9
        names += [f"xdut.wl{r}" for r in range(16)]
        data += list(wl)
    return names, np.array(data).T


def write(folder, ph, names, arr):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, f"p{ph}.txt"), "w") as f:
        f.write(" ".join(names) + "\n")
        for row in arr:
            f.write(" ".join(f"{x:.6e}" for x in row) + "\n")


def main():
    write(os.path.join(HERE, "good"), 1, *phase(1))
    write(os.path.join(HERE, "good"), 2, *phase(2))
    # 3 bits flipped in the first read, 2 in the second, one Q at mid-level: 512 - 6 = 506
    write(os.path.join(HERE, "errors"), 1, *phase(1, flips={(0, 0), (5, 15), (15, 7)}))
    write(os.path.join(HERE, "errors"), 2, *phase(2, flips={(2, 3), (9, 9)}, mid={(12, 1)}))
    # READY low before the fourth read of phase 2: its 16 bits are not read back: 496
    write(os.path.join(HERE, "not_ready"), 1, *phase(1))
    write(os.path.join(HERE, "not_ready"), 2, *phase(2, ready_low_reads={3}))
    # garbled: phase 2 with a column missing on every data row
    names, arr = phase(2)
    write(os.path.join(HERE, "garbled"), 1, *phase(1))
    os.makedirs(os.path.join(HERE, "garbled"), exist_ok=True)
    with open(os.path.join(HERE, "garbled", "p2.txt"), "w") as f:
        f.write(" ".join(names) + "\n")
        for row in arr:
            f.write(" ".join(f"{x:.6e}" for x in row[:-1]) + "\n")
    # missing: phase 2 was never written
    write(os.path.join(HERE, "missing"), 1, *phase(1))


if __name__ == "__main__":
    main()
