#!/usr/bin/env python3
"""Design review DR-12: in the flat netlist that Magic extracted from two abutted columns
(layout/dr12_pair.tcl), DIN0 and DIN1 are two nets, and so are SO0 and SO1, each reaching its
own column's devices; each word line and each shared control line is one net, reaching both
columns.

    python3 scripts/dr12_check.py build/layout/dr12/pair.spice

Prints the gate and source/drain count of each pin's net and exits 1 if a pair is shorted or a
shared line is split, 2 if the netlist can't be read.
"""
import sys
from pathlib import Path


def nets(path):
    """{net: [gate count, source/drain count]} over the MOS devices of a flat netlist"""
    p = Path(path)
    if not p.is_file():
        raise SystemExit(f"dr12_check: no netlist at {path}")
    text = p.read_text(errors="replace").replace("\n+", " ")
    count = {}
    devices = 0
    for line in text.splitlines():
        w = line.split()
        if not w or w[0][0].upper() not in "XM" or len(w) < 6 or "sg13_lv" not in line:
            continue
        devices += 1
        d, g, s = w[1], w[2], w[3]
        count.setdefault(g.upper(), [0, 0])[0] += 1
        for n in (d, s):
            count.setdefault(n.upper(), [0, 0])[1] += 1
    if devices == 0:
        raise SystemExit(f"dr12_check: no MOS device in {path}")
    return count, devices


def by_pin(count, pin):
    """the nets whose name is PIN or ends in /PIN (Magic names a net after one of its labels)"""
    return {n: c for n, c in count.items() if n == pin or n.endswith("/" + pin)}


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    count, devices = nets(argv[1])
    print(f"devices = {devices}")
    ok = True
    # each column's own pins: two nets, one a column. DIN drives its write driver's two inverter
    # gates and two NOR gates (4); SO is its sense amplifier's output NOR (3 drains: MPO, MNO,
    # MNOE). Shorted, they
    # would be one net with twice that.
    for pin, gates, sd in (("DIN", 4, 0), ("SO", 0, 3)):
        found = by_pin(count, pin)
        for n, (g, s) in sorted(found.items()):
            print(f"{n}: {g} gates, {s} sources/drains")
        if len(found) != 2 or any(c != [gates, sd] for c in found.values()):
            print(f"DR-12: {pin} is not one net a column with {gates} gates and {sd} drains each")
            ok = False
    # word lines: 16 nets (Magic names each after a bitcell's WL label), each reaching both
    # columns' pass gates (2 a column)
    wls = by_pin(count, "WL")
    print(f"word lines: {len(wls)} nets, gates each {sorted(set(c[0] for c in wls.values()))}")
    if len(wls) != 16 or any(c[0] != 4 for c in wls.values()):
        print("DR-12: the word lines are not 16 nets of 4 gates across the two columns")
        ok = False
    # shared control lines: one net across both columns
    for pin, gates in (("PRE_N", 6), ("WE", 4), ("WLOFF", 8), ("SAE", 8)):
        found = by_pin(count, pin)
        for n, (g, s) in sorted(found.items()):
            print(f"{n}: {g} gates, {s} sources/drains")
        if len(found) != 1 or list(found.values())[0][0] != gates:
            print(f"DR-12: {pin} is not one net reaching {gates} gates across the two columns")
            ok = False
    print("DR-12: " + ("DIN and SO stay one net a column; the through-lines join" if ok else "FAIL"))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
