"""Types out the measurement test cases of this folder (wrdata-style tables, known answers).

    python3 tests/cases/sizing/make_cases.py

Butterflies of ideal step inverters: curve A (Q forced) has QB = VDD below Q = a and 0 above;
curve B (QB forced) has Q = VDD below QB = b and 0 above. The upper-left lobe is the rectangle
Q in [0, a], QB in [b, VDD], so its largest square has side min(a, VDD - b); the lower-right lobe
is Q in [a, VDD], QB in [0, b], side min(VDD - a, b).
Write sweeps: the written node holds VDD until the bitline passes the trip voltage, then 0.
"""
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))


def step(x, at, vdd, width=1e-4):
    return vdd * np.clip((at + width / 2 - x) / width, 0.0, 1.0)


def butterfly(folder, vdd, a, b, step_v=0.005):
    os.makedirs(os.path.join(HERE, folder), exist_ok=True)
    s = np.round(np.arange(0.0, vdd + step_v / 2, step_v), 9)
    qb_a = step(s, a, vdd)
    q_b = step(s, b, vdd)
    with open(os.path.join(HERE, folder, "butterfly_a.txt"), "w") as fh:
        for x, y in zip(s, qb_a):
            fh.write(f" {x:.8e}  {x:.8e}  {x:.8e}  {y:.8e} \n")
    with open(os.path.join(HERE, folder, "butterfly_b.txt"), "w") as fh:
        for y, x in zip(s, q_b):
            fh.write(f" {y:.8e}  {x:.8e}  {y:.8e}  {y:.8e} \n")


def write_sweep(folder, vdd, trip_bl, trip_blb, step_t=0.001, flips=True):
    os.makedirs(os.path.join(HERE, folder), exist_ok=True)
    t = np.round(np.arange(0.0, 3.0 + step_t / 2, step_t), 9)
    bl = np.interp(t, [0, 1, 2, 3], [vdd, 0, vdd, vdd])
    blb = np.interp(t, [0, 1, 2, 3], [vdd, vdd, vdd, 0])
    q = np.where(t <= 1, np.where(bl > trip_bl, vdd, 0.0), 0.0)
    # third phase: QB holds 1 until BLB passes its trip, then Q returns to 1
    q = np.where(t >= 2, np.where(blb > trip_blb, 0.0, vdd), q)
    if not flips:
        q = np.where(t <= 1, vdd, q)
    q = np.where((t > 1) & (t < 2), 0.0 if flips else vdd, q)
    qb = vdd - q
    with open(os.path.join(HERE, folder, "trip.txt"), "w") as fh:
        for row in zip(t, bl, t, blb, t, q, t, qb):
            fh.write(" " + "  ".join(f"{v:.8e}" for v in row) + " \n")


def posy_cases():
    """Samples of a known posynomial (template terms, scale 1) and of a signomial, x in [1, 3]^3.
    Known: y = 1.5 + 0.5 x3 + 2 x1^0.5 x2^-0.5 + 0.25 x2^-1.
    Signomial: y = 3 + x1 - 0.9 x2 (a negative term no posynomial can follow)."""
    rng = np.random.default_rng(7)
    for name, n in (("fit", 60), ("verify", 20)):
        x = np.exp(rng.uniform(0.0, np.log(3.0), size=(n, 3)))
        known = 1.5 + 0.5 * x[:, 2] + 2.0 * x[:, 0] ** 0.5 * x[:, 1] ** -0.5 + 0.25 / x[:, 1]
        sig = 3.0 + x[:, 0] - 0.9 * x[:, 1]
        for tag, y in (("known", known), ("signomial", sig)):
            with open(os.path.join(HERE, f"posy_{tag}_{name}.csv"), "w") as fh:
                fh.write("x1,x2,x3,y\n")
                for r, v in zip(x, y):
                    fh.write(",".join(f"{a:.12g}" for a in r) + f",{v:.12g}\n")


def sample_files():
    """Sample CSVs for the reader: one good, one empty, one garbled, one with a wrong header."""
    head = "set,index,wpu,lpu,wpd,lpd,wpg,lpg,corner,rnm_mv,wm_mv,hnm_mv,vret_mv,iread_ua\n"
    with open(os.path.join(HERE, "samples_good.csv"), "w") as fh:
        fh.write(head)
        fh.write("fit,0,0.15,0.13,0.4,0.13,0.26,0.13,fs_hot,168.15,413.88,295.13,781.12,48.81\n")
        fh.write("verify,0,0.2,0.15,0.3,0.15,0.2,0.15,fs_hot,150.0,400.0,290.0,780.0,40.0\n")
        fh.write("fit,0,0.15,0.13,0.4,0.13,0.26,0.13,ss_hot,,,,,30.5\n")
    open(os.path.join(HERE, "samples_empty.csv"), "w").close()
    with open(os.path.join(HERE, "samples_garbled.csv"), "w") as fh:
        fh.write(head)
        fh.write("fit,0,0.15,0.13,0.4,0.13,0.26,0.13,fs_hot,168.15,4l3.88,295.13,781.12,48.81\n")
    with open(os.path.join(HERE, "samples_header.csv"), "w") as fh:
        fh.write("a,b,c\n1,2,3\n")


def main():
    posy_cases()
    sample_files()
    butterfly("butterfly_ul_small", 1.0, 0.4, 0.5)   # lobes 0.4 (upper-left), 0.5
    butterfly("butterfly_lr_small", 1.0, 0.6, 0.5)   # lobes 0.5, 0.4 (lower-right)
    butterfly("butterfly_1v2", 1.2, 0.5, 0.8)        # lobes min(0.5, 0.4) = 0.4, min(0.7, 0.8) = 0.7
    write_sweep("trip_bl_worse", 1.08, 0.25, 0.30)    # 250 mV, BL side worse
    write_sweep("trip_blb_worse", 1.08, 0.30, 0.25)   # 250 mV, BLB side worse
    write_sweep("trip_no_flip", 1.08, 0.25, 0.30, flips=False)
    os.makedirs(os.path.join(HERE, "garbled"), exist_ok=True)
    with open(os.path.join(HERE, "garbled", "butterfly_a.txt"), "w") as fh:
        fh.write(" 0.0 0.0 0.0 1.0\n 0.005 0.005 oops 1.0\n")
    with open(os.path.join(HERE, "garbled", "butterfly_b.txt"), "w") as fh:
        fh.write("")
    with open(os.path.join(HERE, "garbled", "trip.txt"), "w") as fh:
        fh.write(" 0 1.08 0 1.08 0 1.08\n")


if __name__ == "__main__":
    main()
