cupram access: CLK to valid Q over read histories, split and sense timing at the near and far column
* The whole macro (spice/cupram.spice), driven by benches/access_stim.spice (typed out by
* benches/gen_access.py, whose header gives the schedule): six reads of 0xFFFF or 0x0000, after a
* write of the opposite value (1 and 0), after an idle cycle (1 and 0), first after wake-up (a short
* PD pulse: entry completes, then wakes) and first after RST_N release; every read changes all four
* address bits and moves Q on every bit. Column 0 is the near column (beside the row decoder),
* column 15 the far one; word 0 is row 0 (beside the precharge), word 15 row 15 (beside the sense
* amplifier). The post step, benches/measure_access.py, prints from the waveforms written here:
*   t_access_<read>_ns   CLK pin rising at 50 % to the later of Q0's and Q15's last 50 % crossing
*   t_access_ns          the worst of the six (rows access_time, access_time_3ns)
*   t_qhold_<read>_ns    CLK pin rising at 50 % to the first move of any of Q0..Q15 by 10 % of VDD
*   t_qhold_ns           the smallest of the six: the output hold that a host's flops can count on
*   split_mv             the smallest |V(BL) - V(BLB)| at SAE rising through 50 %, both columns,
*                        six reads (the goal sense_margin takes it with the measured sigmas)
*   t_need_to_sae_ns     the smallest time from the far column's split reaching 90 mV (the plan's
*                        need, 30 mV + 4 sigma of offset) to SAE at 50 %, six reads
*   wlen_to_wl_ns        the largest time from WLEN to the read row's word line at 50 %
*   clk_to_sae_ns        the largest time from CLK to SAE at 50 %
*   wl_pulses_max        the most word-line pulses of the read row in one read cycle (one)
*   so_at_strobe_ok      reads in which SO of both columns holds the value read when STROBE falls
*   read_bits_correct    bits of Q0..Q15 equal to the word read, six reads (96 when right)
*   vddp_droop_mv        the largest V(VDD) - V(VDDP) over the accesses before the PD pulse (DR-3)
*   t_we_wl_to_pre_ns    the smallest time, over the three writes, from the later of the row's word
*                        line and WE falling to PRE_N falling (DR-9: both fall before precharge)
*   t_rd_to_open_ns      the STROBE race at each write that follows a read (edges 4 and 6): the control's
*                        RD falling to its OPEN rising, both at 50 % (STROBE = RD and OPEN and CLK
*                        must stay closed in a write, or Q loses the last read)
* A missing crossing, a wrong value read or a missing file makes the post step fail.

.include ../spice/cupram.spice

VVDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}
.include access_stim.spice

* The solver options are the whole-macro decks' one set (benches/macro_options.spice). The 1 ns
* maximum step: at 100 ps the deck at ss_cold -40 C stopped with "timestep too small" at
* reltol 1e-3 (212 ns in, on the CEN pin's driver); at 200 ps it ran through, and every row's
* figure moved by under 0.3 % at 40 ps (benches/macro_options.spice). At 1 ns, 21 % fewer time
* points (4437 against 5598 at tt 1.08 V -40 C, 4158 against 5272 at ss_cold 125 C: the steps
* between a cycle's events), every printed figure within 0.19 % of the 200 ps run of the CI of
* 2026-12-26 17:05 UTC (`signoff sim signoff/cupram.toml access --corner C --at vdd=1.08 --at
* temp=T` on a copy, 17:33 UTC); the truncation test sets the step around each edge.
.include macro_options.spice

.control
set num_threads=1
save v(vdd) v(clk) v(ready) v(xdut.vddp) v(xdut.sae) v(xdut.wlen) v(xdut.strobe) v(xdut.wl0)
+ v(xdut.wl15) v(xdut.xarr.xcol0.bl) v(xdut.xarr.xcol0.blb) v(xdut.xarr.xcol15.bl)
+ v(xdut.xarr.xcol15.blb) v(xdut.so0) v(xdut.so15)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.pre_n) v(xdut.we) v(xdut.xctl.rd) v(xdut.xctl.open)
tran 10p 382n 0 1n
let tend = time[length(time)-1]
if tend < 381.9e-9
  echo "ERROR: the transient stopped early"
  quit 3
end
linearize
wrdata access_wave.txt v(vdd) v(clk) v(ready) v(xdut.vddp) v(xdut.sae) v(xdut.wlen) v(xdut.strobe)
+ v(xdut.wl0) v(xdut.wl15) v(xdut.xarr.xcol0.bl) v(xdut.xarr.xcol0.blb) v(xdut.xarr.xcol15.bl)
+ v(xdut.xarr.xcol15.blb) v(xdut.so0) v(xdut.so15)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.pre_n) v(xdut.we) v(xdut.xctl.rd) v(xdut.xctl.open)
.endc
.end
