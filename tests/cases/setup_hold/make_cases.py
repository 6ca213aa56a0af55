#!/usr/bin/env python3
"""Write the waveform files of tests/test_setup_hold.py (run once; output committed beside it).

Each is a small file in the format that ngspice's wrdata writes with wr_singlescale and
wr_vecnames (a header line of vector names, then one row of numbers a time point), with the three
columns time, v(clk), v(q):
  good.txt       CLK rises from 0 to 1.2 V between 10.00 and 10.10 ns (50 % at 10.05 ns); Q falls
                 from 1.2 to 0 V between 10.30 and 10.50 ns (50 % at 10.40 ns); 20 ns long
  garbled.txt    good.txt with one value that is not a number
  columns.txt    good.txt with v(q) named v(qb)
  short_row.txt  good.txt with a row that lacks its last value
  backwards.txt  good.txt with two time points swapped
  empty.txt      the header line alone
"""
import os

HERE = os.path.dirname(os.path.abspath(__file__))
HEAD = " time v(clk) v(q)\n"
ROWS = [(0.0, 0.0, 1.2), (10.0e-9, 0.0, 1.2), (10.1e-9, 1.2, 1.2), (10.3e-9, 1.2, 1.2),
        (10.5e-9, 1.2, 0.0), (20.0e-9, 1.2, 0.0)]


def row(r):
    return " " + " ".join(f"{x:.6e}" for x in r) + "\n"


def write(name, text):
    with open(os.path.join(HERE, name), "w") as f:
        f.write(text)


good = [row(r) for r in ROWS]
write("good.txt", HEAD + "".join(good))
write("garbled.txt", HEAD + "".join(good[:3]) + good[3].replace("1.200000e+00", "1.2x", 1)
      + "".join(good[4:]))
write("columns.txt", HEAD.replace("v(q)", "v(qb)") + "".join(good))
write("short_row.txt", HEAD + "".join(good[:2]) + good[2].rsplit(" ", 1)[0] + "\n"
      + "".join(good[3:]))
write("backwards.txt", HEAD + "".join(good[:2]) + good[3] + good[2] + "".join(good[4:]))
write("empty.txt", HEAD)
