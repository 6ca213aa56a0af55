cupram model block: the blocks' leakage in retention, summed
* Run by benches/model_bench.py in $SIGNOFF_DIR (header.spice and cells.spice are signoff's).
* Two parts, whose VDD currents the script adds (i_ret_na), with CLK low and inputs static:
* 1. The power gate (xschem/power_gate.sch) with SLEEP_P, SLEEP_T and SLEEP_A at VDD (headers off,
*    the diode DR on) from its own supply VVDDPG, feeding VDDA to the array: one extracted column
*    (XCOL, word lines low, WLOFF high, WE, SAE and DIN low, even rows at 1, odd rows at 0) through a
*    0 V probe and 15 more as 15 times its current. VDDP is held at 0 V (VP): the headers HP and
*    HPT then leak at their full drain voltage, a little more than into the floating periphery,
*    which sits at 91 to 417 mV in the function bench's retention. A DC sweep of VA, a source on
*    VDDA, from vdd down to 0.3 V: VDDA's DC retention point is where VA gives no current (the
*    diode and HA's leakage feed the array's leakage alone), and the power gate's draw from
*    VVDDPG there is the array's and the headers' share.
* 2. The always-on logic on its own supply VVDDL: the sequencer (build/seq.spice, kit cells) and
*    the top level's VDD gates (the header, WLOFF and ISO_N buffers, the STROBE isolation NAND and
*    the latches' gate inverter), and the 16 output latches as two (xschem/out_latch.sch; Q = 1
*    and Q = 0) and 7 more of each as 7 times their current. A transient takes the sequencer from
*    reset (RST_N low over two edges, so that the state flops, whose resets are tied off, are
*    cleared through the reset synchroniser) through PD = 1 (at 19 ns) into retention on a 4 ns
*    CLK (kit gates, much faster than that), then holds CLK low from 38 ns to 2 us (2 ns maximum
*    step); the script averages VVDDL's current over the last 500 ns and checks that the sequencer
*    is in retention (SLEEP_P and WLOFF high, ISO_N low). The current still falls slowly as the
*    cells' inner nodes settle: 8.73 nA over 1.5 to 2 us, 8.52 nA over 3.5 to 4 us (tt, 1.08 V, by
*    hand on a 4 us run), so the figure is about 2.5 % high on the logic's share. At the default
*    maximum step (the 10 ps time step) the 2 us took over 5 minutes; at 2 ns, 26 s.
.include header.spice
.include cells.spice
.include levels.spice
.option reltol=1e-4 klu

VVDDPG VDDPG 0 {vdd}
VSS VSS 0 0
XPG VDDPG VDDPG VDDPG VDDPG VDDP VDDA power_gate
VP VDDP 0 0
VA VDDA 0 {vdd}
XCOL VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VDDPG VSS SOC
+ c_VDDA VDDP VSS column
VMA VDDA c_VDDA 0
FMA VDDA VSS VMA 15
* each cell's Q pulled to its value through 1 mS at the sweep's first point alone (VDDA at vdd),
* from which the next points start: a nodeset is dropped where the operating point needs gmin
* stepping, and the cells are then left at their metastable point (Q = QB)
BQ0 xcol.q0 VSS I = 1m * (v(xcol.q0) - {vdd}) * (v(vdda) > {vdd} - 0.005 ? 1 : 0)
BQ1 xcol.q1 VSS I = 1m * (v(xcol.q1) - 0) * (v(vdda) > {vdd} - 0.005 ? 1 : 0)
BQ2 xcol.q2 VSS I = 1m * (v(xcol.q2) - {vdd}) * (v(vdda) > {vdd} - 0.005 ? 1 : 0)
BQ3 xcol.q3 VSS I = 1m * (v(xcol.q3) - 0) * (v(vdda) > {vdd} - 0.005 ? 1 : 0)
BQ4 xcol.q4 VSS I = 1m * (v(xcol.q4) - {vdd}) * (v(vdda) > {vdd} - 0.005 ? 1 : 0)
BQ5 xcol.q5 VSS I = 1m * (v(xcol.q5) - 0) * (v(vdda) > {vdd} - 0.005 ? 1 : 0)
BQ6 xcol.q6 VSS I = 1m * (v(xcol.q6) - {vdd}) * (v(vdda) > {vdd} - 0.005 ? 1 : 0)
BQ7 xcol.q7 VSS I = 1m * (v(xcol.q7) - 0) * (v(vdda) > {vdd} - 0.005 ? 1 : 0)
BQ8 xcol.q8 VSS I = 1m * (v(xcol.q8) - {vdd}) * (v(vdda) > {vdd} - 0.005 ? 1 : 0)
BQ9 xcol.q9 VSS I = 1m * (v(xcol.q9) - 0) * (v(vdda) > {vdd} - 0.005 ? 1 : 0)
BQ10 xcol.q10 VSS I = 1m * (v(xcol.q10) - {vdd}) * (v(vdda) > {vdd} - 0.005 ? 1 : 0)
BQ11 xcol.q11 VSS I = 1m * (v(xcol.q11) - 0) * (v(vdda) > {vdd} - 0.005 ? 1 : 0)
BQ12 xcol.q12 VSS I = 1m * (v(xcol.q12) - {vdd}) * (v(vdda) > {vdd} - 0.005 ? 1 : 0)
BQ13 xcol.q13 VSS I = 1m * (v(xcol.q13) - 0) * (v(vdda) > {vdd} - 0.005 ? 1 : 0)
BQ14 xcol.q14 VSS I = 1m * (v(xcol.q14) - {vdd}) * (v(vdda) > {vdd} - 0.005 ? 1 : 0)
BQ15 xcol.q15 VSS I = 1m * (v(xcol.q15) - 0) * (v(vdda) > {vdd} - 0.005 ? 1 : 0)

VVDDL VDDL 0 {vdd}
VCLK CLK 0 PWL(0 0 4n 0 4.05n {vdd} 6n {vdd} 6.05n 0 8n 0 8.05n {vdd} 10n {vdd} 10.05n 0
+ 12n 0 12.05n {vdd} 14n {vdd} 14.05n 0 16n 0 16.05n {vdd} 18n {vdd} 18.05n 0
+ 20n 0 20.05n {vdd} 22n {vdd} 22.05n 0 24n 0 24.05n {vdd} 26n {vdd} 26.05n 0
+ 28n 0 28.05n {vdd} 30n {vdd} 30.05n 0 32n 0 32.05n {vdd} 34n {vdd} 34.05n 0
+ 36n 0 36.05n {vdd} 38n {vdd} 38.05n 0)
VRST RST_N 0 PWL(0 0 9n 0 9.05n {vdd})
VPD PD 0 PWL(0 0 19n 0 19.05n {vdd})
XSEQ CLK RST_N PD SLP_P SLP_T SLP_A WLOFF_S ISO_S ACT READY VDDL VSS cupram_seq
XBSP SLEEP_P SLP_P VDDL VSS sg13g2_buf_4
XBST SLEEP_T SLP_T VDDL VSS sg13g2_buf_1
XBSA SLEEP_A SLP_A VDDL VSS sg13g2_buf_2
XBWL WLOFF WLOFF_S VDDL VSS sg13g2_buf_4
XBISO ISO_N ISO_S VDDL VSS sg13g2_buf_2
XISOS STBS VSS ISO_N VDDL VSS sg13g2_nand2_2
XGLS GLS STBS VDDL VSS sg13g2_inv_4
XOL1 VSS GLS ISO_N VDDL Q1 c_VDDL1 VSS out_latch
XOL0 VSS GLS ISO_N VDDL Q0 c_VDDL0 VSS out_latch
CQ1 Q1 VSS 10f
CQ0 Q0 VSS 10f
VML1 VDDL c_VDDL1 0
FML1 VDDL VSS VML1 7
VML0 VDDL c_VDDL0 0
FML0 VDDL VSS VML0 7
.ic v(xol1.xlat.qint)={vdd} v(xol1.xlat.qint_b)=0 v(xol0.xlat.qint)=0 v(xol0.xlat.qint_b)={vdd}
.dc VA {vdd} 0.3 -0.01
.tran 10p 2u 0 2n

.control
set num_threads=1
save i(va) i(vvddpg) i(vvddl) v(vdda) v(sleep_p) v(wloff) v(iso_n)
+ v(xcol.q0) v(xcol.qb0) v(xcol.q1) v(xcol.qb1) v(xcol.q2) v(xcol.qb2) v(xcol.q3) v(xcol.qb3)
+ v(xcol.q4) v(xcol.qb4) v(xcol.q5) v(xcol.qb5) v(xcol.q6) v(xcol.qb6) v(xcol.q7) v(xcol.qb7)
+ v(xcol.q8) v(xcol.qb8) v(xcol.q9) v(xcol.qb9) v(xcol.q10) v(xcol.qb10) v(xcol.q11) v(xcol.qb11)
+ v(xcol.q12) v(xcol.qb12) v(xcol.q13) v(xcol.qb13) v(xcol.q14) v(xcol.qb14) v(xcol.q15) v(xcol.qb15)
run
setplot dc1
wrdata model_ret_dc.txt v(vdda) i(va) i(vvddpg)
+ v(xcol.q0) v(xcol.qb0) v(xcol.q1) v(xcol.qb1) v(xcol.q2) v(xcol.qb2) v(xcol.q3) v(xcol.qb3)
+ v(xcol.q4) v(xcol.qb4) v(xcol.q5) v(xcol.qb5) v(xcol.q6) v(xcol.qb6) v(xcol.q7) v(xcol.qb7)
+ v(xcol.q8) v(xcol.qb8) v(xcol.q9) v(xcol.qb9) v(xcol.q10) v(xcol.qb10) v(xcol.q11) v(xcol.qb11)
+ v(xcol.q12) v(xcol.qb12) v(xcol.q13) v(xcol.qb13) v(xcol.q14) v(xcol.qb14) v(xcol.q15) v(xcol.qb15)
setplot tran1
let tend = time[length(time)-1]
if tend < 1.999e-6
  echo "ERROR: the transient stopped early"
  quit 3
end
linearize
wrdata model_ret_tran.txt i(vvddl) v(sleep_p) v(wloff) v(iso_n)
quit 0
.endc
.end
