* cupram array: 16 bit columns side by side.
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
* word-line and control-line wire loads, one per column segment
XCWL0_0 WL0 VSS cparasitic c=0.5f
XCWL1_0 WL1 VSS cparasitic c=0.5f
XCWL2_0 WL2 VSS cparasitic c=0.5f
XCWL3_0 WL3 VSS cparasitic c=0.5f
XCWL4_0 WL4 VSS cparasitic c=0.5f
XCWL5_0 WL5 VSS cparasitic c=0.5f
XCWL6_0 WL6 VSS cparasitic c=0.5f
XCWL7_0 WL7 VSS cparasitic c=0.5f
XCWL8_0 WL8 VSS cparasitic c=0.5f
XCWL9_0 WL9 VSS cparasitic c=0.5f
XCWL10_0 WL10 VSS cparasitic c=0.5f
XCWL11_0 WL11 VSS cparasitic c=0.5f
XCWL12_0 WL12 VSS cparasitic c=0.5f
XCWL13_0 WL13 VSS cparasitic c=0.5f
XCWL14_0 WL14 VSS cparasitic c=0.5f
XCWL15_0 WL15 VSS cparasitic c=0.5f
XCPRE_N_0 PRE_N VSS cparasitic c=0.5f
XCWE_0 WE VSS cparasitic c=0.5f
XCWLOFF_0 WLOFF VSS cparasitic c=0.5f
XCSAE_0 SAE VSS cparasitic c=0.5f
XCWL0_1 WL0 VSS cparasitic c=0.5f
XCWL1_1 WL1 VSS cparasitic c=0.5f
XCWL2_1 WL2 VSS cparasitic c=0.5f
XCWL3_1 WL3 VSS cparasitic c=0.5f
XCWL4_1 WL4 VSS cparasitic c=0.5f
XCWL5_1 WL5 VSS cparasitic c=0.5f
XCWL6_1 WL6 VSS cparasitic c=0.5f
XCWL7_1 WL7 VSS cparasitic c=0.5f
XCWL8_1 WL8 VSS cparasitic c=0.5f
XCWL9_1 WL9 VSS cparasitic c=0.5f
XCWL10_1 WL10 VSS cparasitic c=0.5f
XCWL11_1 WL11 VSS cparasitic c=0.5f
XCWL12_1 WL12 VSS cparasitic c=0.5f
XCWL13_1 WL13 VSS cparasitic c=0.5f
XCWL14_1 WL14 VSS cparasitic c=0.5f
XCWL15_1 WL15 VSS cparasitic c=0.5f
XCPRE_N_1 PRE_N VSS cparasitic c=0.5f
XCWE_1 WE VSS cparasitic c=0.5f
XCWLOFF_1 WLOFF VSS cparasitic c=0.5f
XCSAE_1 SAE VSS cparasitic c=0.5f
XCWL0_2 WL0 VSS cparasitic c=0.5f
XCWL1_2 WL1 VSS cparasitic c=0.5f
XCWL2_2 WL2 VSS cparasitic c=0.5f
XCWL3_2 WL3 VSS cparasitic c=0.5f
XCWL4_2 WL4 VSS cparasitic c=0.5f
XCWL5_2 WL5 VSS cparasitic c=0.5f
XCWL6_2 WL6 VSS cparasitic c=0.5f
XCWL7_2 WL7 VSS cparasitic c=0.5f
XCWL8_2 WL8 VSS cparasitic c=0.5f
XCWL9_2 WL9 VSS cparasitic c=0.5f
XCWL10_2 WL10 VSS cparasitic c=0.5f
XCWL11_2 WL11 VSS cparasitic c=0.5f
XCWL12_2 WL12 VSS cparasitic c=0.5f
XCWL13_2 WL13 VSS cparasitic c=0.5f
XCWL14_2 WL14 VSS cparasitic c=0.5f
XCWL15_2 WL15 VSS cparasitic c=0.5f
XCPRE_N_2 PRE_N VSS cparasitic c=0.5f
XCWE_2 WE VSS cparasitic c=0.5f
XCWLOFF_2 WLOFF VSS cparasitic c=0.5f
XCSAE_2 SAE VSS cparasitic c=0.5f
XCWL0_3 WL0 VSS cparasitic c=0.5f
XCWL1_3 WL1 VSS cparasitic c=0.5f
XCWL2_3 WL2 VSS cparasitic c=0.5f
XCWL3_3 WL3 VSS cparasitic c=0.5f
XCWL4_3 WL4 VSS cparasitic c=0.5f
XCWL5_3 WL5 VSS cparasitic c=0.5f
XCWL6_3 WL6 VSS cparasitic c=0.5f
XCWL7_3 WL7 VSS cparasitic c=0.5f
XCWL8_3 WL8 VSS cparasitic c=0.5f
XCWL9_3 WL9 VSS cparasitic c=0.5f
XCWL10_3 WL10 VSS cparasitic c=0.5f
XCWL11_3 WL11 VSS cparasitic c=0.5f
XCWL12_3 WL12 VSS cparasitic c=0.5f
XCWL13_3 WL13 VSS cparasitic c=0.5f
XCWL14_3 WL14 VSS cparasitic c=0.5f
XCWL15_3 WL15 VSS cparasitic c=0.5f
XCPRE_N_3 PRE_N VSS cparasitic c=0.5f
XCWE_3 WE VSS cparasitic c=0.5f
XCWLOFF_3 WLOFF VSS cparasitic c=0.5f
XCSAE_3 SAE VSS cparasitic c=0.5f
XCWL0_4 WL0 VSS cparasitic c=0.5f
XCWL1_4 WL1 VSS cparasitic c=0.5f
XCWL2_4 WL2 VSS cparasitic c=0.5f
XCWL3_4 WL3 VSS cparasitic c=0.5f
XCWL4_4 WL4 VSS cparasitic c=0.5f
XCWL5_4 WL5 VSS cparasitic c=0.5f
XCWL6_4 WL6 VSS cparasitic c=0.5f
XCWL7_4 WL7 VSS cparasitic c=0.5f
XCWL8_4 WL8 VSS cparasitic c=0.5f
XCWL9_4 WL9 VSS cparasitic c=0.5f
XCWL10_4 WL10 VSS cparasitic c=0.5f
XCWL11_4 WL11 VSS cparasitic c=0.5f
XCWL12_4 WL12 VSS cparasitic c=0.5f
XCWL13_4 WL13 VSS cparasitic c=0.5f
XCWL14_4 WL14 VSS cparasitic c=0.5f
XCWL15_4 WL15 VSS cparasitic c=0.5f
XCPRE_N_4 PRE_N VSS cparasitic c=0.5f
XCWE_4 WE VSS cparasitic c=0.5f
XCWLOFF_4 WLOFF VSS cparasitic c=0.5f
XCSAE_4 SAE VSS cparasitic c=0.5f
XCWL0_5 WL0 VSS cparasitic c=0.5f
XCWL1_5 WL1 VSS cparasitic c=0.5f
XCWL2_5 WL2 VSS cparasitic c=0.5f
XCWL3_5 WL3 VSS cparasitic c=0.5f
XCWL4_5 WL4 VSS cparasitic c=0.5f
XCWL5_5 WL5 VSS cparasitic c=0.5f
XCWL6_5 WL6 VSS cparasitic c=0.5f
XCWL7_5 WL7 VSS cparasitic c=0.5f
XCWL8_5 WL8 VSS cparasitic c=0.5f
XCWL9_5 WL9 VSS cparasitic c=0.5f
XCWL10_5 WL10 VSS cparasitic c=0.5f
XCWL11_5 WL11 VSS cparasitic c=0.5f
XCWL12_5 WL12 VSS cparasitic c=0.5f
XCWL13_5 WL13 VSS cparasitic c=0.5f
XCWL14_5 WL14 VSS cparasitic c=0.5f
XCWL15_5 WL15 VSS cparasitic c=0.5f
XCPRE_N_5 PRE_N VSS cparasitic c=0.5f
XCWE_5 WE VSS cparasitic c=0.5f
XCWLOFF_5 WLOFF VSS cparasitic c=0.5f
XCSAE_5 SAE VSS cparasitic c=0.5f
XCWL0_6 WL0 VSS cparasitic c=0.5f
XCWL1_6 WL1 VSS cparasitic c=0.5f
XCWL2_6 WL2 VSS cparasitic c=0.5f
XCWL3_6 WL3 VSS cparasitic c=0.5f
XCWL4_6 WL4 VSS cparasitic c=0.5f
XCWL5_6 WL5 VSS cparasitic c=0.5f
XCWL6_6 WL6 VSS cparasitic c=0.5f
XCWL7_6 WL7 VSS cparasitic c=0.5f
XCWL8_6 WL8 VSS cparasitic c=0.5f
XCWL9_6 WL9 VSS cparasitic c=0.5f
XCWL10_6 WL10 VSS cparasitic c=0.5f
XCWL11_6 WL11 VSS cparasitic c=0.5f
XCWL12_6 WL12 VSS cparasitic c=0.5f
XCWL13_6 WL13 VSS cparasitic c=0.5f
XCWL14_6 WL14 VSS cparasitic c=0.5f
XCWL15_6 WL15 VSS cparasitic c=0.5f
XCPRE_N_6 PRE_N VSS cparasitic c=0.5f
XCWE_6 WE VSS cparasitic c=0.5f
XCWLOFF_6 WLOFF VSS cparasitic c=0.5f
XCSAE_6 SAE VSS cparasitic c=0.5f
XCWL0_7 WL0 VSS cparasitic c=0.5f
XCWL1_7 WL1 VSS cparasitic c=0.5f
XCWL2_7 WL2 VSS cparasitic c=0.5f
XCWL3_7 WL3 VSS cparasitic c=0.5f
XCWL4_7 WL4 VSS cparasitic c=0.5f
XCWL5_7 WL5 VSS cparasitic c=0.5f
XCWL6_7 WL6 VSS cparasitic c=0.5f
XCWL7_7 WL7 VSS cparasitic c=0.5f
XCWL8_7 WL8 VSS cparasitic c=0.5f
XCWL9_7 WL9 VSS cparasitic c=0.5f
XCWL10_7 WL10 VSS cparasitic c=0.5f
XCWL11_7 WL11 VSS cparasitic c=0.5f
XCWL12_7 WL12 VSS cparasitic c=0.5f
XCWL13_7 WL13 VSS cparasitic c=0.5f
XCWL14_7 WL14 VSS cparasitic c=0.5f
XCWL15_7 WL15 VSS cparasitic c=0.5f
XCPRE_N_7 PRE_N VSS cparasitic c=0.5f
XCWE_7 WE VSS cparasitic c=0.5f
XCWLOFF_7 WLOFF VSS cparasitic c=0.5f
XCSAE_7 SAE VSS cparasitic c=0.5f
XCWL0_8 WL0 VSS cparasitic c=0.5f
XCWL1_8 WL1 VSS cparasitic c=0.5f
XCWL2_8 WL2 VSS cparasitic c=0.5f
XCWL3_8 WL3 VSS cparasitic c=0.5f
XCWL4_8 WL4 VSS cparasitic c=0.5f
XCWL5_8 WL5 VSS cparasitic c=0.5f
XCWL6_8 WL6 VSS cparasitic c=0.5f
XCWL7_8 WL7 VSS cparasitic c=0.5f
XCWL8_8 WL8 VSS cparasitic c=0.5f
XCWL9_8 WL9 VSS cparasitic c=0.5f
XCWL10_8 WL10 VSS cparasitic c=0.5f
XCWL11_8 WL11 VSS cparasitic c=0.5f
XCWL12_8 WL12 VSS cparasitic c=0.5f
XCWL13_8 WL13 VSS cparasitic c=0.5f
XCWL14_8 WL14 VSS cparasitic c=0.5f
XCWL15_8 WL15 VSS cparasitic c=0.5f
XCPRE_N_8 PRE_N VSS cparasitic c=0.5f
XCWE_8 WE VSS cparasitic c=0.5f
XCWLOFF_8 WLOFF VSS cparasitic c=0.5f
XCSAE_8 SAE VSS cparasitic c=0.5f
XCWL0_9 WL0 VSS cparasitic c=0.5f
XCWL1_9 WL1 VSS cparasitic c=0.5f
XCWL2_9 WL2 VSS cparasitic c=0.5f
XCWL3_9 WL3 VSS cparasitic c=0.5f
XCWL4_9 WL4 VSS cparasitic c=0.5f
XCWL5_9 WL5 VSS cparasitic c=0.5f
XCWL6_9 WL6 VSS cparasitic c=0.5f
XCWL7_9 WL7 VSS cparasitic c=0.5f
XCWL8_9 WL8 VSS cparasitic c=0.5f
XCWL9_9 WL9 VSS cparasitic c=0.5f
XCWL10_9 WL10 VSS cparasitic c=0.5f
XCWL11_9 WL11 VSS cparasitic c=0.5f
XCWL12_9 WL12 VSS cparasitic c=0.5f
XCWL13_9 WL13 VSS cparasitic c=0.5f
XCWL14_9 WL14 VSS cparasitic c=0.5f
XCWL15_9 WL15 VSS cparasitic c=0.5f
XCPRE_N_9 PRE_N VSS cparasitic c=0.5f
XCWE_9 WE VSS cparasitic c=0.5f
XCWLOFF_9 WLOFF VSS cparasitic c=0.5f
XCSAE_9 SAE VSS cparasitic c=0.5f
XCWL0_10 WL0 VSS cparasitic c=0.5f
XCWL1_10 WL1 VSS cparasitic c=0.5f
XCWL2_10 WL2 VSS cparasitic c=0.5f
XCWL3_10 WL3 VSS cparasitic c=0.5f
XCWL4_10 WL4 VSS cparasitic c=0.5f
XCWL5_10 WL5 VSS cparasitic c=0.5f
XCWL6_10 WL6 VSS cparasitic c=0.5f
XCWL7_10 WL7 VSS cparasitic c=0.5f
XCWL8_10 WL8 VSS cparasitic c=0.5f
XCWL9_10 WL9 VSS cparasitic c=0.5f
XCWL10_10 WL10 VSS cparasitic c=0.5f
XCWL11_10 WL11 VSS cparasitic c=0.5f
XCWL12_10 WL12 VSS cparasitic c=0.5f
XCWL13_10 WL13 VSS cparasitic c=0.5f
XCWL14_10 WL14 VSS cparasitic c=0.5f
XCWL15_10 WL15 VSS cparasitic c=0.5f
XCPRE_N_10 PRE_N VSS cparasitic c=0.5f
XCWE_10 WE VSS cparasitic c=0.5f
XCWLOFF_10 WLOFF VSS cparasitic c=0.5f
XCSAE_10 SAE VSS cparasitic c=0.5f
XCWL0_11 WL0 VSS cparasitic c=0.5f
XCWL1_11 WL1 VSS cparasitic c=0.5f
XCWL2_11 WL2 VSS cparasitic c=0.5f
XCWL3_11 WL3 VSS cparasitic c=0.5f
XCWL4_11 WL4 VSS cparasitic c=0.5f
XCWL5_11 WL5 VSS cparasitic c=0.5f
XCWL6_11 WL6 VSS cparasitic c=0.5f
XCWL7_11 WL7 VSS cparasitic c=0.5f
XCWL8_11 WL8 VSS cparasitic c=0.5f
XCWL9_11 WL9 VSS cparasitic c=0.5f
XCWL10_11 WL10 VSS cparasitic c=0.5f
XCWL11_11 WL11 VSS cparasitic c=0.5f
XCWL12_11 WL12 VSS cparasitic c=0.5f
XCWL13_11 WL13 VSS cparasitic c=0.5f
XCWL14_11 WL14 VSS cparasitic c=0.5f
XCWL15_11 WL15 VSS cparasitic c=0.5f
XCPRE_N_11 PRE_N VSS cparasitic c=0.5f
XCWE_11 WE VSS cparasitic c=0.5f
XCWLOFF_11 WLOFF VSS cparasitic c=0.5f
XCSAE_11 SAE VSS cparasitic c=0.5f
XCWL0_12 WL0 VSS cparasitic c=0.5f
XCWL1_12 WL1 VSS cparasitic c=0.5f
XCWL2_12 WL2 VSS cparasitic c=0.5f
XCWL3_12 WL3 VSS cparasitic c=0.5f
XCWL4_12 WL4 VSS cparasitic c=0.5f
XCWL5_12 WL5 VSS cparasitic c=0.5f
XCWL6_12 WL6 VSS cparasitic c=0.5f
XCWL7_12 WL7 VSS cparasitic c=0.5f
XCWL8_12 WL8 VSS cparasitic c=0.5f
XCWL9_12 WL9 VSS cparasitic c=0.5f
XCWL10_12 WL10 VSS cparasitic c=0.5f
XCWL11_12 WL11 VSS cparasitic c=0.5f
XCWL12_12 WL12 VSS cparasitic c=0.5f
XCWL13_12 WL13 VSS cparasitic c=0.5f
XCWL14_12 WL14 VSS cparasitic c=0.5f
XCWL15_12 WL15 VSS cparasitic c=0.5f
XCPRE_N_12 PRE_N VSS cparasitic c=0.5f
XCWE_12 WE VSS cparasitic c=0.5f
XCWLOFF_12 WLOFF VSS cparasitic c=0.5f
XCSAE_12 SAE VSS cparasitic c=0.5f
XCWL0_13 WL0 VSS cparasitic c=0.5f
XCWL1_13 WL1 VSS cparasitic c=0.5f
XCWL2_13 WL2 VSS cparasitic c=0.5f
XCWL3_13 WL3 VSS cparasitic c=0.5f
XCWL4_13 WL4 VSS cparasitic c=0.5f
XCWL5_13 WL5 VSS cparasitic c=0.5f
XCWL6_13 WL6 VSS cparasitic c=0.5f
XCWL7_13 WL7 VSS cparasitic c=0.5f
XCWL8_13 WL8 VSS cparasitic c=0.5f
XCWL9_13 WL9 VSS cparasitic c=0.5f
XCWL10_13 WL10 VSS cparasitic c=0.5f
XCWL11_13 WL11 VSS cparasitic c=0.5f
XCWL12_13 WL12 VSS cparasitic c=0.5f
XCWL13_13 WL13 VSS cparasitic c=0.5f
XCWL14_13 WL14 VSS cparasitic c=0.5f
XCWL15_13 WL15 VSS cparasitic c=0.5f
XCPRE_N_13 PRE_N VSS cparasitic c=0.5f
XCWE_13 WE VSS cparasitic c=0.5f
XCWLOFF_13 WLOFF VSS cparasitic c=0.5f
XCSAE_13 SAE VSS cparasitic c=0.5f
XCWL0_14 WL0 VSS cparasitic c=0.5f
XCWL1_14 WL1 VSS cparasitic c=0.5f
XCWL2_14 WL2 VSS cparasitic c=0.5f
XCWL3_14 WL3 VSS cparasitic c=0.5f
XCWL4_14 WL4 VSS cparasitic c=0.5f
XCWL5_14 WL5 VSS cparasitic c=0.5f
XCWL6_14 WL6 VSS cparasitic c=0.5f
XCWL7_14 WL7 VSS cparasitic c=0.5f
XCWL8_14 WL8 VSS cparasitic c=0.5f
XCWL9_14 WL9 VSS cparasitic c=0.5f
XCWL10_14 WL10 VSS cparasitic c=0.5f
XCWL11_14 WL11 VSS cparasitic c=0.5f
XCWL12_14 WL12 VSS cparasitic c=0.5f
XCWL13_14 WL13 VSS cparasitic c=0.5f
XCWL14_14 WL14 VSS cparasitic c=0.5f
XCWL15_14 WL15 VSS cparasitic c=0.5f
XCPRE_N_14 PRE_N VSS cparasitic c=0.5f
XCWE_14 WE VSS cparasitic c=0.5f
XCWLOFF_14 WLOFF VSS cparasitic c=0.5f
XCSAE_14 SAE VSS cparasitic c=0.5f
XCWL0_15 WL0 VSS cparasitic c=0.5f
XCWL1_15 WL1 VSS cparasitic c=0.5f
XCWL2_15 WL2 VSS cparasitic c=0.5f
XCWL3_15 WL3 VSS cparasitic c=0.5f
XCWL4_15 WL4 VSS cparasitic c=0.5f
XCWL5_15 WL5 VSS cparasitic c=0.5f
XCWL6_15 WL6 VSS cparasitic c=0.5f
XCWL7_15 WL7 VSS cparasitic c=0.5f
XCWL8_15 WL8 VSS cparasitic c=0.5f
XCWL9_15 WL9 VSS cparasitic c=0.5f
XCWL10_15 WL10 VSS cparasitic c=0.5f
XCWL11_15 WL11 VSS cparasitic c=0.5f
XCWL12_15 WL12 VSS cparasitic c=0.5f
XCWL13_15 WL13 VSS cparasitic c=0.5f
XCWL14_15 WL14 VSS cparasitic c=0.5f
XCWL15_15 WL15 VSS cparasitic c=0.5f
XCPRE_N_15 PRE_N VSS cparasitic c=0.5f
XCWE_15 WE VSS cparasitic c=0.5f
XCWLOFF_15 WLOFF VSS cparasitic c=0.5f
XCSAE_15 SAE VSS cparasitic c=0.5f
.ends array
