cupram read_current: read current of one bitcell, word line and both bitlines at VDD, Q = 0
* The bitcell (xschem/bitcell.sch, the extracted cell once drawn) with WL at VDD and BL, BLB held
* at VDD: the current that the cell storing Q = 0 draws from BL through its access and pull-down
* devices at the start of a read, the current that splits the bitlines. The stored state is set
* by .ic (held for the operating point only) and must still hold at the measurement. Prints
* iread_ua (current out of BL, positive), read 0.5 ns after the start. Mismatch samples give its
* sigma / mean, which the goal sense_margin takes for a 4 sigma weak cell.
.include ../build/xschem/bitcell.spice

XDUT BL BLB WL VDDA 0 Q QB bitcell
VDDA VDDA 0 {vdd}
VWL WL 0 {vdd}
VBL BL 0 {vdd}
VBLB BLB 0 {vdd}
.ic v(q)=0 v(qb)={vdd}

.control
set num_threads=1
tran 5p 0.6n
let ibl = 1
meas tran ibl find i(vbl) at=0.5n
let vq = 1e99
meas tran vq find v(q) at=0.5n
let vqb = -1e99
meas tran vqb find v(qb) at=0.5n
if ibl >= 0 | vq > 1e98 | vqb < -1e98
  echo "ERROR: read current or storage nodes not measured"
  quit 3
end
if vq > vqb
  echo "ERROR: the cell lost its state"
  quit 3
end
let iread = -ibl * 1e6
echo "iread_ua = $&iread"
.endc
.end
