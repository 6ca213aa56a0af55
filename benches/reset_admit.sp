cupram reset_admit: RST_N 5 ns before an edge with the host's registers cleared: no write to word 0
* The whole macro as transistors (spice/cupram.spice), driven by benches/reset_admit_stim.spice
* (typed out by benches/gen_stim.py from the schedule in benches/gen_dr.py, which also lists
* the reads expected and the levels that show the case happened).
* Word 0 is written 0xFFFF at 110 ns; at 145 ns RST_N falls as the host's registers clear
* (CEN = WEN = 0, A = 0, D = 0: a write of 0 to word 0); the edge at 150 ns must admit
* nothing; RST_N rises at 161 ns; word 0 is read back at 230 ns: 0xFFFF.
* Every storage pair starts at Q = 0 (.ic during the operating point only), so an unwritten
* word is 0. The post step, benches/dr_check.py, counts the bits read back right from dr.txt.
* Maximum step 1 ns: the edges set shorter steps.

.include ../spice/cupram.spice
.include macro_options.spice
* trtol 20 (the truncation test 2.9 times looser than the default 7): its figure counts bits; at tt
* 16 of 16 both, 5.8 against 7.7 CPU minutes (`signoff sim signoff/cupram.toml reset_admit --corner
* tt`, 2026-12-26 16:41 UTC, both forms at once).
.option trtol=20

VVDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}
.include reset_admit_stim.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk pd rst_n ready q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 xdut.wlen
+ xdut.wloff xdut.vddp xdut.vdda
tran 1n 250n 0 1n
let tend = time[length(time)-1]
if tend < 249.99e-9
  echo "ERROR: the transient stopped early"
  quit 3
end
wrdata dr.txt clk pd rst_n ready q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 xdut.wlen
+ xdut.wloff xdut.vddp xdut.vdda
.endc
.end
