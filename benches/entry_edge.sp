cupram entry_edge: a write on the retention entry edge completes and reads back after wake (DR-5)
* The whole macro as transistors (spice/cupram.spice), driven by benches/entry_edge_stim.spice
* (typed out by benches/gen_stim.py from the schedule in benches/gen_dr.py, which also lists
* the reads expected and the levels that show the case happened).
* PD rises at 75 ns, so that the synchroniser shows it at the entry edge N (130 ns), which
* writes word 6 = 0xBEEF over 0x4110 (READY is 1 before N and 0 after it); WLOFF and ISO
* follow at N+1, the headers turn off at N+2; CLK skips 3 edges, PD falls at 245 ns, READY
* rises at the third edge after that, and word 6 is read back at 310 ns: 0xBEEF.
* Every storage pair starts at Q = 0 (.ic during the operating point only), so an unwritten
* word is 0. The post step, benches/dr_check.py, counts the bits read back right from dr.txt.
* Maximum step 1 ns: the edges set shorter steps.

.include ../spice/cupram.spice
.include macro_options.spice
* trtol 20 (the truncation test 2.9 times looser than the default 7): its figure counts bits; at tt
* 16 of 16 both, 6.6 against 8.6 CPU minutes (`signoff sim signoff/cupram.toml entry_edge --corner
* tt`, 2026-12-26 16:41 UTC, both forms at once).
.option trtol=20

VVDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}
.include entry_edge_stim.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk pd rst_n ready q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 xdut.wlen
+ xdut.wloff xdut.vddp xdut.vdda
tran 1n 330n 0 1n
let tend = time[length(time)-1]
if tend < 329.99e-9
  echo "ERROR: the transient stopped early"
  quit 3
end
wrdata dr.txt clk pd rst_n ready q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 xdut.wlen
+ xdut.wloff xdut.vddp xdut.vdda
.endc
.end
