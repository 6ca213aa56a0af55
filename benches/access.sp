cupram access: CLK to valid Q on the far bit, reads of 1 and 0, VDDP droop, split and sense margin
* The whole macro (spice/cupram.spice). Every input pin is driven by a kit buffer (sg13g2_buf_1, on
* VDD) from a 50 ps PWL edge; each Q carries 10 fF. CLK: 50 MHz, high 10 ns, rising at 10 + 20 k ns.
* Inputs change at CLK falling, 10 ns before the edge that samples them. PD = 0 throughout.
*   RST_N low until 25 ns; the sequencer's synchroniser releases READY after the edge at 70 ns.
*   k=4 (90 ns)  write word 0  = 0xFFFF
*   k=5 (110 ns) write word 15 = 0x0000
*   k=6 (130 ns) read word 0   (Q15: 0 -> 1, the address changes 15 -> 0 at this edge)
*   k=7 (150 ns) read word 15  (Q15: 1 -> 0, the address changes 0 -> 15 at this edge)
* The far bit is bit 15: column 15 is the farthest from the row decoder's drivers; rows 0 and 15
* sit at the two ends of the bit line (the wire loads are lumped estimates, so rows differ little).
* The figures are computed by the post step, benches/measure_access.py, from the waveforms that
* this deck writes (access_wave.txt) and the sigma typed in below (sigma_offset_mv.txt). It prints:
*   t_access_1_ns, t_access_0_ns: CLK pin rising at 50 % to Q15's last 50 % crossing in that cycle
*   t_access_ns: the worse of the two
*   vddp_droop_mv: the largest V(VDD) - V(VDDP) from 90 to 170 ns (the four accesses), design review DR-3
*   split_1_mv, split_0_mv: |V(BL) - V(BLB)| of column 15 when SAE crosses 50 % rising
*   split_mv: the smaller of the two
*   sense_margin_mv = split_mv - 4 * sigma_offset, with sigma_offset the sense amplifier's offset
*     sigma typed in below from the sa_offset bench (30 samples, tt)
*   read_bits_correct: bits of Q0..Q15 equal to the word written, over both reads (32 when right)
* A missing crossing, a wrong value read or a missing file makes the post step fail.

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
VCENI cen_i 0 PWL(0 {vdd} 80n {vdd} 80.05n 0 160n 0 160.05n {vdd})
XBCEN CEN cen_i VDD VSS sg13g2_buf_1
VWENI wen_i 0 PWL(0 {vdd} 80n {vdd} 80.05n 0 120n 0 120.05n {vdd})
XBWEN WEN wen_i VDD VSS sg13g2_buf_1
* address: 0 for k=4 and 6, 15 for k=5 and 7 (all four bits together)
VAI a_i 0 PWL(0 0 100n 0 100.05n {vdd} 120n {vdd} 120.05n 0 140n 0 140.05n {vdd})
XBA0 A0 a_i VDD VSS sg13g2_buf_1
XBA1 A1 a_i VDD VSS sg13g2_buf_1
XBA2 A2 a_i VDD VSS sg13g2_buf_1
XBA3 A3 a_i VDD VSS sg13g2_buf_1
* data: 0xFFFF for the write at k=4, 0x0000 for the write at k=5
VDI d_i 0 PWL(0 0 80n 0 80.05n {vdd} 100n {vdd} 100.05n 0)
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

.control
save v(vdd) v(clk) v(ready) v(xdut.vddp) v(xdut.sae)
+ v(xdut.xarr.xcol15.bl) v(xdut.xarr.xcol15.blb)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
tran 10p 172n
let tend = time[length(time)-1]
if tend < 171.9e-9
  echo "ERROR: the transient stopped early"
  quit 3
end
linearize
wrdata access_wave.txt v(vdd) v(clk) v(ready) v(xdut.vddp) v(xdut.sae)
+ v(xdut.xarr.xcol15.bl) v(xdut.xarr.xcol15.blb)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
* sigma_offset of the sense amplifier in mV, typed in from the run
* `signoff sim signoff/cupram.toml sa_offset --corner tt --samples 30` (offset_mv, row statistic
* sigma over the 30 fixed-seed samples); until that run, the Pelgrom estimate of the latch pairs
* (NMOS 1.0/0.15 and PMOS 0.5/0.15: 14.2 and 11.4 mV, root-sum-square 18.2 mV)
echo 18.2 > sigma_offset_mv.txt
.endc
.end
