#!/usr/bin/env python3
"""Write the cases of tests/test_dr_check.py (run once; output committed beside it).

deck.sp expects two reads (edge 50 ns word 0 = 0xFFFF, edge 70 ns word 1 = 0x00FF) and READY
high at 45 ns, low at 92 ns. The runs (dr.txt, 1 ns grid, VDD 1.2 V; READY rises at 30 ns and
falls at 90 ns; word 0's Q from 55 to 75 ns, word 1's from 75 ns):
  ok/          both right: 32 bits
  bad/         word 0 reads 0x0000 (a reset wrote it): 16 bits
  midlevel/    Q5 of word 1 sits at 0.6 V: 31 bits
  late/        Q shows each word one cycle late (word 0 from 75 ns): 8 bits (the first sample sees
               0x0000 for 0xFFFF, the second 0xFFFF for 0x00FF)
  noready/     READY falls at 65 ns, before the second read's edge: that read does not count: 16 bits
               (and the level at 92 ns holds)
  garbled/     dr.txt with a row one column short: refused
deck_level.sp: as deck.sp, with READY expected low at 60 ns (it is high): refused.
deck_garbled.sp: an expect line with a word number out of range: refused.
"""
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
VDD = 1.2
EXPECT = "* expect: 50 69.5 0 65535\n* expect: 70 89.5 1 255\n"
with open(os.path.join(HERE, "deck.sp"), "w") as f:
    f.write("* test deck\n" + EXPECT + "* level: ready 45 1\n* level: ready 92 0\n.end\n")
with open(os.path.join(HERE, "deck_level.sp"), "w") as f:
    f.write("* test deck\n" + EXPECT + "* level: ready 60 0\n.end\n")
with open(os.path.join(HERE, "deck_garbled.sp"), "w") as f:
    f.write("* test deck\n* expect: 50 69.5 16 65535\n.end\n")


def write(folder, w0=0xFFFF, w1=0x00FF, t0=55.0, ready_fall=90.0, mid=None, short_row=False):
    t = np.arange(0.0, 100.0, 1.0)
    clk = np.where((t % 20.0) >= 10.0, 0.0, VDD)
    ready = np.where((t >= 30.0) & (t < ready_fall), VDD, 0.0)
    q = np.zeros((16, t.size))
    for b in range(16):
        q[b, (t >= t0) & (t < t0 + 20.0)] = VDD * ((w0 >> b) & 1)
        q[b, t >= t0 + 20.0] = VDD * ((w1 >> b) & 1)
    if mid is not None:
        q[mid, t >= 75.0] = 0.5 * VDD
    os.makedirs(os.path.join(HERE, folder), exist_ok=True)
    with open(os.path.join(HERE, folder, "dr.txt"), "w") as f:
        f.write("time clk ready " + " ".join(f"q{b}" for b in range(16)) + "\n")
        for i in range(t.size):
            row = [t[i] * 1e-9, clk[i], ready[i]] + list(q[:, i])
            if short_row and i == 40:
                row = row[:-1]
            f.write(" ".join(f"{x:.6e}" for x in row) + "\n")


write("ok")
write("bad", w0=0x0000)
write("midlevel", mid=5)
write("late", t0=75.0)
write("noready", ready_fall=65.0)
write("garbled", short_row=True)
