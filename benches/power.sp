cupram power: active current (alternating write and read, 50 MHz) and retention current
* The whole macro as transistors (spice/cupram.spice), driven by benches/power_stim.spice (typed
* out by benches/gen_stim.py; the schedule is benches/gen_power.py): reset, then 16 cycles at
* 50 MHz alternating a write (word w, 0xAAAA or 0x5555 by turns; the cells start at 0, so each
* write flips half its word) and a read of the same word; PD rises, CLK runs 5 cycles and stops
* low; then 500 us of retention with CLK low and the inputs static, so that VDDA settles onto
* its DC retention point and VDDP floats down.
* Prints, as positive currents into the VDD pin: i_active_ua, the average over the 16 whole
* cycles (109.5 to 429.5 ns); i_retention_na, the average over the last 50 us; vret_mv and
* vddp_ret_mv, VDDA and VDDP at the end; vret_drift_mv, VDDA's change over those 50 us (over
* 1 mV stops the run: not yet at its DC point). Only the VDD branch current and two rails are
* stored (storing every storage node made the run several times slower). A failed measure
* stops the run. Breakpoints every 1 ns where CLK runs (the stimulus file) cap the step there;
* the 5 us maximum step serves the retention part. The one set of solver options (reltol 1e-4):
* at reltol 1e-3 the run on the circuit with latches for data registers stopped 131.7 ns in,
* 1.7 ns after the first read's edge; on the circuit before it the figure moved by 0.4 % between
* the two (123.68 uA at 1e-3, 123.19 at 1e-4, extracted column, tt).

.include ../spice/cupram.spice
.include macro_options.spice
* trtol 20 (the truncation test 2.9 times looser than the default 7): at tt 16.9 against 22.0
* CPU minutes, active 115.229 against 115.068 uA (0.14 %), retention 17.8718 against 17.8719 nA,
* vret 1064.02 mV both (`signoff sim signoff/cupram.toml power --corner tt`, 2026-12-26 16:41 UTC,
* both forms at once, eight to ten runs sharing the machine).
.option trtol=20

VVDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}
.include power_stim.spice

.control
set num_threads=1
save vvdd#branch clk ready xdut.vdda xdut.vddp
tran 1n 500560n 0 5u
* a current into VDD makes the branch current negative: a failed measure keeps the
* positive sentinel and stops the run
let iact = 1
meas tran iact avg vvdd#branch from=109.5n to=429.5n
if iact >= 0
  echo "power: active current measure failed"
  quit 1
end
let ia = -iact * 1e6
echo "i_active_ua = $&ia"
let iret = 1
meas tran iret avg vvdd#branch from=450560n to=500560n
if iret >= 0
  echo "power: retention current measure failed"
  quit 1
end
let ir = -iret * 1e9
echo "i_retention_na = $&ir"
let va = -1
meas tran va find v(xdut.vdda) at=450560n
let vb = -1
meas tran vb find v(xdut.vdda) at=500560n
if va < 0
  echo "power: VDDA measure failed"
  quit 1
end
if vb < 0
  echo "power: VDDA measure failed"
  quit 1
end
let vp = -1
meas tran vp find v(xdut.vddp) at=500560n
let vr = vb * 1000
echo "vret_mv = $&vr"
let vpr = vp * 1000
echo "vddp_ret_mv = $&vpr"
let vdr = (vb - va) * 1000
echo "vret_drift_mv = $&vdr"
if abs(vdr) > 1
  echo "power: VDDA is not at its DC retention point"
  quit 1
end
.endc
.end
