cupram model block: VDDP's ramp on the trickle header HPT at wake-up, with the periphery's load
* Run by benches/model_bench.py in $SIGNOFF_DIR (header.spice and cells.spice are signoff's).
* The power gate (xschem/power_gate.sch) behind the top level's gate buffers (spice/cupram.spice
* XBSP, XBST, XBSA, on VDD): SLEEP_P stays high (HP stays off until the synchroniser shows PD = 0),
* SLEEP_A and SLEEP_T fall at 1 ns (PD falling; SLEEP_T is the sequencer's buffer of SLEEP_A).
* VDDP's load is the periphery as the top level has it: its 200 fF of rail, the blocks between
* the pins and the array (benches/model_front.spice) with their inputs at rest (CLK low, CEN and
* WEN high, A low, ACT low, WLOFF high from its VDD buffer, as in wake), one extracted column
* (XCOL) on VDDP and VDDA, each through a 0 V probe, with 15 more columns as 15 times its
* currents, and the 16 data latches as one (xschem/q_latch.sch) and 15 times its current. VDDA
* has its 100 fF of rail. Both rails start at 0 V (uic; VDDP in retention sits at 91 to 417 mV,
* so a start from 0 V is the longest ramp). The script reads SLEEP_T falling through 50 % to VDDP
* reaching 90 % of vdd: t_vddp_up_ns. 300 ns are simulated at a 0.5 ns maximum step, so that a
* trickle header several times too weak still gives its figure (a ramp that never reaches 90 %
* fails the bench); at tt 1.08 V the figure is 14.56 ns against 14.59 ns at a 0.1 ns step.
.include header.spice
.include cells.spice
.include levels.spice
* abstol 0.1 nA as in the whole-macro decks (benches/macro_options.spice): with the default 1 pA
* this deck stopped at ss_cold with "timestep too small" 1 ns after SLEEP_T fell, inside the
* SLEEP_P buffer, whose output holds the 360 um header HP's gate while VDDP ramps under it
.option reltol=1e-4 klu abstol=1e-10

VVDD VDD 0 {vdd}
VDRV vdrv 0 {vdd}
VSS VSS 0 0

VSLA sla 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)
XBSP SLEEP_P VDD VDD VSS sg13g2_buf_4
XBST SLEEP_T sla VDD VSS sg13g2_buf_1
XBSA SLEEP_A sla VDD VSS sg13g2_buf_2
XCSLP SLEEP_P VSS cparasitic c=10f
XCSLA SLEEP_A VSS cparasitic c=10f
XPG VDD SLEEP_P SLEEP_T SLEEP_A VDDP VDDA power_gate
XCVDDP VDDP VSS cparasitic c=200f
XCVDDA VDDA VSS cparasitic c=100f

* pins at rest through the pin drivers; ACT low and WLOFF high from the sequencer's VDD gates
XDRVCLK CLK VSS vdrv 0 sg13g2_buf_4
XDRVCEN CEN vdrv vdrv 0 sg13g2_buf_1
XDRVWEN WEN vdrv vdrv 0 sg13g2_buf_1
XDRVA0 A0 VSS vdrv 0 sg13g2_buf_1
XDRVA1 A1 VSS vdrv 0 sg13g2_buf_1
XDRVA2 A2 VSS vdrv 0 sg13g2_buf_1
XDRVA3 A3 VSS vdrv 0 sg13g2_buf_1
XBACT ACT VSS VDD VSS sg13g2_buf_1
XBWL WLOFF VDD VDD VSS sg13g2_buf_4
XCWLOFF WLOFF VSS cparasitic c=20f
.include model_front.spice

XCOL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N VSS WE WLOFF
+ SAE SO c_VDDA c_VDDP VSS column
VMVP VDDP c_VDDP 0
FMVP VDDP VSS VMVP 15
VMVA VDDA c_VDDA 0
FMVA VDDA VSS VMVA 15
XRD0 VSS DG DGB VSS DR0 c_VDDPL VSS q_latch
XCD0 DR0 VSS cparasitic c=4f
VMVL VDDP c_VDDPL 0
FMVL VDDP VSS VMVL 15
.ic v(vddp)=0 v(vdda)=0 v(c_vddp)=0 v(c_vdda)=0 v(c_vddpl)=0 v(sleep_p)={vdd} v(sleep_t)={vdd}
+ v(sleep_a)={vdd}

.control
set num_threads=1
save v(vdd) v(sleep_t) v(vddp) v(vdda)
tran 10p 300n 0 500p uic
let tend = time[length(time)-1]
if tend < 299.9e-9
  echo "ERROR: the transient stopped early"
  quit 3
end
linearize
wrdata model_vddp_wave.txt v(vdd) v(sleep_t) v(vddp) v(vdda)
quit 0
.endc
.end
