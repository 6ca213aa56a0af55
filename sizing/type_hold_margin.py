"""Types out benches/hold_margin.sp (a regular netlist: 512 nodesets of a checkerboard).

    python3 -m sizing.type_hold_margin        (from the project's root)
"""
import os

HEAD = """\
* cupram hold margin at the DC retention voltage
* Typed out by sizing/type_hold_margin.py (do not edit by hand).
* 1. The power gate in retention (SLEEP_P = SLEEP_T = SLEEP_A = 1 from VDD, VDDP floating) feeds
*    the array (spice/array.spice: 256 cells, precharge, write drivers and sense amplifiers) with
*    every word line low, WLOFF high from VDD, PRE_N at VDDP (precharge off), WE, SAE and data
*    low. The cells hold a checkerboard (nodesets below: row r, column c holds Q = 1 when r + c is
*    even). An operating point gives VDDA, the DC retention point, printed as vret_mv.
* 2. The cell under test XDUT (WL off, bitlines at its supply) is supplied at that VDDA by VCA,
*    set with alter after step 1, and its hold butterfly is swept from the one instance: sweep 1
*    forces Q through RFQ, sweep 2 opens RFQ and forces QB through RFQB. The post step
*    (sizing.butterfly) prints hnm_mv. A run is one mismatch sample: array, power gate and cell
*    under test each carry their own draw.
.include ../build/xschem/bitcell.spice
.include ../build/xschem/power_gate.spice
.include ../spice/array.spice

VVDD VDD 0 {vdd}
XPG VDD VDD VDD VDD VDDP VDDA power_gate
XARR 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDDP
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDD 0
+ SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7 SO8 SO9 SO10 SO11 SO12 SO13 SO14 SO15 VDDA VDDP 0 array
"""

TAIL = """
XDUT VCA VCA 0 VCA 0 Q QB bitcell
VCA VCA 0 {vdd}
VFQ FQ 0 0
VFQB FQB 0 0
RFQ FQ Q 1
RFQB FQB QB 1e12

.control
set num_threads=1
op
let vret = v(vdda)
let vret_mv = 1000 * vret
print vret_mv
set vretv = "$&vret"
alter VCA $vretv
save v(q) v(qb)
dc VFQ 0 $vretv 0.02
wrdata butterfly_a.txt v(q) v(qb)
alter RFQ 1e12
alter RFQB 1
dc VFQB 0 $vretv 0.02
wrdata butterfly_b.txt v(q) v(qb)
.endc
.end
"""


def nodesets():
    lines = []
    for c in range(16):
        items = []
        for r in range(16):
            one = (r + c) % 2 == 0
            q, qb = ("{vdd}", "0") if one else ("0", "{vdd}")
            items.append(f"v(xarr.xcol{c}.q{r})={q} v(xarr.xcol{c}.qb{r})={qb}")
        lines.append(".nodeset " + " ".join(items[:8]))
        lines.append(".nodeset " + " ".join(items[8:]))
    return "\n".join(lines) + "\n"


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    with open(os.path.join(root, "benches", "hold_margin.sp"), "w") as fh:
        fh.write(HEAD + nodesets() + TAIL)


if __name__ == "__main__":
    main()
