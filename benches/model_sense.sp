cupram model block: the sense amplifier resolving and the output path, on the extracted column
* Run by benches/model_bench.py in $SIGNOFF_DIR (header.spice and cells.spice are signoff's;
* model_params.spice holds the edge times that the script sets). One extracted column (XCOL)
* reads row 15 (Q = 1; the other rows hold 0) as the array does, with the other 15 columns on
* its lines as 15 times its current (benches/model_mirror.spice), so each driver sees 16 columns:
* - PRE_N from a kit inverter (sg13g2_inv_4, the control block's driver) rises at 1 ns;
* - WL15 from the row's word-line driver (xschem/wl_driver.sch, the leaf of the row decoder), its
*   input PA from the predecoder's output inverter (sg13g2_inv_2) driven by a PWL edge at 2 ns;
* - STROBE from the control's sg13g2_inv_2 into the top level's isolation NAND and the inverter
*   that drives the 16 output latches' gates (GLS, 15 fF of wire and 15 more latches as 15 times
*   the current of the one here); its input edge at t_str;
* - SAE from the control's sg13g2_a22oi_1 and sg13g2_inv_4 (5 fF of route); its input edge at
*   t_sae;
* - SO into its next stage, the output latch (xschem/out_latch.sch) with ISO_N and RST_N high,
*   Q into 10 fF, Q = 1 at the start (the last read's value), so that STROBE opening on SO's
*   default 0 moves Q first (design review DR-18) and SO resolving to 1 moves it back.
* The script places t_str and t_sae so that STROBE, the word line and SAE cross 50 % as far apart
* as the control block's deck (benches/model_ctl.sp) gives: the bitline split at SAE is then the
* column's own, from its read current and bitline. It reads SAE to SO (t_sa_ns) and SO to Q
* (t_strobe_q_ns) at 50 %, and STROBE to Q's first change; 7 ns are simulated, at least 3 ns after
* SAE's input edge.
.include header.spice
.include cells.spice
.include levels.spice
.include model_params.spice
.option reltol=1e-4 klu

VVDD VDD 0 {vdd}
VVDDP VDDP 0 {vdd}
VVDDA VDDA 0 {vdd}
VSS VSS 0 0

VPRE pre_i 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)
XDPRE PRE_N pre_i VDDP VSS sg13g2_inv_4
XCPRE PRE_N VSS cparasitic c=5f
VPL pl_i 0 PWL(0 {vdd} 2n {vdd} 2.05n 0)
XDPL PL3 pl_i VDDP VSS sg13g2_inv_2
XCPL PL3 VSS cparasitic c=8f
XR15 PL3 VDDP VSS WL15 VDDP VSS wl_driver
VSTR str_i 0 PWL(0 {vdd} {t_str*1e-9} {vdd} {(t_str + 0.05)*1e-9} 0)
XDSTR STROBE str_i VDDP VSS sg13g2_inv_2
XCSTR STROBE VSS cparasitic c=5f
XISOS STBS STROBE VDD VDD VSS sg13g2_nand2_2
XGLS GLS STBS VDD VSS sg13g2_inv_4
XCGLS GLS VSS cparasitic c=15f
VMGLS GLS c_GLS 0
FMGLS GLS VSS VMGLS 15
VSAE sae_i 0 PWL(0 0 {t_sae*1e-9} 0 {(t_sae + 0.05)*1e-9} {vdd})
XDSAE SAEB sae_i VDDP VSS VSS VDDP VSS sg13g2_a22oi_1
XISAE SAE SAEB VDDP VSS sg13g2_inv_4
XCSAE SAE VSS cparasitic c=5f

* word lines 0..14 low, WE and WLOFF low, DIN low
VWL0 WL0 0 0
VWLX c_WL1 0 0
XCOL c_WL0 c_WL1 c_WL1 c_WL1 c_WL1 c_WL1 c_WL1 c_WL1 c_WL1 c_WL1 c_WL1 c_WL1 c_WL1 c_WL1
+ c_WL1 c_WL15 c_PRE_N VSS VSS VSS c_SAE SO VDDA VDDP VSS column
VMWL0 WL0 c_WL0 0
VMWL15 WL15 c_WL15 0
FMWL15 WL15 VSS VMWL15 15
VMPRE PRE_N c_PRE_N 0
FMPRE PRE_N VSS VMPRE 15
VMSAE SAE c_SAE 0
FMSAE SAE VSS VMSAE 15
XOL SO c_GLS VDD VDD Q VDD VSS out_latch
CQ Q VSS 10f
.ic v(xcol.q0)=0 v(xcol.qb0)={vdd} v(xcol.q1)=0 v(xcol.qb1)={vdd} v(xcol.q2)=0 v(xcol.qb2)={vdd}
+ v(xcol.q3)=0 v(xcol.qb3)={vdd} v(xcol.q4)=0 v(xcol.qb4)={vdd} v(xcol.q5)=0 v(xcol.qb5)={vdd}
+ v(xcol.q6)=0 v(xcol.qb6)={vdd} v(xcol.q7)=0 v(xcol.qb7)={vdd} v(xcol.q8)=0 v(xcol.qb8)={vdd}
+ v(xcol.q9)=0 v(xcol.qb9)={vdd} v(xcol.q10)=0 v(xcol.qb10)={vdd} v(xcol.q11)=0 v(xcol.qb11)={vdd}
+ v(xcol.q12)=0 v(xcol.qb12)={vdd} v(xcol.q13)=0 v(xcol.qb13)={vdd} v(xcol.q14)=0 v(xcol.qb14)={vdd}
+ v(xcol.q15)={vdd} v(xcol.qb15)=0
+ v(xol.xlat.qint)={vdd} v(xol.xlat.qint_b)=0

.control
set num_threads=1
save v(vdd) v(pre_n) v(wl15) v(strobe) v(gls) v(sae) v(so) v(q) v(xcol.bl) v(xcol.blb)
tran 5p 7n 0 20p
let tend = time[length(time)-1]
if tend < 6.99e-9
  echo "ERROR: the transient stopped early"
  quit 3
end
linearize
wrdata model_sense_wave.txt v(vdd) v(pre_n) v(wl15) v(strobe) v(gls) v(sae) v(so) v(q) v(xcol.bl)
+ v(xcol.blb)
quit 0
.endc
.end
