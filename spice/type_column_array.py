#!/usr/bin/env python3
"""Types out spice/column.spice and spice/array.spice, two regular netlists (16 rows, 16 columns).

Run from the project's root: python3 spice/type_column_array.py. The files it writes are committed beside it.
"""
from pathlib import Path

N = 16
HERE = Path(__file__).resolve().parent
WL = " ".join(f"WL{i}" for i in range(N))


def column() -> str:
    s = f"""* cupram bit column: 16 bitcells, precharge and equaliser, write driver, sense amplifier.
* Typed out by spice/type_column_array.py (do not edit by hand). Ports (architecture, section 2):
* WL0..WL15 PRE_N DIN WE WLOFF SAE SO VDDA VDDP VSS.
* Row 0 sits next to the precharge, row 15 next to the write driver and the sense amplifier.
* Q<i> and QB<i> are the storage nodes of row i; they are ports of the bitcell only for the margin benches
* and join no other net here.
*
* Estimated wire loads, schematic only (removed once the column is drawn and extracted):
* BL and BLB run the full column height on Metal2, about 0.2 um wide. With a cell pitch of about 1.5 um
* along the bitline (first-cut cell, taken as about 1.5 um x 2.4 um) the 16 rows are 24 um, plus about
* 16 um through precharge, write driver and sense amplifier: about 40 um. Metal2 at minimum width and space
* beside its neighbours (the other bitline, a rail) is taken as about 0.25 fF/um (area, fringe and both side
* couplings, an estimate from the kit's Magic extraction coefficients for Metal2), so 10 fF on each bitline,
* as kit cparasitic, which follows the corner's capacitance setting. The wire's resistance (about 200 squares
* of Metal2, tens of ohms) is left out. Junction and gate loads come from the devices themselves
* (sg13_lv MOS compute as, ad, ps, pd when none is given).

.include ../build/xschem/bitcell.spice
.include ../build/xschem/precharge.spice
.include ../build/xschem/write_driver.spice
.include ../build/xschem/sense_amp.spice

.subckt column {WL} PRE_N DIN WE WLOFF SAE SO VDDA VDDP VSS
XPRE BL BLB PRE_N VDDP precharge
"""
    for i in range(N):
        s += f"XB{i} BL BLB WL{i} VDDA VSS Q{i} QB{i} bitcell\n"
    s += """XWD BL BLB DIN WE WLOFF VDDP VSS write_driver
XSA BL BLB SAE SO VDDP VSS sense_amp
XCBL BL VSS cparasitic c=10f
XCBLB BLB VSS cparasitic c=10f
.ends column
"""
    return s


def array() -> str:
    d = " ".join(f"D{i}" for i in range(N))
    so = " ".join(f"SO{i}" for i in range(N))
    a = f"""* cupram array: 16 bit columns side by side.
* Typed out by spice/type_column_array.py (do not edit by hand). Ports (architecture, section 2):
* WL0..WL15 PRE_N D0..D15 WE WLOFF SAE SO0..SO15 VDDA VDDP VSS.
* The row decoder drives the word lines from the side of column 0; column 15 is the far column.
*
* Estimated wire loads, schematic only: each word line crosses one column (cell width taken as about
* 2.4 um) a segment, on metal at about 0.2 fF/um (an estimate from the kit's Magic extraction
* coefficients): 0.5 fF a segment, as kit cparasitic. The wire resistance of 16 segments (about 250 squares
* of metal, tens of ohms against a driver of kilohms) is left out, so the segments are one net; the same
* holds for the shared control lines PRE_N, WE, WLOFF and SAE, which get 0.5 fF a column too. The cells'
* gate and junction loads come from the devices. Rails join every column directly.

.include column.spice

.subckt array {WL} PRE_N {d} WE WLOFF SAE {so} VDDA VDDP VSS
"""
    for c in range(N):
        a += f"XCOL{c} {WL} PRE_N D{c} WE WLOFF SAE SO{c} VDDA VDDP VSS column\n"
    a += "* word-line and control-line wire loads, one per column segment\n"
    for c in range(N):
        for i in range(N):
            a += f"XCWL{i}_{c} WL{i} VSS cparasitic c=0.5f\n"
        for n in ("PRE_N", "WE", "WLOFF", "SAE"):
            a += f"XC{n}_{c} {n} VSS cparasitic c=0.5f\n"
    a += ".ends array\n"
    return a


if __name__ == "__main__":
    (HERE / "column.spice").write_text(column())
    (HERE / "array.spice").write_text(array())
