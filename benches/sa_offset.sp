cupram sa_offset: input offset of the sense amplifier on its bitline network, by bisection
* The sense amplifier (xschem/sense_amp.sch) on the bitline network of one column: 16 bitcells with
* their word lines low (rows store 0), the precharge held off (PRE_N high), the write driver held off
* (WE low), and the 10 fF wire estimate of spice/column.spice on each bitline. The split is set by the
* bench through 1 kohm (a source impedance standing in for the cell that holds BLB at read): BL at VDD,
* BLB at VDD - dv. SAE rises at 0.5 ns through a kit inverter; SO is read at 1.6 ns.
* dv is bisected with alterparam and reset between -80 mV and +80 mV, 8 steps (resolution 0.6 mV).
* The sample's mismatch stays the same across the steps. offset_mv is the split V(BL) - V(BLB) at which
* SO turns from 0 to 1 (positive: BL must exceed BLB by that much).
* SO is loaded by its next stage, the output latch (xschem/out_latch.sch), held closed (STROBE low).

.include ../build/xschem/bitcell.spice
.include ../build/xschem/precharge.spice
.include ../build/xschem/write_driver.spice
.include ../build/xschem/sense_amp.spice
.include ../build/xschem/out_latch.spice

.param dv=0

VDD  VDD  0 {vdd}
VDDP VDDP 0 {vdd}
VDDA VDDA 0 {vdd}
VSS  VSS  0 0

* the split, through the source impedance
VBLS bls 0 {vdd}
RBL bls BL 1k
VBLBS blbs 0 {vdd - dv}
RBLB blbs BLB 1k

* SAE through a kit inverter from a 50 ps edge
VSAEI sae_i 0 PWL(0 {vdd} 0.5n {vdd} 0.55n 0)
XDSAE SAE sae_i VDDP VSS sg13g2_inv_2

* the rest of the bitline network, all held off
VOFF off 0 0
VON on 0 {vdd}
XPRE BL BLB on VDDP precharge
XWD BL BLB off off off VDDP VSS write_driver
XB0 BL BLB off VDDA VSS q0 qb0 bitcell
XB1 BL BLB off VDDA VSS q1 qb1 bitcell
XB2 BL BLB off VDDA VSS q2 qb2 bitcell
XB3 BL BLB off VDDA VSS q3 qb3 bitcell
XB4 BL BLB off VDDA VSS q4 qb4 bitcell
XB5 BL BLB off VDDA VSS q5 qb5 bitcell
XB6 BL BLB off VDDA VSS q6 qb6 bitcell
XB7 BL BLB off VDDA VSS q7 qb7 bitcell
XB8 BL BLB off VDDA VSS q8 qb8 bitcell
XB9 BL BLB off VDDA VSS q9 qb9 bitcell
XB10 BL BLB off VDDA VSS q10 qb10 bitcell
XB11 BL BLB off VDDA VSS q11 qb11 bitcell
XB12 BL BLB off VDDA VSS q12 qb12 bitcell
XB13 BL BLB off VDDA VSS q13 qb13 bitcell
XB14 BL BLB off VDDA VSS q14 qb14 bitcell
XB15 BL BLB off VDDA VSS q15 qb15 bitcell
XCBL BL VSS cparasitic c=10f
XCBLB BLB VSS cparasitic c=10f
.ic v(q0)=0 v(qb0)={vdd} v(q1)=0 v(qb1)={vdd} v(q2)=0 v(qb2)={vdd} v(q3)=0 v(qb3)={vdd}
+ v(q4)=0 v(qb4)={vdd} v(q5)=0 v(qb5)={vdd} v(q6)=0 v(qb6)={vdd} v(q7)=0 v(qb7)={vdd}
+ v(q8)=0 v(qb8)={vdd} v(q9)=0 v(qb9)={vdd} v(q10)=0 v(qb10)={vdd} v(q11)=0 v(qb11)={vdd}
+ v(q12)=0 v(qb12)={vdd} v(q13)=0 v(qb13)={vdd} v(q14)=0 v(qb14)={vdd} v(q15)=0 v(qb15)={vdd}

XSA BL BLB SAE SO VDDP VSS sense_amp
XOL SO off VDD VDD q_out VDD VSS out_latch
CQ q_out VSS 10f

.control
set num_threads=1
save v(so) v(vdd) v(bl) v(blb)
* plots change with every tran: the search state is kept in shell variables
set lo = -0.08
set hi = 0.08
* end points first: they must bracket the trip
alterparam dv = -0.08
reset
tran 5p 1.8n
let vs = 1e99
meas tran vs find v(vdd) at=0.2n
let sov = 1e99
meas tran sov find v(so) at=1.6n
if sov > 1e98 | vs > 1e98
  echo "ERROR: SO not measured at dv = -80 mV"
  quit 3
end
let vhalf = vs/2
set vh = "$&vhalf"
if sov gt $vh
  echo "ERROR: SO = 1 at dv = -80 mV, the offset lies outside the search"
  quit 3
end
alterparam dv = 0.08
reset
tran 5p 1.8n
let sov = 1e99
meas tran sov find v(so) at=1.6n
if sov > 1e98
  echo "ERROR: SO not measured at dv = +80 mV"
  quit 3
end
if sov lt $vh
  echo "ERROR: SO = 0 at dv = +80 mV, the offset lies outside the search"
  quit 3
end
repeat 8
  let mid = ($lo + $hi)/2
  set mids = "$&mid"
  alterparam dv = $mids
  reset
  tran 5p 1.8n
  let sov = 1e99
  meas tran sov find v(so) at=1.6n
  if sov > 1e98
    echo "ERROR: SO not measured at dv = $mids"
    quit 3
  end
  if sov gt $vh
    set hi = $mids
  else
    set lo = $mids
  end
end
let offset_mv = 500*($lo + $hi)
echo "offset_mv = $&offset_mv"
.endc
.end
