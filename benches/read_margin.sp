* cupram read margin: butterfly of one bitcell with WL on and both bitlines at VDD
* Both halves come from the one instance XDUT (a run is one mismatch sample): sweep 1 forces Q
* through RFQ and reads QB; sweep 2 opens RFQ, forces QB through RFQB and reads Q. The post
* step (sizing.butterfly) takes the side of the largest square in the smaller lobe.
.include ../build/xschem/bitcell.spice

XDUT BL BLB WL VDDA 0 Q QB bitcell
VDDA VDDA 0 {vdd}
VWL WL 0 {vdd}
VBL BL 0 {vdd}
VBLB BLB 0 {vdd}
VFQ FQ 0 0
VFQB FQB 0 0
RFQ FQ Q 1
RFQB FQB QB 1e12

.control
set num_threads=1
op
let vtop = v(vdda)
set vtopv = "$&vtop"
save v(q) v(qb)
dc VFQ 0 $vtopv 0.005
wrdata butterfly_a.txt v(q) v(qb)
alter RFQ 1e12
alter RFQB 1
dc VFQB 0 $vtopv 0.005
wrdata butterfly_b.txt v(q) v(qb)
.endc
.end
