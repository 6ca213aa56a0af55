"""Post step of the read and hold margin benches: prints NAME = the butterfly's margin in mV.

    python3 -m sizing.butterfly rnm_mv     (in $SIGNOFF_DIR, or the directory given second)

Reads butterfly_a.txt (Q forced) and butterfly_b.txt (QB forced), each written by wrdata with the
vectors v(q) v(qb) (four columns: scale, Q, scale, QB)."""
import os
import sys

from .measure import MeasureError, largest_square, read_columns


def margin_mv(folder):
    a = read_columns(os.path.join(folder, "butterfly_a.txt"), 4)
    b = read_columns(os.path.join(folder, "butterfly_b.txt"), 4)
    return 1000.0 * largest_square(a[:, 1], a[:, 3], b[:, 1], b[:, 3])


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 -m sizing.butterfly NAME [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        value = margin_mv(folder)
    except MeasureError as exc:
        print(f"butterfly: {exc}", file=sys.stderr)
        return 1
    print(f"{argv[1]} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
