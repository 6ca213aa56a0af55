* cupram bit column: 16 bitcells, precharge and equaliser, write driver, sense amplifier.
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

.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DIN WE WLOFF SAE SO VDDA VDDP VSS
XPRE BL BLB PRE_N VDDP precharge
XB0 BL BLB WL0 VDDA VSS Q0 QB0 bitcell
XB1 BL BLB WL1 VDDA VSS Q1 QB1 bitcell
XB2 BL BLB WL2 VDDA VSS Q2 QB2 bitcell
XB3 BL BLB WL3 VDDA VSS Q3 QB3 bitcell
XB4 BL BLB WL4 VDDA VSS Q4 QB4 bitcell
XB5 BL BLB WL5 VDDA VSS Q5 QB5 bitcell
XB6 BL BLB WL6 VDDA VSS Q6 QB6 bitcell
XB7 BL BLB WL7 VDDA VSS Q7 QB7 bitcell
XB8 BL BLB WL8 VDDA VSS Q8 QB8 bitcell
XB9 BL BLB WL9 VDDA VSS Q9 QB9 bitcell
XB10 BL BLB WL10 VDDA VSS Q10 QB10 bitcell
XB11 BL BLB WL11 VDDA VSS Q11 QB11 bitcell
XB12 BL BLB WL12 VDDA VSS Q12 QB12 bitcell
XB13 BL BLB WL13 VDDA VSS Q13 QB13 bitcell
XB14 BL BLB WL14 VDDA VSS Q14 QB14 bitcell
XB15 BL BLB WL15 VDDA VSS Q15 QB15 bitcell
XWD BL BLB DIN WE WLOFF VDDP VSS write_driver
XSA BL BLB SAE SO VDDP VSS sense_amp
.ends column
