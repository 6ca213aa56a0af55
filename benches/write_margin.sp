* cupram write margin: bitline trip voltage of one bitcell with WL on
* One DC sweep of the phase voltage VT carries the cell's state from phase to phase (each point
* starts from the last): t in [0, 1] sweeps BL from VDD to 0 with Q = 1 at the start (nodeset),
* which writes Q = 0; t in [1, 2] returns BL to VDD; t in [2, 3] sweeps BLB from VDD to 0, which
* writes Q = 1 back. The post step (sizing.trip) takes the bitline voltage at which each of the
* two writes flips the cell and prints the lower one (the worse side of this sample).
.include ../build/xschem/bitcell.spice

XDUT BL BLB WL VDDA 0 Q QB bitcell
VDDA VDDA 0 {vdd}
VWL WL 0 {vdd}
VT T 0 0
BBL BL 0 V = pwl(v(T), 0, {vdd}, 1, 0, 2, {vdd}, 3, {vdd})
BBLB BLB 0 V = pwl(v(T), 0, {vdd}, 2, {vdd}, 3, 0)
.nodeset v(q)={vdd} v(qb)=0

.control
set num_threads=1
save v(bl) v(blb) v(q) v(qb)
dc VT 0 3 0.001
wrdata trip.txt v(bl) v(blb) v(q) v(qb)
.endc
.end
