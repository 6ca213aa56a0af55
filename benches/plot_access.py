"""Plot one read of the access bench from its waveforms (doc/access_read.png).

    python3 benches/plot_access.py FOLDER TITLE [READ]

FOLDER holds access_wave.txt from a run of benches/access.sp; READ is a name of
gen_access.READS, or worst (the default): the read with the longest access time there. The plot names the run
in TITLE (corner, temperature, schematic or extracted)."""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gen_access as S  # noqa: E402
import measure_access as M  # noqa: E402


def main(argv):
    folder, title = argv[1], argv[2]
    name = argv[3] if len(argv) > 3 else "worst"
    t, w = M.read_wave(os.path.join(folder, "access_wave.txt"))
    if name == "worst":
        f = M.figures(t, w)
        name = max(S.READS, key=lambda r: f[f"t_access_{r[0]}_ns"])[0]
    _, k, word, _ = next(r for r in S.READS if r[0] == name)
    e = S.edge(k)
    m = (t >= (e - 0.5) * 1e-9) & (t <= (e + 5.0) * 1e-9)
    x = t[m] * 1e9 - e
    fig, (a, b) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for n in ("clk", "wlen", M.ROWS[word], "sae", "strobe", "so15", "q15"):
        a.plot(x, w[n][m], label=n.upper())
    a.set_ylabel("V")
    a.legend(fontsize=7, ncol=4)
    for n in ("bl0", "blb0", "bl15", "blb15"):
        b.plot(x, w[n][m], label=n.upper())
    b.set_ylabel("V")
    b.set_xlabel(f"ns after the edge of read {name} (edge {k})")
    b.legend(fontsize=7, ncol=4)
    a.set_title(title, fontsize=9)
    fig.tight_layout()
    out = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc", "access_read.png")
    fig.savefig(out, dpi=80)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv)
