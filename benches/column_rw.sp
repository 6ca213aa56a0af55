cupram column_rw: one bit column written and read back through its own control lines
* The column (spice/column.spice) alone, loaded on SO by its next stage, the output latch
* (xschem/out_latch.sch). Every control line and word line is driven by a kit inverter from a
* 50 ps PWL edge, so the column sees real edges. The timing is that of architecture section 2 with
* fixed offsets from CLK rising at T (CLK itself is not simulated here; the control and decoder make
* these edges in the macro): PRE_N rises at T+0.3 ns and falls at T+10.3 ns; the word line and WE are
* high from T+1.0 to T+9.5 ns (WL falls before PRE_N falls); SAE is high from T+2.0 to T+9.8 ns and
* STROBE from T+2.2 to T+9.0 ns, in read cycles only. CLK rises at T = 10 + 20 k ns, cycle k = 0..7:
*   k=0 write 1 to row 15   k=1 write 0 to row 0    k=2 read row 15   k=3 read row 0
*   k=4 write 0 to row 15   k=5 write 1 to row 0    k=6 read row 15   k=7 read row 0
* Row 15 is the near end of the bitlines (next to the write driver and the sense amplifier), row 0
* the far end (next to the precharge). Both start at the opposite value (.ic), so every write flips
* its cell. Rows 1..14 hold 0.
* Each word-line driver also carries 15 fF for the 15 other columns' access gates and wire (about
* 1 fF a column) that it drives in the array.
* Prints: split_mv_k (V(BL) - V(BLB) at SAE 50 %, k = 2 3 6 7), so_k (SO at T+8 ns, in V),
* q_k (output latch Q at T+9.5 ns), t_so_after_sae_ps_k (SAE 50 % to SO's last 50 % crossing, in
* reads of 1; negative when SO has followed BLB through the open input before SAE), wr_k
* (cell node Q after each write, in V), correct_reads (of 4), correct_writes (of 4) and
* correct_bits, their sum (8 when all are right): the figure of the column's own row.
* Under signoff/column.toml the column is the extracted layout (Magic, C only).

.include ../spice/column.spice
.include ../build/xschem/out_latch.spice

VDD  VDD  0 {vdd}
VDDP VDDP 0 {vdd}
VDDA VDDA 0 {vdd}
VSS  VSS  0 0

* ---- drivers: kit inverters, inputs are the inverse of the wanted line
VPREI pre_i 0 PULSE({vdd} 0 10.3n 50p 50p 9.95n 20n)
XDPRE PRE_N pre_i VDDP VSS sg13g2_inv_4
VWEI we_i 0 PWL(0 {vdd} 11n {vdd} 11.05n 0 19.5n 0 19.55n {vdd}
+ 31n {vdd} 31.05n 0 39.5n 0 39.55n {vdd}
+ 91n {vdd} 91.05n 0 99.5n 0 99.55n {vdd}
+ 111n {vdd} 111.05n 0 119.5n 0 119.55n {vdd})
XDWE WE we_i VDDP VSS sg13g2_inv_1
VDINI din_i 0 PWL(0 0 25n 0 25.05n {vdd} 105n {vdd} 105.05n 0)
XDDIN DIN din_i VDDP VSS sg13g2_inv_1
VSAEI sae_i 0 PWL(0 {vdd} 52n {vdd} 52.05n 0 59.8n 0 59.85n {vdd}
+ 72n {vdd} 72.05n 0 79.8n 0 79.85n {vdd}
+ 132n {vdd} 132.05n 0 139.8n 0 139.85n {vdd}
+ 152n {vdd} 152.05n 0 159.8n 0 159.85n {vdd})
XDSAE SAE sae_i VDDP VSS sg13g2_inv_2
VSTRI str_i 0 PWL(0 {vdd} 52.2n {vdd} 52.25n 0 59n 0 59.05n {vdd}
+ 72.2n {vdd} 72.25n 0 79n 0 79.05n {vdd}
+ 132.2n {vdd} 132.25n 0 139n 0 139.05n {vdd}
+ 152.2n {vdd} 152.25n 0 159n 0 159.05n {vdd})
XDSTR STROBE str_i VDDP VSS sg13g2_inv_1
* WLOFF released (0, VDD domain), ISO_N released (1), RST_N low for the first 5 ns then high
VWLOFFI wloff_i 0 {vdd}
XDWLOFF WLOFF wloff_i VDD VSS sg13g2_inv_1
VRSTI rst_i 0 PWL(0 {vdd} 5n {vdd} 5.05n 0)
XDRST RST_N rst_i VDD VSS sg13g2_inv_1
VISOI iso_i 0 0
XDISO ISO_N iso_i VDD VSS sg13g2_inv_1

* ---- word lines: rows 15 and 0 pulse, the others are held low by their drivers
VWL15I wl15_i 0 PWL(0 {vdd} 11n {vdd} 11.05n 0 19.5n 0 19.55n {vdd}
+ 51n {vdd} 51.05n 0 59.5n 0 59.55n {vdd}
+ 91n {vdd} 91.05n 0 99.5n 0 99.55n {vdd}
+ 131n {vdd} 131.05n 0 139.5n 0 139.55n {vdd})
VWL0I wl0_i 0 PWL(0 {vdd} 31n {vdd} 31.05n 0 39.5n 0 39.55n {vdd}
+ 71n {vdd} 71.05n 0 79.5n 0 79.55n {vdd}
+ 111n {vdd} 111.05n 0 119.5n 0 119.55n {vdd}
+ 151n {vdd} 151.05n 0 159.5n 0 159.55n {vdd})
VWLIDLE wlidle_i 0 {vdd}
XDWL0 WL0 wl0_i VDDP VSS sg13g2_inv_2
XDWL1 WL1 wlidle_i VDDP VSS sg13g2_inv_2
XDWL2 WL2 wlidle_i VDDP VSS sg13g2_inv_2
XDWL3 WL3 wlidle_i VDDP VSS sg13g2_inv_2
XDWL4 WL4 wlidle_i VDDP VSS sg13g2_inv_2
XDWL5 WL5 wlidle_i VDDP VSS sg13g2_inv_2
XDWL6 WL6 wlidle_i VDDP VSS sg13g2_inv_2
XDWL7 WL7 wlidle_i VDDP VSS sg13g2_inv_2
XDWL8 WL8 wlidle_i VDDP VSS sg13g2_inv_2
XDWL9 WL9 wlidle_i VDDP VSS sg13g2_inv_2
XDWL10 WL10 wlidle_i VDDP VSS sg13g2_inv_2
XDWL11 WL11 wlidle_i VDDP VSS sg13g2_inv_2
XDWL12 WL12 wlidle_i VDDP VSS sg13g2_inv_2
XDWL13 WL13 wlidle_i VDDP VSS sg13g2_inv_2
XDWL14 WL14 wlidle_i VDDP VSS sg13g2_inv_2
XDWL15 WL15 wl15_i VDDP VSS sg13g2_inv_2
XCWL0 WL0 VSS cparasitic c=15f
XCWL15 WL15 VSS cparasitic c=15f

* ---- the block and its next stage
XCOL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N DIN WE WLOFF SAE SO VDDA VDDP VSS column
XOL SO STROBE ISO_N RST_N Q VDD VSS out_latch
CQ Q VSS 10f

* ---- initial state: rows 15 and 0 opposite to their first write, rows 1..14 hold 0
.ic v(xcol.q15)=0 v(xcol.qb15)={vdd} v(xcol.q0)={vdd} v(xcol.qb0)=0
+ v(xcol.q14)=0 v(xcol.qb14)={vdd} v(xcol.q1)=0 v(xcol.qb1)={vdd} v(xcol.q2)=0 v(xcol.qb2)={vdd}
+ v(xcol.q3)=0 v(xcol.qb3)={vdd} v(xcol.q4)=0 v(xcol.qb4)={vdd} v(xcol.q5)=0 v(xcol.qb5)={vdd}
+ v(xcol.q6)=0 v(xcol.qb6)={vdd} v(xcol.q7)=0 v(xcol.qb7)={vdd} v(xcol.q8)=0 v(xcol.qb8)={vdd}
+ v(xcol.q9)=0 v(xcol.qb9)={vdd} v(xcol.q10)=0 v(xcol.qb10)={vdd} v(xcol.q11)=0 v(xcol.qb11)={vdd}
+ v(xcol.q12)=0 v(xcol.qb12)={vdd} v(xcol.q13)=0 v(xcol.qb13)={vdd}

.control
save v(vdd) v(xcol.bl) v(xcol.blb) v(sae) v(so) v(q) v(xcol.q15) v(xcol.q0) v(wl15) v(wl0) v(pre_n) v(we)
tran 5p 170n
let vsup = 1e99
meas tran vsup find v(vdd) at=1n
if vsup > 1e98
  echo "ERROR: supply not measured"
  quit 3
end
let vh = vsup/2
let bad = 0
* ---- reads: k = 2 (row 15, 1), 3 (row 0, 0), 6 (row 15, 0), 7 (row 0, 1); SAE rise n = 1..4
let nrd = 0
let okrd = 0
let exp = vector(4)
let exp[0] = 1
let exp[1] = 0
let exp[2] = 0
let exp[3] = 1
let tk = vector(4)
let tk[0] = 50e-9
let tk[1] = 70e-9
let tk[2] = 130e-9
let tk[3] = 150e-9
foreach n 1 2 3 4
  let idx = $n - 1
  let tsae = 1e99
  meas tran tsae when v(sae)=vh rise=$n
  if tsae > 1e98
    echo "ERROR: SAE rise $n not found"
    quit 3
  end
  let vbl = 1e99
  let vblb = 1e99
  meas tran vbl find v(xcol.bl) at=tsae
  meas tran vblb find v(xcol.blb) at=tsae
  let split = vbl - vblb
  if vbl > 1e98 | vblb > 1e98
    echo "ERROR: split at SAE rise $n not measured"
    quit 3
  end
  let tkv = tk[idx]
  let t8 = tkv + 8e-9
  let t95 = tkv + 9.5e-9
  let sov = 1e99
  meas tran sov find v(so) at=t8
  let qv = 1e99
  meas tran qv find v(q) at=t95
  if sov > 1e98
    echo "ERROR: SO not measured in read $n"
    quit 3
  end
  if qv > 1e98
    echo "ERROR: Q not measured in read $n"
    quit 3
  end
  let ev = exp[idx]
  let sol = sov gt vh
  let ql = qv gt vh
  let k = floor(tkv/20e-9)
  set kk = "$&k"
  if sol eq ev
    if ql eq ev
      let okrd = okrd + 1
    end
  end
  let split_mv = 1000*split
  echo "split_mv_$kk = $&split_mv"
  echo "so_$kk = $&sov"
  echo "q_$kk = $&qv"
  if ev gt 0.5
    let tso = 1e99
    meas tran tso when v(so)=vh cross=LAST from=tkv to=t8
    if tso > 1e98
      echo "ERROR: SO did not rise in read $n"
      quit 3
    end
    let tso_ps = 1e12*(tso - tsae)
    echo "t_so_after_sae_ps_$kk = $&tso_ps"
  end
end
* ---- writes: k = 0 (row 15, 1), 1 (row 0, 0), 4 (row 15, 0), 5 (row 0, 1), cell node Q at T+9.8 ns
let okwr = 0
let w0 = 1e99
meas tran w0 find v(xcol.q15) at=19.8n
let w1 = 1e99
meas tran w1 find v(xcol.q0) at=39.8n
let w4 = 1e99
meas tran w4 find v(xcol.q15) at=99.8n
let w5 = 1e99
meas tran w5 find v(xcol.q0) at=119.8n
if w0 > 1e98 | w1 > 1e98 | w4 > 1e98 | w5 > 1e98
  echo "ERROR: a cell node after a write was not measured"
  quit 3
end
if w0 > vh
  let okwr = okwr + 1
end
if w1 < vh
  let okwr = okwr + 1
end
if w4 < vh
  let okwr = okwr + 1
end
if w5 > vh
  let okwr = okwr + 1
end
echo "wr_0 = $&w0"
echo "wr_1 = $&w1"
echo "wr_4 = $&w4"
echo "wr_5 = $&w5"
echo "correct_reads = $&okrd"
echo "correct_writes = $&okwr"
let okall = okrd + okwr
echo "correct_bits = $&okall"
.endc
.end
