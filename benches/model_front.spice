* cupram model bench: the top level's VDDP blocks between the pins and the array, as
* spice/cupram.spice connects them (hand-written copy of its lines, for block decks): the CLK
* buffer XBCK and its 15 fF, the CEN and WEN inverters, the data latches' clock gate and DG gate
* (with their wires), the CE_R, WR_R and address registers, the control block and the row decoder,
* the wire capacitors of the top level on these lines, and the isolation NAND that STROBE drives.
* Nodes: CLK CEN WEN A0..A3 ACT WLOFF in; PRE_N WLEN WE SAE STROBE WL0..WL15 out; VDDP VDD VSS.
* Included by benches/model_ctl.sp and model_vddp.sp after levels.spice (spice/cupram.spice with
* its levels and leaves written out by benches/model_bench.py), which defines the blocks used here.
XBCK CLKP CLK VDDP VSS sg13g2_buf_4
XCCLKP CLKP VSS cparasitic c=15f
XICE CEN_B CEN VDDP VSS sg13g2_inv_1
XIWE WEN_B WEN VDDP VSS sg13g2_inv_1
XWRQ WREQ CEN_B WEN_B VDDP VSS sg13g2_and2_1
XCCEB CEN_B VSS cparasitic c=2f
XCWEB WEN_B VSS cparasitic c=2f
XCWRQ WREQ VSS cparasitic c=2f
XCGD CLKDG CLKP WREQ VDDP VSS sg13g2_lgcp_1
XCCLKDG CLKDG VSS cparasitic c=2f
XDGN DG CLKDG WE VDDP VSS sg13g2_nor2_2
XDGB DGB DG VDDP VSS sg13g2_inv_2
XCDG DG VSS cparasitic c=20f
XCDGB DGB VSS cparasitic c=20f
XCWED WE VSS cparasitic c=5f
XRCE CE_R CLKP CEN_B VDDP VDDP VSS sg13g2_dfrbpq_1
XRWR WR_R CLKP WEN_B VDDP VDDP VSS sg13g2_dfrbpq_1
XRA0 AR0 CLKP A0 VDDP VDDP VSS sg13g2_dfrbpq_1
XRA1 AR1 CLKP A1 VDDP VDDP VSS sg13g2_dfrbpq_1
XRA2 AR2 CLKP A2 VDDP VDDP VSS sg13g2_dfrbpq_1
XRA3 AR3 CLKP A3 VDDP VDDP VSS sg13g2_dfrbpq_1
XCA0 AR0 VSS cparasitic c=4f
XCA1 AR1 VSS cparasitic c=4f
XCA2 AR2 VSS cparasitic c=4f
XCA3 AR3 VSS cparasitic c=4f

* ---- control and row decoder
XCTL CLKP CE_R WR_R ACT PRE_N WLEN WE SAE STROBE VDDP VSS control
XCPRE PRE_N VSS cparasitic c=5f
XCWE WE VSS cparasitic c=5f
XCSAE SAE VSS cparasitic c=5f
XCWLEN WLEN VSS cparasitic c=5f
XCSTR STROBE VSS cparasitic c=5f
XISOS STBS STROBE VDD VDD VSS sg13g2_nand2_2
XDEC AR0 AR1 AR2 AR3 WLEN WLOFF WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13
+ WL14 WL15 VDDP VSS row_decoder

