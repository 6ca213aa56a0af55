v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cupram 6T bitcell. Q is the node on BL: Q = 1 reads as BL high. N-well at VDDA, p-substrate at VSS.
Sizes from sizing/result.toml (make size: posynomial models and a GP, mean - 4 sigma at every sampled corner).} -300 -420 0 0 0.3 0.3 {}
C {iopin.sym} -280 -320 0 0 {name=p1 lab=BL}
C {iopin.sym} -280 -290 0 0 {name=p2 lab=BLB}
C {ipin.sym} -280 -260 0 0 {name=p3 lab=WL}
C {iopin.sym} -280 -230 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -280 -200 0 0 {name=p5 lab=VSS}
C {iopin.sym} -280 -170 0 0 {name=p6 lab=Q}
C {iopin.sym} -280 -140 0 0 {name=p7 lab=QB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPU1 l=0.130u w=0.150u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPU1 0.150/0.130: pull-up, sizing/result.toml (GP optimum on the 5 nm grid); binding rnm_ff_hot, wm_sf_cold; wpu and lpu at the kit minimum (the sampled box's lower end)} 60 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=QB}
C {lab_pin.sym} 20 -100 0 0 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 -70 0 0 {name=l4 lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MPD1 l=0.130u w=0.185u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MPD1 0.185/0.130: pull-down, sizing/result.toml (GP optimum on the 5 nm grid); binding rnm_ff_hot, wm_sf_cold; lpd at the kit minimum (the sampled box's lower end)} 60 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=Q}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=QB}
C {lab_pin.sym} 20 60 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 90 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MPU2 l=0.130u w=0.150u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPU2 0.150/0.130: as MPU1 (the cell is symmetric), sizing/result.toml} 460 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -130 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} 380 -100 0 0 {name=l10 lab=Q}
C {lab_pin.sym} 420 -100 0 0 {name=l11 lab=VDDA}
C {lab_pin.sym} 420 -70 0 0 {name=l12 lab=QB}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MPD2 l=0.130u w=0.185u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MPD2 0.185/0.130: as MPD1 (the cell is symmetric), sizing/result.toml} 460 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 30 0 0 {name=l13 lab=QB}
C {lab_pin.sym} 380 60 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 420 60 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 420 90 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MPG1 l=0.145u w=0.150u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MPG1 0.150/0.145: pass gate, sizing/result.toml (GP optimum on the 5 nm grid); binding rnm_ff_hot, wm_sf_cold; wpg at the kit minimum (the sampled box's lower end)} 60 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 230 0 0 {name=l17 lab=BL}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=WL}
C {lab_pin.sym} 20 260 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 290 0 0 {name=l20 lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 260 0 0 {name=MPG2 l=0.145u w=0.150u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MPG2 0.150/0.145: as MPG1 (the cell is symmetric), sizing/result.toml} 460 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 230 0 0 {name=l21 lab=BLB}
C {lab_pin.sym} 380 260 0 0 {name=l22 lab=WL}
C {lab_pin.sym} 420 260 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 290 0 0 {name=l24 lab=QB}
