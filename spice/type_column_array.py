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
* No wire load is estimated here: the column is drawn (layout/column.tcl), and the sign-off
* configurations simulate its extracted netlist, whose wiring capacitance comes from Magic's
* extraction. This netlist is the column's schematic for LVS.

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
* No wire load is estimated here: every column is the drawn one, and in the sign-off
* configurations each is its extracted netlist, which carries the word lines' and the shared
* control lines' wiring across its own width.

.include column.spice

.subckt array {WL} PRE_N {d} WE WLOFF SAE {so} VDDA VDDP VSS
"""
    for c in range(N):
        a += f"XCOL{c} {WL} PRE_N D{c} WE WLOFF SAE SO{c} VDDA VDDP VSS column\n"
    a += ".ends array\n"
    return a


if __name__ == "__main__":
    (HERE / "column.spice").write_text(column())
    (HERE / "array.spice").write_text(array())
