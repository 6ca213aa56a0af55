cupram model block: the extracted column's bitline capacitance and its cell's read current
* Run by benches/model_bench.py in $SIGNOFF_DIR (header.spice and cells.spice are signoff's).
* Two extracted columns, every row but row 15 at Q = 0, row 15 at Q = 1 (the word that the model's
* read takes), precharge on until 0.3 ns and then off, SAE, WE and DIN low:
* - XCA, every word line low: from 0.5 ns a steady 10 uA (a bench stimulus, not a block of the
*   macro) discharges BLB, the bitline that a read of 1 discharges; c_bl = 10 uA x the time that
*   BLB takes from 20 mV to 220 mV below its precharged level / 200 mV, with every junction and
*   gate on the bitline at the voltages of a read's first 200 mV;
* - XCB, WL15 raised by a 50 ps PWL edge at 0.5 ns, BL and BLB held at VDDP by sources: the read
*   current i_read is the current that BLB's source gives less BL's (the unselected cells' leakage
*   from BL, which slows the split), 0.5 ns after the edge, the current that splits the bitlines
*   at the start of a read (as benches/read_current.sp takes it for one cell).
.include header.spice
.include cells.spice
.option reltol=1e-4 klu

VVDDP VDDP 0 {vdd}
VVDDA VDDA 0 {vdd}
VSS VSS 0 0
VPRE PRE_N 0 PWL(0 0 0.3n 0 0.35n {vdd})
VWL WL 0 PWL(0 0 0.5n 0 0.55n {vdd})
XCA VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS PRE_N VSS VSS VSS VSS SOA
+ VDDA VDDP VSS column
IBLB xca.blb VSS PWL(0 0 0.5n 0 0.51n 10u)
XCB VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WL VDDP VSS VSS VSS VSS SOB
+ VDDA VDDP VSS column
VBL xcb.bl VSS {vdd}
VBLB xcb.blb VSS {vdd}
.ic v(xca.q0)=0 v(xca.qb0)={vdd} v(xca.q1)=0 v(xca.qb1)={vdd} v(xca.q2)=0 v(xca.qb2)={vdd}
+ v(xca.q3)=0 v(xca.qb3)={vdd} v(xca.q4)=0 v(xca.qb4)={vdd} v(xca.q5)=0 v(xca.qb5)={vdd}
+ v(xca.q6)=0 v(xca.qb6)={vdd} v(xca.q7)=0 v(xca.qb7)={vdd} v(xca.q8)=0 v(xca.qb8)={vdd}
+ v(xca.q9)=0 v(xca.qb9)={vdd} v(xca.q10)=0 v(xca.qb10)={vdd} v(xca.q11)=0 v(xca.qb11)={vdd}
+ v(xca.q12)=0 v(xca.qb12)={vdd} v(xca.q13)=0 v(xca.qb13)={vdd} v(xca.q14)=0 v(xca.qb14)={vdd}
+ v(xca.q15)={vdd} v(xca.qb15)=0
.ic v(xcb.q0)=0 v(xcb.qb0)={vdd} v(xcb.q1)=0 v(xcb.qb1)={vdd} v(xcb.q2)=0 v(xcb.qb2)={vdd}
+ v(xcb.q3)=0 v(xcb.qb3)={vdd} v(xcb.q4)=0 v(xcb.qb4)={vdd} v(xcb.q5)=0 v(xcb.qb5)={vdd}
+ v(xcb.q6)=0 v(xcb.qb6)={vdd} v(xcb.q7)=0 v(xcb.qb7)={vdd} v(xcb.q8)=0 v(xcb.qb8)={vdd}
+ v(xcb.q9)=0 v(xcb.qb9)={vdd} v(xcb.q10)=0 v(xcb.qb10)={vdd} v(xcb.q11)=0 v(xcb.qb11)={vdd}
+ v(xcb.q12)=0 v(xcb.qb12)={vdd} v(xcb.q13)=0 v(xcb.qb13)={vdd} v(xcb.q14)=0 v(xcb.qb14)={vdd}
+ v(xcb.q15)={vdd} v(xcb.qb15)=0

.control
set num_threads=1
save v(vddp) v(xca.blb) v(wl) i(vbl) i(vblb) v(xcb.q15) v(xcb.qb15)
tran 5p 2n 0 20p
let tend = time[length(time)-1]
if tend < 1.99e-9
  echo "ERROR: the transient stopped early"
  quit 3
end
linearize
wrdata model_bitline_wave.txt v(vddp) v(xca.blb) v(wl) i(vbl) i(vblb) v(xcb.q15) v(xcb.qb15)
quit 0
.endc
.end
