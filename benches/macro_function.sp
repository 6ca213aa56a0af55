cupram macro_function: checkerboard, read, inverse, retention from the DC point, wake, read back
* The whole macro as transistors (spice/cupram.spice; the sequencer and registers as kit cells),
* driven by benches/macro_function_stim.spice (typed out by benches/gen_stim.py; the schedule is
* benches/macro_sched.py), one transient in three parts:
*   phase 1 (0 to 1200 ns): reset, write the checkerboard to all 16 words, read it back, write
*     its inverse; PD rises, CLK runs 5 more cycles and is held low (retention entered);
*   settling (1200 ns to 500.0012 ms): retention with CLK low and nothing switching, so that VDDA,
*     VDDP and the bitlines reach their DC retention point (at ss_cold VDDA was still 7.5 mV
*     above it after 5 ms, VDDP, floating, 5.9 mV after 50 ms);
*   phase 2 (from 500001200 ns): retention held 200 ns more, PD falls, the wake-up, then all 16
*     words read back.
* One transient carries the simulated state through all three; no storage node is set on the
* way (the stimulus file's .ic lines hold each pair at Q = 0 during the operating point only).
* The maximum step is 5 ms so that the settling takes long steps; where CLK runs, the
* stimulus file's breakpoints cap the step at 1 ns for 5 ns after each rising and 3 ns after
* each falling CLK edge (the events that no source edge marks: SAE after its chain, precharge).
* The post step, benches/macro_check.py, reads mf.txt and prints correct_bits, t_wake_ns,
* wl_wake_max_mv, i_wake_peak_ma, vret_mv and vddp_ret_mv; this deck prints vret_drift_mv and
* vddp_drift_mv, VDDA's and VDDP's change over the last 50 ms of the settling (both small when
* phase 2 starts from the DC point).

.include ../spice/cupram.spice
.include macro_options.spice
* The default truncation test (trtol 7), as in the access deck. At trtol 20 the deck took 26 %
* less CPU at tt with the same bits and t_wake within 0.02 % (2026-12-26 15:35 UTC), but in the CI
* run of 2026-12-26 18:02 UTC it stopped with "timestep too small" at ss_cold and ff_hot (672 ns
* in at ss_cold, node xdrvcen.net1, the CEN pin driver's inner node): not taken (Design failures,
* "CI over its 60 minutes").

VVDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}
.include macro_function_stim.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk pd ready q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 xdut.wl0 xdut.wl1
+ xdut.wl2 xdut.wl3 xdut.wl4 xdut.wl5 xdut.wl6 xdut.wl7 xdut.wl8 xdut.wl9 xdut.wl10 xdut.wl11
+ xdut.wl12 xdut.wl13 xdut.wl14 xdut.wl15 xdut.vdda xdut.vddp vvdd#branch
tran 1n 500001790n 0 5000000n
let tend = time[length(time)-1]
if tend < 500001789e-9
  echo "ERROR: the transient stopped early"
  quit 3
end
meas tran va_w find v(xdut.vdda) at=450001200n
meas tran va_e find v(xdut.vdda) at=500001200n
meas tran vp_w find v(xdut.vddp) at=450001200n
meas tran vp_e find v(xdut.vddp) at=500001200n
let dva = 1000 * abs(va_e - va_w)
let dvp = 1000 * abs(vp_e - vp_w)
echo "vret_drift_mv = $&dva"
echo "vddp_drift_mv = $&dvp"
wrdata mf.txt clk pd ready q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 xdut.wl0 xdut.wl1
+ xdut.wl2 xdut.wl3 xdut.wl4 xdut.wl5 xdut.wl6 xdut.wl7 xdut.wl8 xdut.wl9 xdut.wl10 xdut.wl11
+ xdut.wl12 xdut.wl13 xdut.wl14 xdut.wl15 vvdd#branch xdut.vdda xdut.vddp
.endc
.end
