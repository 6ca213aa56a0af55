# cupram_seq: timing of the routed design at one corner, in OpenSTA (sta -no_init -exit flow/sta.tcl).
# Reads the environment: SEQ_LIB (one Liberty of the kit's sg13g2_stdcell, one corner loaded at a
# time), SEQ_NETLIST and SEQ_SPEF (the flow's routed netlist and its OpenRCX extraction), SEQ_SDC
# (flow/constraint.sdc). Prints OpenSTA's worst setup and hold slack ("worst slack X", ns),
# after a 5 % derate on every cell and net delay, and the worst paths.
foreach v {SEQ_LIB SEQ_NETLIST SEQ_SPEF SEQ_SDC} {
  if {![info exists ::env($v)] || ![file readable $::env($v)]} {
    puts "error: $v is not set or not readable"
    exit 1
  }
}
read_liberty $::env(SEQ_LIB)
read_verilog $::env(SEQ_NETLIST)
link_design cupram_seq
# the routed tree is real: the SDC propagates the clock
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)
# parasitics after the SDC's loads (a load set later is timed wrongly until the SPEF is read again)
read_spef $::env(SEQ_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# every register clocked and every port constrained
check_setup -verbose
puts "setup:"
report_worst_slack -max -digits 4
puts "hold:"
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 4 -fields {slew cap}
report_checks -path_delay min -digits 4 -fields {slew cap}
