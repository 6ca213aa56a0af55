# cupram: synthesis of the power-mode sequencer to the kit's standard cells (Yosys, Tcl mode).
# Run from the project's root: TMPDIR=/tmp yosys -q -c scripts/synth_seq.tcl
# Writes build/seq_yosys.spice (write_spice) and build/seq_yosys.v. write_spice lists each
# cell's nets in an order of Yosys' own, not the kit's, so scripts/seq_spice.py takes the
# named connections of the Verilog netlist, puts them in the kit's SPICE port order and makes
# VDD and VSS subcircuit ports (build/seq.spice).
yosys -import
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_slang rtl/cupram_seq.sv --top cupram_seq
read_liberty -lib $lib
hierarchy -check -top cupram_seq
synth -top cupram_seq -flatten
# Flops first (the kit has positive-edge flops with an active-low reset, and no set).
dfflegalize -cell {$_DFF_P_} 01 -cell {$_DFF_PN0_} 01
dfflibmap -liberty $lib
opt_clean
abc -liberty $lib
# Constants to tie cells; a buffer wherever two ports would be one net (ACT and READY,
# WLOFF and a state bit), so that the netlist needs no zero-volt source as a jumper.
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
insbuf -buf sg13g2_buf_1 A X
opt_clean
check -assert
stat -liberty $lib
write_verilog -noattr build/seq_yosys.v
# The top module is written as a .SUBCKT only when it is not marked as the top.
setattr -mod -unset top cupram_seq
write_spice -big_endian -neg VSS -pos VDD build/seq_yosys.spice
