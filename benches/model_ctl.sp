cupram model block: CLK to SAE and CLK to the word line, the first read after an idle cycle
* Run by benches/model_bench.py in $SIGNOFF_DIR (header.spice and cells.spice are signoff's).
* The blocks between the CLK pin and SAE as spice/cupram.spice connects them
* (benches/model_front.spice), on VDDP at the corner's vdd: the CLK buffer XBCK and its load (the
* six kit registers, the data latches' clock gate, the control block, 15 fF of wire), the CEN and
* WEN inverters, the CE_R, WR_R and address registers, the control block (its ACT_R register
* inside it, ACT high from a VDD buffer as the sequencer's gate drives it), and the row decoder on
* the address registers' outputs.
* Loads as the top level hangs them: the top level's wire capacitors on PRE_N, WE, SAE, WLEN,
* STROBE and the address lines, the data latches' DG gate on WE, the isolation NAND on STROBE, and
* the array: one extracted column (XCOL) on every word line and on PRE_N, WE, WLOFF and SAE, each
* line through a 0 V probe, and a current-controlled source on each line that draws 15 times the
* column's current, the other 15 columns, which see the same word and the same edges.
* Pins through the whole-macro decks' drivers (kit buffers on VDRV from 0.1 ns PWL edges).
* Edge 0 at 1 ns with CEN = 1 (the idle cycle: CE_R = 0, ACT_R = 1), CLK high for 3 ns; CEN falls
* and A goes from 0 to 15 at 5 ns (1 ns after CLK falls); edge 1 at 9 ns is the read of word 15
* (row 15 of the column holds 1, the other rows 0), simulated for 4 ns: the read's state at its
* edge (CE_R low, ACT_R high, bitlines precharged, A = 0 registered) is that of a 50 MHz idle
* cycle, in less time. The script reads CLK at the pin, SAE, WL15 and STROBE at 50 % in the read's
* window: t_clk_sae_ns, t_clk_wl_ns and CLK to STROBE.
* reltol 1e-4, the tolerance of the transistor read that the model is compared with; KLU.
.include header.spice
.include cells.spice
.include levels.spice

.option reltol=1e-4 klu

VVDD VDD 0 {vdd}
VVDDP VDDP 0 {vdd}
VVDDA VDDA 0 {vdd}
VDRV vdrv 0 {vdd}
VSS VSS 0 0

* ---- pins
VCLK clk_s 0 PWL(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0 9n 0 9.1n {vdd} 19n {vdd} 19.1n 0)
XDRVCLK CLK clk_s vdrv 0 sg13g2_buf_4
VCEN cen_s 0 PWL(0 {vdd} 5n {vdd} 5.1n 0)
XDRVCEN CEN cen_s vdrv 0 sg13g2_buf_1
VWEN wen_s 0 {vdd}
XDRVWEN WEN wen_s vdrv 0 sg13g2_buf_1
VA a_s 0 PWL(0 0 5n 0 5.1n {vdd})
XDRVA0 A0 a_s vdrv 0 sg13g2_buf_1
XDRVA1 A1 a_s vdrv 0 sg13g2_buf_1
XDRVA2 A2 a_s vdrv 0 sg13g2_buf_1
XDRVA3 A3 a_s vdrv 0 sg13g2_buf_1
* ACT from the sequencer (a kit gate on VDD), high; WLOFF low from its VDD buffer
XBACT ACT VDD VDD VSS sg13g2_buf_1
XBWL WLOFF VSS VDD VSS sg13g2_buf_4
XCWLOFF WLOFF VSS cparasitic c=20f

* ---- the CLK buffer, the registers, the control block and the row decoder (top level's lines)
.include model_front.spice

* ---- the array: one extracted column, and 15 more as 15 times its current on each line
XCOL c_WL0 c_WL1 c_WL2 c_WL3 c_WL4 c_WL5 c_WL6 c_WL7 c_WL8 c_WL9 c_WL10 c_WL11 c_WL12 c_WL13
+ c_WL14 c_WL15 c_PRE_N VSS c_WE c_WLOFF c_SAE SO VDDA VDDP VSS column
.include model_mirror.spice
.ic v(xcol.q0)=0 v(xcol.qb0)={vdd} v(xcol.q1)=0 v(xcol.qb1)={vdd} v(xcol.q2)=0 v(xcol.qb2)={vdd}
+ v(xcol.q3)=0 v(xcol.qb3)={vdd} v(xcol.q4)=0 v(xcol.qb4)={vdd} v(xcol.q5)=0 v(xcol.qb5)={vdd}
+ v(xcol.q6)=0 v(xcol.qb6)={vdd} v(xcol.q7)=0 v(xcol.qb7)={vdd} v(xcol.q8)=0 v(xcol.qb8)={vdd}
+ v(xcol.q9)=0 v(xcol.qb9)={vdd} v(xcol.q10)=0 v(xcol.qb10)={vdd} v(xcol.q11)=0 v(xcol.qb11)={vdd}
+ v(xcol.q12)=0 v(xcol.qb12)={vdd} v(xcol.q13)=0 v(xcol.qb13)={vdd} v(xcol.q14)=0 v(xcol.qb14)={vdd}
+ v(xcol.q15)={vdd} v(xcol.qb15)=0

.control
set num_threads=1
save v(vdd) v(clk) v(sae) v(wl15) v(wlen) v(strobe) v(pre_n) v(ce_r)
tran 10p 13n 0 50p
let tend = time[length(time)-1]
if tend < 12.99e-9
  echo "ERROR: the transient stopped early"
  quit 3
end
linearize
rusage all
wrdata model_ctl_wave.txt v(vdd) v(clk) v(sae) v(wl15) v(wlen) v(strobe) v(pre_n) v(ce_r)
quit 0
.endc
.end
