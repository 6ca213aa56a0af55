#!/usr/bin/env python3
"""Count the bits read back right in a design-review deck's run (benches/entry_edge.sp,
reset_write.sp, reset_admit.sp; their schedules in benches/gen_dr.py).

usage: dr_check.py STIM [FOLDER]
STIM, the deck's stimulus file (benches/NAME_stim.spice), lists '* expect: EDGE_NS SAMPLE_NS WORD DATA' lines (the reads) and '* level: SIGNAL T_NS
0|1' lines (what shows that the deck's case happened, e.g. READY falling on the entry edge).
FOLDER (default $SIGNOFF_DIR) holds the run's dr.txt. Prints
  correct_bits   bits of the expected reads that Q shows right (a read counts only if READY
                 was high 0.5 ns before its edge; a Q sample between 30% and 70% of VDD is
                 wrong), as in benches/macro_check.py
  expected_bits  16 a read
A level not met, a garbled line, a missing file or vector is an error (exit 1), not a figure.
VDD is taken as the high level of CLK.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import macro_check as M  # noqa: E402


def parse(deck):
    """-> (reads [(edge ns, sample ns, word, data)], levels [(signal, t ns, 0|1)])."""
    if not os.path.isfile(deck):
        raise M.MeasureError(f"missing deck {deck}")
    reads, levels = [], []
    with open(deck) as f:
        for n, line in enumerate(f, 1):
            for tag, out in (("* expect:", reads), ("* level:", levels)):
                if not line.startswith(tag):
                    continue
                tok = line[len(tag):].split()
                try:
                    if tag == "* expect:":
                        e, s, w, d = float(tok[0]), float(tok[1]), int(tok[2]), int(tok[3])
                        ok = len(tok) == 4 and s > e and 0 <= w < 16 and 0 <= d < 1 << 16
                        item = (e, s, w, d)
                    else:
                        item = (tok[0], float(tok[1]), int(tok[2]))
                        ok = len(tok) == 3 and item[2] in (0, 1)
                except (ValueError, IndexError):
                    ok = False
                if not ok:
                    raise M.MeasureError(f"{deck}:{n}: garbled line: {line.strip()}")
                out.append(item)
    if not reads:
        raise M.MeasureError(f"{deck}: no expected reads")
    return reads, levels


def check_levels(d, levels, vdd, path):
    t = M.vec(d, "time", path)
    for sig, at, want in levels:
        v = M.sample(t, M.vec(d, sig, path), at * 1e-9)
        if not (v > 0.7 * vdd if want else v < 0.3 * vdd):
            raise M.MeasureError(f"{path}: the case did not happen: {sig} is {v:.3g} V at {at:g} ns, "
                                 f"not logic {want}")


def measure(deck, folder):
    reads, levels = parse(deck)
    path = os.path.join(folder, "dr.txt")
    d = M.read_wrdata(path)
    vdd = float(M.vec(d, "clk", path).max())
    if not 0.5 < vdd < 2.0:
        raise M.MeasureError(f"CLK high level {vdd:g} V is not a supply voltage")
    check_levels(d, levels, vdd, path)
    return {"correct_bits": M.count_bits(d, reads, vdd, path), "expected_bits": 16 * len(reads)}


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 1
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("dr_check: no folder (give one or set SIGNOFF_DIR)", file=sys.stderr)
        return 1
    try:
        figs = measure(argv[1], folder)
    except M.MeasureError as e:
        print(f"dr_check: {e}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
