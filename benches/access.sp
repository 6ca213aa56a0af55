cupram access: CLK to valid Q on the far bit, reads of 1 and 0, VDDP droop, split and sense margin
* The whole macro (spice/cupram.spice). Every input pin is driven by a kit buffer (sg13g2_buf_1, on
* VDD) from a 50 ps PWL edge; each Q carries 10 fF. CLK: 50 MHz, high 10 ns, rising at 10 + 20 k ns.
* Inputs change at CLK falling, 10 ns before the edge that samples them. PD = 0 throughout.
*   RST_N low until 25 ns; the sequencer's synchroniser releases READY after the edge at 70 ns.
*   k=4 (90 ns)  write word 0  = 0xFFFF
*   k=5 (110 ns) write word 15 = 0x0000
*   k=6 (130 ns) read word 0   (Q15: 0 -> 1, right after a write of 0; address 15 -> 0)
*   k=7 (150 ns) write word 0  = 0xFFFF again (a write of 1 on every column)
*   k=8 (170 ns) read word 15  (Q15: 1 -> 0, right after a write of 1; address 0 -> 15)
* Each read follows a write of the opposite value, so the precharge must restore a full-swing
* bit line pair first. All four address bits change at both read edges (15 -> 0, 0 -> 15).
* The far bit is bit 15: column 15 is the farthest from the row decoder's drivers; rows 0 and 15
* sit at the two ends of the bit line (the wire loads are lumped estimates, so rows differ little).
* Five cycles are the fewest that give both of these reads: two words must hold opposite values
* and a write must stand between the two reads.
* The figures are computed by the post step, benches/measure_access.py, from the waveforms that
* this deck writes (access_wave.txt) and the sigma typed in below (sigma_offset_mv.txt). It prints:
*   t_access_1_ns, t_access_0_ns: CLK pin rising at 50 % to Q15's last 50 % crossing in that cycle
*   t_access_ns: the worse of the two
*   vddp_droop_mv: the largest V(VDD) - V(VDDP) from 90 to 190 ns (the five accesses), design review DR-3
*   split_1_mv, split_0_mv: |V(BL) - V(BLB)| of column 15 when SAE crosses 50 % rising
*   split_mv: the smaller of the two
*   sense_margin_mv = split_mv - 4 * sigma_offset, with sigma_offset the sense amplifier's offset
*     sigma typed in below from the sa_offset bench (the worst over the corners at 1.08 V)
*   read_bits_correct: bits of Q0..Q15 equal to the word read, over both reads (32 when right)
* A missing crossing, a wrong value read or a missing file makes the post step fail.
* Time step: tran 10p 191n 0 100p (10 ps output grid for linearize, 100 ps maximum step). Runs at tt,
* 1.2 V, 27 C with KLU (signoff sim ... access --corner tt --at vdd=1.2 --at temp=27): maximum step
* 10 ps gave t_access_1/t_access_0 1.947/1.948 ns (25 min), 50 ps 1.980/1.967 ns, 200 ps
* 1.947/1.924 ns (5 min); 100 ps stopped with "timestep too small" at 10.4 ns (xbclk), and with Sparse
* ran through at 1.908/1.907 ns. The spread (up to 41 ps) does not shrink with the step, which
* points to the tolerance (reltol 1e-3; a tighter one was not run) rather than the maximum step:
* no step tried keeps both reads within 10 ps of the 10 ps run. VDDP droop reads 38 mV at 50 to 200 ps against 43 mV at 10 ps (a peak narrower than
* the step). The corner runs at 1.08 V used 100 ps (see the options below; ff_hot 125 C was not run).

.include ../spice/cupram.spice

VDD VDD 0 {vdd}
VSS VSS 0 0

* ---- input sources and their kit buffers
VCLKI clk_i 0 PULSE(0 {vdd} 10n 50p 50p 9.95n 20n)
XBCLK CLK clk_i VDD VSS sg13g2_buf_1
VRSTI rst_i 0 PWL(0 0 25n 0 25.05n {vdd})
XBRST RST_N rst_i VDD VSS sg13g2_buf_1
VPDI pd_i 0 0
XBPD PD pd_i VDD VSS sg13g2_buf_1
VCENI cen_i 0 PWL(0 {vdd} 80n {vdd} 80.05n 0 180n 0 180.05n {vdd})
XBCEN CEN cen_i VDD VSS sg13g2_buf_1
* WEN: low (write) for k=4, 5 and 7
VWENI wen_i 0 PWL(0 {vdd} 80n {vdd} 80.05n 0 120n 0 120.05n {vdd} 140n {vdd} 140.05n 0 160n 0
+ 160.05n {vdd})
XBWEN WEN wen_i VDD VSS sg13g2_buf_1
* address: 0 for k=4, 6 and 7, 15 for k=5 and 8 (all four bits together)
VAI a_i 0 PWL(0 0 100n 0 100.05n {vdd} 120n {vdd} 120.05n 0 160n 0 160.05n {vdd})
XBA0 A0 a_i VDD VSS sg13g2_buf_1
XBA1 A1 a_i VDD VSS sg13g2_buf_1
XBA2 A2 a_i VDD VSS sg13g2_buf_1
XBA3 A3 a_i VDD VSS sg13g2_buf_1
* data: 0xFFFF for the writes at k=4 and 7, 0x0000 for the write at k=5 (and 0 at the reads)
VDI d_i 0 PWL(0 0 80n 0 80.05n {vdd} 100n {vdd} 100.05n 0 140n 0 140.05n {vdd} 160n {vdd} 160.05n 0)
XBD0 D0 d_i VDD VSS sg13g2_buf_1
XBD1 D1 d_i VDD VSS sg13g2_buf_1
XBD2 D2 d_i VDD VSS sg13g2_buf_1
XBD3 D3 d_i VDD VSS sg13g2_buf_1
XBD4 D4 d_i VDD VSS sg13g2_buf_1
XBD5 D5 d_i VDD VSS sg13g2_buf_1
XBD6 D6 d_i VDD VSS sg13g2_buf_1
XBD7 D7 d_i VDD VSS sg13g2_buf_1
XBD8 D8 d_i VDD VSS sg13g2_buf_1
XBD9 D9 d_i VDD VSS sg13g2_buf_1
XBD10 D10 d_i VDD VSS sg13g2_buf_1
XBD11 D11 d_i VDD VSS sg13g2_buf_1
XBD12 D12 d_i VDD VSS sg13g2_buf_1
XBD13 D13 d_i VDD VSS sg13g2_buf_1
XBD14 D14 d_i VDD VSS sg13g2_buf_1
XBD15 D15 d_i VDD VSS sg13g2_buf_1

XDUT CLK RST_N CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 PD
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 READY VDD VSS cupram

* ---- loads: 10 fF on each Q
CQ0 Q0 VSS 10f
CQ1 Q1 VSS 10f
CQ2 Q2 VSS 10f
CQ3 Q3 VSS 10f
CQ4 Q4 VSS 10f
CQ5 Q5 VSS 10f
CQ6 Q6 VSS 10f
CQ7 Q7 VSS 10f
CQ8 Q8 VSS 10f
CQ9 Q9 VSS 10f
CQ10 Q10 VSS 10f
CQ11 Q11 VSS 10f
CQ12 Q12 VSS 10f
CQ13 Q13 VSS 10f
CQ14 Q14 VSS 10f
CQ15 Q15 VSS 10f

* KLU: about three times faster than Sparse on the macro's 4000 PSP devices. rshunt: 1 Tohm from
* every node to ground (1 pA at 1 V); gmin 1e-10 (0.1 nS, 0.1 nA at 1 V, across each junction). At a
* 100 ps maximum step the transient stopped with "timestep too small" on the CLK buffer (xbclk.net1)
* at rest at fs_hot and tt, 1.08 V, -40 C. With rshunt alone fs_hot ran through and tt -40 C still
* stopped (2.4 ns; 0.9 ns at a 50 ps maximum step); with gmin 1e-10 as well tt -40 C ran through.
* The other corner runs at 1.08 V ran without gmin: fs_hot and ff_hot -40 C with rshunt; ss_cold and
* sf_cold (both temperatures), fs_hot and tt 125 C without either.
.option klu rshunt=1e12 gmin=1e-10

.control
set num_threads=1
save v(vdd) v(clk) v(ready) v(xdut.vddp) v(xdut.sae)
+ v(xdut.xarr.xcol15.bl) v(xdut.xarr.xcol15.blb)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
tran 10p 191n 0 100p
let tend = time[length(time)-1]
if tend < 190.9e-9
  echo "ERROR: the transient stopped early"
  quit 3
end
linearize
wrdata access_wave.txt v(vdd) v(clk) v(ready) v(xdut.vddp) v(xdut.sae)
+ v(xdut.xarr.xcol15.bl) v(xdut.xarr.xcol15.blb)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
* sigma_offset of the sense amplifier in mV: the worst of the sa_offset bench's sigma (offset_mv over
* 30 fixed-seed samples, sample standard deviation) at every corner, 1.08 V, -40 and 125 C, from
* `signoff sim signoff/cupram.toml sa_offset --corner CORNER --at vdd=1.08 --at temp=-40,125
* --samples 30` (one sigma for every run; the per-corner values differ by under 2 mV):
*   corner    -40 C        125 C       (mean / sigma, mV)
*   tt        1.73 / 12.98  1.79 / 13.67
*   ss_cold   1.83 / 12.73  1.77 / 13.39
*   ff_hot    1.79 / 13.40  1.73 / 14.08
*   sf_cold   1.79 / 13.12  1.71 / 13.76
*   fs_hot    1.73 / 12.97  1.83 / 13.72
* worst: ff_hot, 125 C: 14.08 mV, typed in as 14.1
echo 14.1 > sigma_offset_mv.txt
.endc
.end
