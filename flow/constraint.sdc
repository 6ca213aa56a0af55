# cupram_seq: constraints of the power-mode sequencer (rtl/cupram_seq.sv), as the macro uses it
# (architecture, sections 1 and 2). Units: ns and pF, as the kit's Liberty.
# Read by the stock flow (flow/config.mk, at synthesis and again after the clock tree) and by the
# timing check of the routed design (flow/sta.tcl).

current_design cupram_seq

# CLK: 50 MHz at the macro's pin. The sequencer's flops take CLK from the pin directly.
create_clock -name CLK -period 20.0 [get_ports CLK]
# the tree is propagated once it is built (the flow sets ::clock_tree_built after clock tree
# synthesis, and the timing check of the routed design before it reads this file)
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
# margin for the host's clock jitter
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Every pin is driven by the host through a kit buffer, as in the whole-macro benches.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# ---- outputs, loaded as the top level loads them (spice/cupram.spice; pin capacitances from the
# kit's slow Liberty, plus the wire): SLEEP_P and WLOFF drive a sg13g2_buf_4 (3.5 fF), SLEEP_A and
# ISO_N a sg13g2_buf_2 (2.5 fF), SLEEP_T a sg13g2_buf_1 (2.1 fF), ACT the control block's ACT
# register (sg13g2_dfrbp_1 D, 1.5 fF) over about 20 um of wire (4 fF); READY is a pin of the
# macro, 10 fF as Q.
set_load 0.006 [get_ports {SLEEP_P WLOFF}]
set_load 0.005 [get_ports {SLEEP_A ISO_N}]
set_load 0.004 [get_ports {SLEEP_T}]
set_load 0.006 [get_ports {ACT}]
set_load 0.010 [get_ports {READY}]

# ACT is registered by the control block (ACT_R) at the next edge of CLKP, the CLK pin through the
# input registers' sg13g2_buf_4: a 1 ns budget for that register's setup and the wire (-max).
# CLKP lags CLK by that buffer (about 0.1 ns at the fast corner): ACT must hold that long and the
# register's hold time more, 0.25 ns after the edge in all (-min, as a negative output delay).
set_output_delay -clock CLK -max 1.0 [get_ports ACT]
set_output_delay -clock CLK -min -0.25 [get_ports ACT]
# READY: the host samples it at the next edge; a fifth of the period for its input delay and wire.
set_output_delay -clock CLK -max 4.0 [get_ports READY]
set_output_delay -clock CLK -min 0.0 [get_ports READY]
# WLOFF, ISO_N and the header controls SLEEP_*: levels that change at an edge of a mode change and
# must be settled (through their buffers) well before the next edge, when the next step of entry or
# wake begins: a fifth of the period for the buffers and their nets.
set_output_delay -clock CLK -max 4.0 [get_ports {WLOFF ISO_N SLEEP_P SLEEP_T SLEEP_A}]
set_output_delay -clock CLK -min 0.0 [get_ports {WLOFF ISO_N SLEEP_P SLEEP_T SLEEP_A}]

# ---- RST_N and PD: asynchronous to CLK (the host's reset and power-down request). Each enters a
# two-flop synchroniser (RST_N also at the reset synchroniser's asynchronous clear), and each
# reaches the header controls SLEEP_A and SLEEP_T with no register between (RST_N ACT and READY
# too, through the clear), as the architecture's section 1 asks. A setup or hold check against
# CLK means nothing for such an input (the synchronisers take the metastability), but a path left
# untimed could grow without bound: each gets a bound of half a period from the pin, with no
# clock latency counted and no hold check. The input delay of 0 only makes the pins start paths.
set_input_delay -clock CLK 0.0 [get_ports {RST_N PD}]
# bound: the synchronisers' first stages and the clear see an edge within one CLK phase, and the
# direct wake and reset paths (PD, RST_N to SLEEP_A, SLEEP_T, ACT, READY) stay short
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {RST_N PD}]
# no hold (removal) check on an asynchronous input: the synchroniser takes whichever edge it sees
set_false_path -hold -from [get_ports {RST_N PD}]
