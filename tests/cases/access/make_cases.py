"""Types out the access measurement's test cases (run from the project's root):

    python3 tests/cases/access/make_cases.py

Each case is a folder with access_wave.txt (the wrdata layout of benches/measure_access.py: a time
column before each vector) and sigma_offset_mv.txt. Waveforms are piecewise linear with breakpoints
on a 0.5 ns grid, so that linear interpolation gives the crossings exactly:
- CLK rises from 0 to VDD over 129.5..130.5 ns and 169.5..170.5 ns: 50 % at 130.0 and 170.0 ns
  (the two reads of benches/access.sp; CLK also rises every 20 ns in between).
- nominal: Q15 (and all Q) rise through 50 % at 132.0 ns and fall through 50 % at 172.5 ns
  (t_access_1 = 2.0 ns, t_access_0 = 2.5 ns); BLB falls 0.1 V/ns from 131.0 ns, SAE rises through
  50 % at 132.0 ns (split 100 mV), and 40 ns later BL falls the same way (split 100 mV at 172.0 ns);
  VDDP dips 40 mV at 135 ns, 100 mV at 50 ns and 100 mV at 192 ns (both outside the accesses,
  90..190 ns); sigma 10 mV.
- read1_slower: as nominal but Q rises at 133.0 ns (t_access_1 = 3.0 > t_access_0 = 2.5) and BLB
  falls 0.08 V/ns (split_1 = 80 < split_0 = 100 mV).
- split0_smaller: as nominal but BL falls 0.05 V/ns (split_0 = 50 < split_1 = 100 mV).
- late_droop: as nominal with a 70 mV VDDP dip at 185 ns, in the last access's cycle.
- glitch: as nominal but Q15 first rises at 130.75, falls at 131.25 and rises again at 132.0 ns.
- wrong_value: Q15 stays 0 in the read of word 0.
- garbled: a table with text in it; short: a table with too few columns; no_sigma: no sigma file.
"""
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
VDD = 1.2
T = np.arange(0.0, 195.0 + 1e-9, 0.5)  # ns
NAMES = ["vdd", "clk", "ready", "vddp", "sae", "bl", "blb"] + [f"q{i}" for i in range(16)]


def pwl(points):
    """Piecewise linear through (ns, V) points, constant outside."""
    x, y = zip(*points)
    return np.interp(T, x, y)


def base(q_rise=132.0, q_fall=172.5, glitch=False, q15_stuck0=False, blb_rate=0.1, bl_rate=0.1,
         late_dip=0.0):
    w = {}
    w["vdd"] = np.full_like(T, VDD)
    clk = []
    for k in range(10):
        r = 10.0 + 20.0 * k
        clk += [(r - 0.5, 0.0), (r + 0.5, VDD), (r + 9.5, VDD), (r + 10.5, 0.0)]
    w["clk"] = pwl(clk)
    w["ready"] = pwl([(70.0, 0.0), (71.0, VDD)])
    w["vddp"] = VDD - pwl([(49.5, 0), (50.0, 0.1), (50.5, 0), (134.5, 0), (135.0, 0.04), (135.5, 0),
                           (184.5, 0), (185.0, late_dip), (185.5, 0), (191.5, 0), (192.0, 0.1),
                           (192.5, 0)])
    w["sae"] = pwl([(131.5, 0), (132.5, VDD), (139.5, VDD), (140.5, 0), (171.5, 0), (172.5, VDD),
                    (179.5, VDD), (180.5, 0)])
    w["blb"] = pwl([(131.0, VDD), (136.0, VDD - 5 * blb_rate), (141.0, VDD - 10 * blb_rate), (141.5, VDD)])
    w["bl"] = pwl([(171.0, VDD), (176.0, VDD - 5 * bl_rate), (181.0, VDD - 10 * bl_rate), (181.5, VDD)])
    q = pwl([(q_rise - 0.5, 0), (q_rise + 0.5, VDD), (q_fall - 0.5, VDD), (q_fall + 0.5, 0)])
    for i in range(16):
        w[f"q{i}"] = q
    if glitch:
        w["q15"] = pwl([(130.5, 0), (131.0, VDD), (131.5, 0), (131.5, 0), (q_rise - 0.5, 0),
                        (q_rise + 0.5, VDD), (q_fall - 0.5, VDD), (q_fall + 0.5, 0)])
    if q15_stuck0:
        w["q15"] = np.zeros_like(T)
    return w


def write_case(name, w, sigma="10.0", ncols=None):
    d = os.path.join(HERE, name)
    os.makedirs(d, exist_ok=True)
    cols = []
    for n in NAMES:
        cols += [T * 1e-9, w[n]]
    data = np.column_stack(cols)
    if ncols is not None:
        data = data[:, :ncols]
    np.savetxt(os.path.join(d, "access_wave.txt"), data, fmt="%.9g")
    sp = os.path.join(d, "sigma_offset_mv.txt")
    if sigma is None:
        if os.path.exists(sp):
            os.remove(sp)
    else:
        with open(sp, "w") as f:
            f.write(sigma + "\n")


if __name__ == "__main__":
    write_case("nominal", base())
    write_case("read1_slower", base(q_rise=133.0, blb_rate=0.08))
    write_case("split0_smaller", base(bl_rate=0.05))
    write_case("late_droop", base(late_dip=0.07))
    write_case("glitch", base(glitch=True))
    write_case("wrong_value", base(q15_stuck0=True))
    write_case("short", base(), ncols=20)
    write_case("no_sigma", base(), sigma=None)
    d = os.path.join(HERE, "garbled")
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, "access_wave.txt"), "w") as f:
        f.write("0 1.2 0 0\nnot a number here\n")
    with open(os.path.join(d, "sigma_offset_mv.txt"), "w") as f:
        f.write("10.0\n")
