* cupram model bench: the 15 columns that a block deck's one extracted column XCOL stands for.
* Each line that runs across the array (the 16 word lines, PRE_N, WE, WLOFF and SAE) reaches XCOL's
* pin c_<line> through a 0 V probe, and a current-controlled source draws 15 times the probe's
* current from the line: the load of 16 columns that see the same edges and hold the same word.
* Included by benches/model_ctl.sp and model_sense.sp (hand-written).
VMWL0 WL0 c_WL0 0
FMWL0 WL0 VSS VMWL0 15
VMWL1 WL1 c_WL1 0
FMWL1 WL1 VSS VMWL1 15
VMWL2 WL2 c_WL2 0
FMWL2 WL2 VSS VMWL2 15
VMWL3 WL3 c_WL3 0
FMWL3 WL3 VSS VMWL3 15
VMWL4 WL4 c_WL4 0
FMWL4 WL4 VSS VMWL4 15
VMWL5 WL5 c_WL5 0
FMWL5 WL5 VSS VMWL5 15
VMWL6 WL6 c_WL6 0
FMWL6 WL6 VSS VMWL6 15
VMWL7 WL7 c_WL7 0
FMWL7 WL7 VSS VMWL7 15
VMWL8 WL8 c_WL8 0
FMWL8 WL8 VSS VMWL8 15
VMWL9 WL9 c_WL9 0
FMWL9 WL9 VSS VMWL9 15
VMWL10 WL10 c_WL10 0
FMWL10 WL10 VSS VMWL10 15
VMWL11 WL11 c_WL11 0
FMWL11 WL11 VSS VMWL11 15
VMWL12 WL12 c_WL12 0
FMWL12 WL12 VSS VMWL12 15
VMWL13 WL13 c_WL13 0
FMWL13 WL13 VSS VMWL13 15
VMWL14 WL14 c_WL14 0
FMWL14 WL14 VSS VMWL14 15
VMWL15 WL15 c_WL15 0
FMWL15 WL15 VSS VMWL15 15
VMPRE PRE_N c_PRE_N 0
FMPRE PRE_N VSS VMPRE 15
VMWE WE c_WE 0
FMWE WE VSS VMWE 15
VMWLOFF WLOFF c_WLOFF 0
FMWLOFF WLOFF VSS VMWLOFF 15
VMSAE SAE c_SAE 0
FMSAE SAE VSS VMSAE 15
