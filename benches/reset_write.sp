cupram reset_write: RST_N 0.5 ns after a write edge, then every word read back (DR-6)
* The whole macro as transistors (spice/cupram.spice), driven by benches/reset_write_stim.spice
* (typed out by benches/gen_stim.py from the schedule in benches/gen_dr.py, which also lists
* the reads expected and the levels that show the case happened).
* Word 0 is written 0xFFFF at 110 ns; word 3 (0 from the start) is written 0xFFFF at 130 ns
* and RST_N falls at 130.5 ns (READY falls at once), rising again at 161 ns; from 230 ns every
* word is read back: words 0 and 3 0xFFFF, the 14 others 0 (a word line firing on another
* row during the reset would write the 1s on the data lines into it).
* Every storage pair starts at Q = 0 (.ic during the operating point only), so an unwritten
* word is 0. The post step, benches/dr_check.py, counts the bits read back right from dr.txt.
* Maximum step 1 ns: the edges set shorter steps.

.include ../spice/cupram.spice
.include macro_options.spice
* trtol 20 (the truncation test 2.9 times looser than the default 7): its figure counts bits; at tt
* 256 of 256 both, 14.7 against 20.2 CPU minutes (`signoff sim signoff/cupram.toml reset_write
* --corner tt`, 2026-12-26 16:41 UTC, both forms at once, eight to ten runs sharing the machine).
.option trtol=20

VVDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}
.include reset_write_stim.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk pd rst_n ready q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 xdut.wlen
+ xdut.wloff xdut.vddp xdut.vdda
tran 1n 550n 0 1n
let tend = time[length(time)-1]
if tend < 549.99e-9
  echo "ERROR: the transient stopped early"
  quit 3
end
wrdata dr.txt clk pd rst_n ready q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 xdut.wlen
+ xdut.wloff xdut.vddp xdut.vdda
.endc
.end
