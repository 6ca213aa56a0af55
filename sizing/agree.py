"""The sampler's figures against the margin benches' for the same sizes at one corner.

    python3 -m sizing.agree [CORNER] [--work FOLDER]      (default tt; from the project's root)

The sizes are those of the netlisted bitcell (build/xschem/bitcell.spice, from
xschem/bitcell.sch). Both sides run at the corner's nominal models (the kit's cornerMOSlv.lib
section without mismatch), its temperature and 1.08 V, with the same header (sizing.sample.header) plus the kit's capacitor
section and standard cells (as the sign-off configuration gives them):
  bench    benches/read_margin.sp, write_margin.sp, hold_margin.sp as they are (includes made
           absolute), each followed by its own post step (python3 -m sizing.butterfly rnm_mv,
           python3 -m sizing.trip wm_mv, python3 -m sizing.butterfly hnm_mv); vret_mv is the
           hold bench's printed DC retention VDDA
  sampler  sizing.sample.corner_jobs on the one design
Prints both figures and their difference; exits 1 when one differs by more than TOL_MV, or when
a run or a post step fails."""
import argparse
import os
import re
import shutil
import subprocess
import sys

import numpy as np

from . import doe, sample

TOL_MV = 2.0
BENCHES = (("read_margin", "rnm", ("sizing.butterfly", "rnm_mv")),
           ("write_margin", "wm", ("sizing.trip", "wm_mv")),
           ("hold_margin", "hnm", ("sizing.butterfly", "hnm_mv")))


# the kit's capacitor section at each corner (the array's wire loads; no part in a DC figure)
CAP = {"tt": "typ", "ss_cold": "wcs", "sf_cold": "wcs", "fs_hot": "wcs", "ff_hot": "bcs"}


class AgreeError(RuntimeError):
    pass


def netlist_sizes(text):
    """(wpu, lpu, wpd, lpd, wpg, lpg) in um from a bitcell netlist; both devices of a pair equal."""
    got = {}
    for line in text.splitlines():
        m = re.match(r"^XMP([UDG])([12])\s.*\bw=([0-9.]+)u\s+l=([0-9.]+)u", line, re.I)
        if m:
            got.setdefault(m.group(1).upper(), set()).add((float(m.group(3)), float(m.group(4))))
    x = []
    for k in "UDG":
        if len(got.get(k, ())) != 1:
            raise AgreeError(f"bitcell netlist: MP{k}1 and MP{k}2 missing or unequal: {got.get(k)}")
        x += list(next(iter(got[k])))
    return np.array(x)


def run_bench(name, corner, folder):
    """One margin bench at the corner's nominal models; returns (figure mV, vret mV or None)."""
    process, temp = sample.CORNERS[corner]
    deck = open(os.path.join(sample.ROOT, "benches", name + ".sp")).read()
    deck = deck.replace(".include ../", f".include {sample.ROOT}/")
    title, rest = deck.split("\n", 1)
    os.makedirs(folder, exist_ok=True)
    std = os.path.join(sample.KIT, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    cap = os.path.join(sample.KIT, "libs.tech", "ngspice", "models", "cornerCAP.lib")
    extra = f".lib {cap} cap_{CAP[corner]}\n.include {std}\n"
    sample._run(folder, "run", title + "\n" + sample.header(process, temp) + extra + rest)
    mod, fig = dict((b[0], b[2]) for b in BENCHES)[name]
    post = subprocess.run([sys.executable, "-m", mod, fig, folder], cwd=sample.ROOT,
                          capture_output=True, text=True)
    m = re.match(rf"^{fig} = (\S+)$", post.stdout.strip())
    if post.returncode != 0 or not m:
        raise AgreeError(f"{name}: post step failed: {post.stderr.strip()[:200]}")
    vret = None
    if name == "hold_margin":
        v = re.findall(r"^vret_mv\s*=\s*(\S+)", open(os.path.join(folder, "run.log")).read(), re.M)
        if len(v) != 1:
            raise AgreeError(f"{name}: vret_mv not printed once in run.log")
        vret = float(v[0])
    return float(m.group(1)), vret


def compare(corner, work):
    x = netlist_sizes(open(os.path.join(sample.ROOT, "build", "xschem", "bitcell.spice")).read())
    s = sample.corner_jobs(np.array([x]), corner, os.path.join(work, "sampler"))
    rows = []
    for name, key, _ in BENCHES:
        b, vret = run_bench(name, corner, os.path.join(work, "bench", corner, name))
        rows.append((key, b, float(s[key][0])))
        if vret is not None:
            rows.append(("vret", vret, float(s["vret"][0])))
    return x, rows


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("corner", nargs="?", default="tt", choices=sorted(sample.CORNERS))
    ap.add_argument("--work", default=os.path.join(sample.ROOT, "build", "sizing", "agree"))
    args = ap.parse_args(argv)
    try:
        x, rows = compare(args.corner, args.work)
    except (AgreeError, sample.SampleError, OSError) as exc:
        print(f"agree: {exc}", file=sys.stderr)
        return 1
    print(f"sizes (um) {dict(zip(doe.NAMES, x))}, {args.corner}, 1.08 V, nominal")
    print(f"{'figure':8s} {'bench':>10s} {'sampler':>10s} {'diff':>8s}")
    bad = []
    for key, b, s in rows:
        d = s - b
        print(f"{key + '_mv':8s} {b:10.3f} {s:10.3f} {d:8.3f}")
        if not np.isfinite(d) or (key != "vret" and abs(d) > TOL_MV):
            bad.append(key)
    print("agree within %.1f mV: %s" % (TOL_MV, "yes" if not bad else "NO (" + ", ".join(bad) + ")"))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
