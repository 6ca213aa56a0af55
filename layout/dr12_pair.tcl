# Design review DR-12: two columns abutted as in the array and extracted by Magic, to show that
# DIN and SO stay each column's own (only WL0..WL15, PRE_N, WE, WLOFF, SAE and the supplies run
# through). Run after make layout, from the project's root (make dr12):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/dr12_pair.tcl
# Writes build/layout/dr12/pair.spice (flat, nets named by the columns' own labels, e.g.
# column_0/sense_amp_0/DIN); scripts/dr12_check.py reads it.
# the column's width is the bitcell's: read ::BC_W from layout/bitcell.tcl, its one definition
set f [open layout/bitcell.tcl]
set ok [regexp -line {^set ::BC_W ([0-9.]+)$} [read $f] -> W]
close $f
if {!$ok} { error "layout/bitcell.tcl sets no ::BC_W" }
file mkdir build/layout/dr12
cd build/layout/dr12
# a pair saved by an earlier run (of another width) would bring its instances back
file delete -force pair.mag
addpath ..
load pair -silent
box values 0 0 0 0
foreach {i x} [list 0 0 1 $W] {
    box ${x}um 0um ${x}um 0um
    getcell column
}
save pair
extract all
ext2spice hierarchy off
ext2spice cthresh infinite
ext2spice -o pair.spice
quit -noprompt
