v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cupram bitline precharge and equaliser. PRE_N low (CLK low) pulls BL and BLB to VDDP and shorts them.
N-wells at VDDP.} -300 -420 0 0 0.3 0.3 {}
C {iopin.sym} -280 -320 0 0 {name=p1 lab=BL}
C {iopin.sym} -280 -290 0 0 {name=p2 lab=BLB}
C {ipin.sym} -280 -260 0 0 {name=p3 lab=PRE_N}
C {iopin.sym} -280 -230 0 0 {name=p4 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPBL l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPBL 0.6/0.13: restores BL from 0 V after a write (about 30 fF) in about 1 ns of the 10 ns CLK-low phase at ss_cold, 1.08 V; 1.0 um restored it in well under 1 ns, and its gate on PRE_N, switched every access in 16 columns, cost energy for nothing} 60 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=PRE_N}
C {lab_pin.sym} 20 -100 0 0 {name=l3 lab=VDDP}
C {lab_pin.sym} 20 -70 0 0 {name=l4 lab=BL}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MPBLB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPBLB 0.6/0.13: as MPBL (the column is symmetric)} 460 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -130 0 0 {name=l5 lab=VDDP}
C {lab_pin.sym} 380 -100 0 0 {name=l6 lab=PRE_N}
C {lab_pin.sym} 420 -100 0 0 {name=l7 lab=VDDP}
C {lab_pin.sym} 420 -70 0 0 {name=l8 lab=BLB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MPEQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPEQ 0.3/0.13: equaliser; only has to remove the residual split that the two pull-ups leave, so half their width} 60 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 0 {name=l9 lab=BL}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=PRE_N}
C {lab_pin.sym} 20 100 0 0 {name=l11 lab=VDDP}
C {lab_pin.sym} 20 130 0 0 {name=l12 lab=BLB}
