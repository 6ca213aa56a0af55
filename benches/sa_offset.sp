cupram sa_offset: input offset of the sense amplifier as it is used, on moving bitlines, by bisection
* The sense amplifier (xschem/sense_amp.sch) on the bitline network of one column: 16 bitcells with
* their word lines low (rows store 0), the precharge on until 0.3 ns and then off, the write driver
* held off (WE low), and the 10 fF wire estimate of spice/column.spice on each bitline. From 0.4 ns
* one bitline is discharged by a steady current, standing in for the read current of a cell (a
* bench stimulus on the bitline, not a block of the macro): BLB for dv > 0, BL for dv < 0, |dv| x
* 60 uA/V (about 90 mV at SAE for dv = 90 mV). It keeps flowing while SAE rises and the pass gates
* close, so the latch sees the split as it moves. SAE rises at 1.0 ns through a kit inverter loaded
* as the control block's driver is (15 other amplifiers and the wire, about 50 fF); SO is read at
* 2.0 ns, while SAE is high.
* dv is bisected with alterparam and reset between -80 mV and +80 mV, 8 steps. The sample's
* mismatch stays the same across the steps. offset_mv is the split V(BL) - V(BLB) measured when
* SAE rises through 50 %, at the trip: the mean of that split in the last run that read 0 and the
* last that read 1 (positive: BL must exceed BLB by that much for SO = 1).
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

* the moving bitline: a steady discharge of one bitline from 0.4 ns
IBL BL VSS PWL(0 0 0.4n 0 0.42n {max(-dv, 0) * 60u})
IBLB BLB VSS PWL(0 0 0.4n 0 0.42n {max(dv, 0) * 60u})

* precharge on until 0.3 ns; SAE at 1.0 ns through a kit inverter with the load of 15 more amplifiers
VPREI pre_i 0 PWL(0 {vdd} 0.3n {vdd} 0.35n 0)
XDPRE PRE_N pre_i VDDP VSS sg13g2_inv_2
VSAEI sae_i 0 PWL(0 {vdd} 1.0n {vdd} 1.05n 0)
XDSAE SAE sae_i VDDP VSS sg13g2_inv_4
XCSAE SAE VSS cparasitic c=50f

* the rest of the bitline network, all held off
VOFF off 0 0
VON on 0 {vdd}
XPRE BL BLB PRE_N VDDP precharge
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
save v(so) v(vdd) v(bl) v(blb) v(sae)
* plots change with every tran: the search state is kept in shell variables
set lo = -0.08
set hi = 0.08
* end points first: they must bracket the trip
alterparam dv = -0.08
reset
tran 5p 2.1n
let vs = 1e99
meas tran vs find v(vdd) at=0.2n
let vhalf = vs/2
set vh = "$&vhalf"
let tsae = 1e99
meas tran tsae when v(sae)=$vh rise=1
let sov = 1e99
meas tran sov find v(so) at=2.0n
if sov > 1e98 | vs > 1e98 | tsae > 1e98
  echo "ERROR: SO or SAE not measured at dv = -80 mV"
  quit 3
end
let sa = 1e99
meas tran sa find v(bl) at=tsae
let sb = 1e99
meas tran sb find v(blb) at=tsae
let sp = sa - sb
set vh = "$&vhalf"
if sov gt $vh
  echo "ERROR: SO = 1 at dv = -80 mV, the offset lies outside the search"
  quit 3
end
set slo = "$&sp"
alterparam dv = 0.08
reset
tran 5p 2.1n
let tsae = 1e99
meas tran tsae when v(sae)=$vh rise=1
let sov = 1e99
meas tran sov find v(so) at=2.0n
if sov > 1e98 | tsae > 1e98
  echo "ERROR: SO or SAE not measured at dv = +80 mV"
  quit 3
end
if sov lt $vh
  echo "ERROR: SO = 0 at dv = +80 mV, the offset lies outside the search"
  quit 3
end
let sa = 1e99
meas tran sa find v(bl) at=tsae
let sb = 1e99
meas tran sb find v(blb) at=tsae
let sp = sa - sb
set shi = "$&sp"
repeat 8
  let mid = ($lo + $hi)/2
  set mids = "$&mid"
  alterparam dv = $mids
  reset
  tran 5p 2.1n
  let tsae = 1e99
  meas tran tsae when v(sae)=$vh rise=1
  let sov = 1e99
  meas tran sov find v(so) at=2.0n
  let sa = 1e99
  meas tran sa find v(bl) at=tsae
  let sb = 1e99
  meas tran sb find v(blb) at=tsae
  let sp = sa - sb
  if sov > 1e98 | tsae > 1e98 | sa > 1e98 | sb > 1e98
    echo "ERROR: SO, SAE or the split not measured at dv = $mids"
    quit 3
  end
  if sov gt $vh
    set hi = $mids
    set shi = "$&sp"
  else
    set lo = $mids
    set slo = "$&sp"
  end
end
let offset_mv = 500*($slo + $shi)
echo "offset_mv = $&offset_mv"
.endc
.end
