"""Post step of the write margin bench: prints NAME = the lower bitline trip voltage in mV.

    python3 -m sizing.trip wm_mv     (in $SIGNOFF_DIR, or the directory given second)

Reads trip.txt, written by wrdata with v(bl) v(blb) v(q) v(qb) over one DC sweep of the phase
variable t: t in [0, 1] sweeps BL down with Q = 1, t in [1, 2] returns BL to VDD, t in [2, 3]
sweeps BLB down with QB = 1."""
import os
import sys

from .measure import MeasureError, read_columns, trip_voltage


def write_margin_mv(folder):
    a = read_columns(os.path.join(folder, "trip.txt"), 8)
    t, bl, blb, q, qb = a[:, 0], a[:, 1], a[:, 3], a[:, 5], a[:, 7]
    first = t <= 1.0 + 1e-9
    second = t >= 2.0 - 1e-9
    if first.sum() < 5 or second.sum() < 5:
        raise MeasureError("trip.txt: the sweep does not cover both write phases")
    wa = trip_voltage(bl[first], q[first], qb[first])
    wb = trip_voltage(blb[second], qb[second], q[second])
    return 1000.0 * min(wa, wb)


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 -m sizing.trip NAME [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        value = write_margin_mv(folder)
    except MeasureError as exc:
        print(f"trip: {exc}", file=sys.stderr)
        return 1
    print(f"{argv[1]} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
