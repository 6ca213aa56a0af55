"""Types out the access measurement's test cases (run from the project's root):

    python3 tests/cases/access/make_cases.py

Each case is a folder with access_wave.txt in the wrdata layout of benches/measure_access.py (a
time column before each vector). The tests give the post step a two-read schedule, READS below,
and the droop window of edges 1 and 2. Waveforms are piecewise linear with breakpoints on a
0.25 ns grid, so that linear interpolation gives the crossings exactly. VDD = 1.2 V.
- CLK rises through 50 % at 10, 30, 50 and 70 ns; READY is high from 5 ns.
- read "a_1" (edge 1 at 30 ns, word 0, reads 1): WLEN at 31.0, WL0 at 31.5 (WLEN to WL 0.5 ns);
  BLB of column 15 falls 0.2 V/ns and of column 0 0.3 V/ns from 31.5 ns; SAE at 32.5 (CLK to SAE
  2.5 ns, far split 200 mV, near 300 mV; the far split reaches 90 mV at 31.95 ns, 0.55 ns before
  SAE); Q0 rises at 33.0, Q15 at 33.5 (t_access 3.5 ns, the far column the later); WL0 falls at
  33.5; STROBE falls at 40.0 with SO of both columns at 1.
- read "b_0" (edge 2 at 50 ns, word 15, reads 0): WLEN at 51.0, WL15 at 51.75 (0.75 ns); BL of
  column 15 falls 0.1 V/ns and of column 0 0.3 V/ns from 51.5 ns; SAE at 53.0 (3.0 ns, far split
  150 mV, near 450 mV, 90 mV at 52.4 ns, 0.6 ns before SAE); Q15 falls at 53.5, Q0 at 54.0
  (t_access 4.0 ns, the near column the later); STROBE falls at 60.0 with SO at 0.
  So read b is the worst in t_access, split, WLEN to WL and CLK to SAE, read a in need-to-SAE.
- swapped: the two reads' timings exchanged (read a the worst in all but need-to-SAE).
- writes (edge 0 at 10 ns, word 0; edge 3 at 70 ns, word 15): WE falls at 20.2 and WL0 at 20.0,
  PRE_N at 20.5 (gap 0.3 ns, WE the later); WL15 falls at 80.3 and WE at 80.0, PRE_N at 80.5
  (gap 0.2 ns, the word line the later), so write b is the worst; swapped: WL0 at 20.3 (gap 0.2,
  the word line the later) and WE at 80.2 (gap 0.3, WE the later);
  pre_early: PRE_N falls at 80.1 in write b (-0.2 ns); pre_stuck: PRE_N never falls there.
  PRE_N rises 0.5 ns after each CLK edge and falls 0.5 ns after CLK falls in the reads.
- the STROBE race (RD's fall to OPEN's rise), at edges 1 and 3 (the tests name both): RD falls at
  30.5 and OPEN rises at 31.0 (0.5 ns), RD falls at 70.5 and OPEN rises at 70.75 (0.25 ns), so
  edge 3 is the worst; swapped: 0.25 and 0.5 ns (edge 1 the worst); rd_late: RD falls at 71.0
  at edge 3, after OPEN (-0.25 ns); rd_stuck: RD does not fall at edge 3.
- VDDP dips 40 mV at 45 ns (inside the accesses, 29.5..61.5 ns) and 100 mV at 5 ns (outside).
- double_pulse: WL0 pulses again (up at 35.0, down at 36.0) in read a.
- so_early: SO15 falls to 0 at 38.0 ns in read a, before STROBE falls.
- wrong_value: Q15 stays 0 in read a. ready_low: READY stays low.
- garbled: text in the table; short: too few columns; absent: no table.
"""
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
VDD = 1.2
T = np.arange(0.0, 85.0 + 1e-9, 0.25)  # ns
NAMES = ["vdd", "clk", "ready", "vddp", "sae", "wlen", "strobe", "wl0", "wl15",
         "bl0", "blb0", "bl15", "blb15", "so0", "so15"] + [f"q{i}" for i in range(16)] + [
    "pre_n", "we", "rd", "open"]
READS = [("a_1", 1, 0, 1), ("b_0", 2, 15, 0)]
WRITES = [("wa", 0, 0), ("wb", 3, 15)]
RACES = [("r1", 1), ("r3", 3)]  # the STROBE race: edges where RD falls and OPEN rises


def pwl(points):
    x, y = zip(*points)
    return np.interp(T, x, y)


def rise(t50, width=0.5):
    return [(t50 - width / 2, 0.0), (t50 + width / 2, VDD)]


def fall(t50, width=0.5):
    return [(t50 - width / 2, VDD), (t50 + width / 2, 0.0)]


def base(swapped=False, double_pulse=False, so_early=False, stuck=False, ready_low=False,
         pre_early=False, pre_stuck=False, rd_late=False, rd_stuck=False):
    # per read: (wl 50 %, SAE 50 %, far rate V/ns, near rate, Q near, Q far)
    ra = (31.5, 32.5, 0.2, 0.3, 33.0, 33.5)
    rb = (51.75, 53.0, 0.1, 0.3, 54.0, 53.5)
    if swapped:  # read a gets b's figures, shifted by -20 ns, and b gets a's, shifted by +20 ns
        ra, rb = (rb[0] - 20, rb[1] - 20, rb[2], rb[3], rb[4] - 20, rb[5] - 20), \
                 (ra[0] + 20, ra[1] + 20, ra[2], ra[3], ra[4] + 20, ra[5] + 20)
    w = {"vdd": np.full_like(T, VDD)}
    clk = [(0, 0)]
    for r in (10.0, 30.0, 50.0, 70.0):
        clk += rise(r) + [(r + 9.75, VDD), (r + 10.25, 0.0)]
    w["clk"] = pwl(clk)
    w["ready"] = np.zeros_like(T) if ready_low else pwl([(4.5, 0.0), (5.0, VDD)])
    w["vddp"] = VDD - pwl([(4.5, 0), (5.0, 0.1), (5.5, 0), (44.5, 0), (45.0, 0.04), (45.5, 0)])
    w["wlen"] = pwl([(0, 0)] + rise(31.0) + fall(33.0) + rise(51.0) + fall(53.5))
    w["sae"] = pwl([(0, 0)] + rise(ra[1]) + fall(40.5) + rise(rb[1]) + fall(60.5))
    w["strobe"] = pwl([(0, 0)] + rise(ra[1] + 0.5) + fall(40.0) + rise(rb[1] + 0.5) + fall(60.0))
    # writes: (WL fall, WE fall) at edges 0 and 3; PRE_N falls 0.5 ns after CLK falls
    wa, wb = (20.0, 20.2), (80.3, 80.0)
    if swapped:
        wa, wb = (20.3, 20.0), (80.0, 80.2)
    pre_b = 80.1 if pre_early else 80.5
    w["we"] = pwl([(0, 0)] + rise(11.0) + fall(wa[1]) + rise(71.0) + fall(wb[1]))
    pre = [(0, 0)]
    for r in (10.0, 30.0, 50.0):
        pre += rise(r + 0.5) + fall(r + 10.5)
    pre += rise(70.5) + ([] if pre_stuck else fall(pre_b))
    w["pre_n"] = pwl(pre)
    wl0 = [(0, 0)] + rise(11.5) + fall(wa[0]) + rise(ra[0]) + fall(33.5)
    if double_pulse:
        wl0 += rise(35.0) + fall(36.0)
    w["wl0"] = pwl(wl0)
    w["wl15"] = pwl([(0, 0)] + rise(rb[0]) + fall(54.5) + rise(71.5) + fall(wb[0]))
    # read a: BLB falls (reads 1); read b: BL falls (reads 0); restored in CLK low
    for c, ka in ((15, 2), (0, 3)):
        w[f"blb{c}"] = pwl([(31.5, VDD), (36.5, VDD - 5 * ra[ka]), (40.0, VDD - 5 * ra[ka]), (41.0, VDD)])
        w[f"bl{c}"] = pwl([(51.5, VDD), (56.5, VDD - 5 * rb[ka]), (60.0, VDD - 5 * rb[ka]), (61.0, VDD)])
    so = [(0, 0)] + rise(ra[1] + 0.25) + fall(41.0)
    w["so0"] = pwl(so)
    w["so15"] = pwl([(0, 0)] + rise(ra[1] + 0.25) + fall(38.0)) if so_early else pwl(so)
    qn = pwl([(0, 0)] + rise(ra[4]) + fall(rb[4]))
    qf = pwl([(0, 0)] + rise(ra[5]) + fall(rb[5]))
    for i in range(16):
        w[f"q{i}"] = qf if i == 15 else qn
    if stuck:
        w["q15"] = np.zeros_like(T)
    # the STROBE race: (RD falls, OPEN rises) at edges 1 and 3; RD rises again 1 ns after CLK falls
    r1, r3 = (30.5, 31.0), (70.5, 70.75)
    if swapped:
        r1, r3 = (30.5, 30.75), (70.5, 71.0)
    if rd_late:
        r3 = (71.0, 70.75)
    rd = [(0, 0)] + rise(11.0) + fall(r1[0]) + rise(41.0) + ([] if rd_stuck else fall(r3[0]))
    w["rd"] = pwl(rd)
    w["open"] = pwl([(0, 0)] + rise(r1[1]) + fall(40.5) + rise(r3[1]) + fall(80.5))
    return w


def write_case(name, w, ncols=None):
    d = os.path.join(HERE, name)
    os.makedirs(d, exist_ok=True)
    cols = []
    for n in NAMES:
        cols += [T * 1e-9, w[n]]
    data = np.column_stack(cols)
    if ncols is not None:
        data = data[:, :ncols]
    np.savetxt(os.path.join(d, "access_wave.txt"), data, fmt="%.9g")


if __name__ == "__main__":
    write_case("nominal", base())
    write_case("swapped", base(swapped=True))
    write_case("double_pulse", base(double_pulse=True))
    write_case("so_early", base(so_early=True))
    write_case("wrong_value", base(stuck=True))
    write_case("ready_low", base(ready_low=True))
    write_case("pre_early", base(pre_early=True))
    write_case("pre_stuck", base(pre_stuck=True))
    write_case("rd_late", base(rd_late=True))
    write_case("rd_stuck", base(rd_stuck=True))
    write_case("short", base(), ncols=20)
    d = os.path.join(HERE, "garbled")
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, "access_wave.txt"), "w") as f:
        f.write("0 1.2 0 0\nnot a number here\n")
    os.makedirs(os.path.join(HERE, "absent"), exist_ok=True)
    with open(os.path.join(HERE, "absent", "README"), "w") as f:
        f.write("no access_wave.txt here: the post step must fail\n")
