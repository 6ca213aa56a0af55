* cupram array: 16 bit columns side by side.
* Typed out by spice/type_column_array.py (do not edit by hand). Ports (architecture, section 2):
* WL0..WL15 PRE_N D0..D15 WE WLOFF SAE SO0..SO15 VDDA VDDP VSS.
* The row decoder drives the word lines from the side of column 0; column 15 is the far column.
*
* No wire load is estimated here: every column is the drawn one, and in the sign-off
* configurations each is its extracted netlist, which carries the word lines' and the shared
* control lines' wiring across its own width.

.include column.spice

.subckt array WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 WE WLOFF SAE SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7 SO8 SO9 SO10 SO11 SO12 SO13 SO14 SO15 VDDA VDDP VSS
XCOL0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N D0 WE WLOFF SAE SO0 VDDA VDDP VSS column
XCOL1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N D1 WE WLOFF SAE SO1 VDDA VDDP VSS column
XCOL2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N D2 WE WLOFF SAE SO2 VDDA VDDP VSS column
XCOL3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N D3 WE WLOFF SAE SO3 VDDA VDDP VSS column
XCOL4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N D4 WE WLOFF SAE SO4 VDDA VDDP VSS column
XCOL5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N D5 WE WLOFF SAE SO5 VDDA VDDP VSS column
XCOL6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N D6 WE WLOFF SAE SO6 VDDA VDDP VSS column
XCOL7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N D7 WE WLOFF SAE SO7 VDDA VDDP VSS column
XCOL8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N D8 WE WLOFF SAE SO8 VDDA VDDP VSS column
XCOL9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N D9 WE WLOFF SAE SO9 VDDA VDDP VSS column
XCOL10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N D10 WE WLOFF SAE SO10 VDDA VDDP VSS column
XCOL11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N D11 WE WLOFF SAE SO11 VDDA VDDP VSS column
XCOL12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N D12 WE WLOFF SAE SO12 VDDA VDDP VSS column
XCOL13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N D13 WE WLOFF SAE SO13 VDDA VDDP VSS column
XCOL14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N D14 WE WLOFF SAE SO14 VDDA VDDP VSS column
XCOL15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N D15 WE WLOFF SAE SO15 VDDA VDDP VSS column
.ends array
