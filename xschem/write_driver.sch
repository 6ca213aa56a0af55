v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cupram write driver. DIN = 1 with WE = 1 pulls BLB low (writes 1); DIN = 0 with WE = 1 pulls BL low (writes 0).
Each pull-down's enable is a NOR3 of (WLOFF, not WE, data): WLOFF, at VDD level, turns the NOR's top PMOS off and its NMOS
on, so both enables sit at VSS whatever VDDP does while it ramps or floats. Logic on VDDP, n-wells at VDDP.} -300 -520 0 0 0.3 0.3 {}
C {iopin.sym} -280 -420 0 0 {name=p1 lab=BL}
C {iopin.sym} -280 -390 0 0 {name=p2 lab=BLB}
C {ipin.sym} -280 -360 0 0 {name=p3 lab=DIN}
C {ipin.sym} -280 -330 0 0 {name=p4 lab=WE}
C {ipin.sym} -280 -300 0 0 {name=p5 lab=WLOFF}
C {iopin.sym} -280 -270 0 0 {name=p6 lab=VDDP}
C {iopin.sym} -280 -240 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPI1 0.5/0.13: input inverter of DIN; drives two NOR inputs (about 3 fF)} 60 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=DIN}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=DINB}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNI1 0.3/0.13: as MPI1, NMOS about half the PMOS width for a mid-rail trip} 60 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=DINB}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=DIN}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MPI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPI2 0.5/0.13: input inverter of WE, as MPI1} 360 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -130 0 0 {name=l9 lab=VDDP}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=WE}
C {lab_pin.sym} 320 -70 0 0 {name=l11 lab=WEB}
C {lab_pin.sym} 320 -100 0 0 {name=l12 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MNI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNI2 0.3/0.13: as MNI1} 360 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 70 0 0 {name=l13 lab=WEB}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=WE}
C {lab_pin.sym} 320 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 100 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MPA1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPA1 0.9/0.13: top of a 3-PMOS stack; WLOFF = 1 (VDD) turns it off; 3 x 0.3 um so the stack drives like one 0.3 um PMOS} 660 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -330 0 0 {name=l17 lab=VDDP}
C {lab_pin.sym} 580 -300 0 0 {name=l18 lab=WLOFF}
C {lab_pin.sym} 620 -270 0 0 {name=l19 lab=NA1}
C {lab_pin.sym} 620 -300 0 0 {name=l20 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MPA2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPA2 0.9/0.13: as MPA1} 660 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -230 0 0 {name=l21 lab=NA1}
C {lab_pin.sym} 580 -200 0 0 {name=l22 lab=WEB}
C {lab_pin.sym} 620 -170 0 0 {name=l23 lab=NA2}
C {lab_pin.sym} 620 -200 0 0 {name=l24 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MPA3 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPA3 0.9/0.13: as MPA1} 660 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -130 0 0 {name=l25 lab=NA2}
C {lab_pin.sym} 580 -100 0 0 {name=l26 lab=DINB}
C {lab_pin.sym} 620 -70 0 0 {name=l27 lab=ENB}
C {lab_pin.sym} 620 -100 0 0 {name=l28 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MNA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNA1 0.5/0.13: WLOFF pull-down on the enable: holds ENB at VSS while WLOFF = 1; wider than the logic NMOS so it wins any leakage of the stack} 660 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 70 0 0 {name=l29 lab=ENB}
C {lab_pin.sym} 580 100 0 0 {name=l30 lab=WLOFF}
C {lab_pin.sym} 620 130 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 100 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNA2 0.3/0.13: NOR pull-down for not WE} 660 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 170 0 0 {name=l33 lab=ENB}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=WEB}
C {lab_pin.sym} 620 230 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNA3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNA3 0.3/0.13: NOR pull-down for not DIN} 660 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 270 0 0 {name=l37 lab=ENB}
C {lab_pin.sym} 580 300 0 0 {name=l38 lab=DINB}
C {lab_pin.sym} 620 330 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 620 300 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MPB1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPB1 0.9/0.13: as MPA1} 960 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -330 0 0 {name=l41 lab=VDDP}
C {lab_pin.sym} 880 -300 0 0 {name=l42 lab=WLOFF}
C {lab_pin.sym} 920 -270 0 0 {name=l43 lab=NB1}
C {lab_pin.sym} 920 -300 0 0 {name=l44 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MPB2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPB2 0.9/0.13: as MPA1} 960 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -230 0 0 {name=l45 lab=NB1}
C {lab_pin.sym} 880 -200 0 0 {name=l46 lab=WEB}
C {lab_pin.sym} 920 -170 0 0 {name=l47 lab=NB2}
C {lab_pin.sym} 920 -200 0 0 {name=l48 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MPB3 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPB3 0.9/0.13: as MPA1} 960 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -130 0 0 {name=l49 lab=NB2}
C {lab_pin.sym} 880 -100 0 0 {name=l50 lab=DIN}
C {lab_pin.sym} 920 -70 0 0 {name=l51 lab=EN}
C {lab_pin.sym} 920 -100 0 0 {name=l52 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MNB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNB1 0.5/0.13: as MNA1: WLOFF pull-down on the enable} 960 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 70 0 0 {name=l53 lab=EN}
C {lab_pin.sym} 880 100 0 0 {name=l54 lab=WLOFF}
C {lab_pin.sym} 920 130 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 920 100 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MNB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNB2 0.3/0.13: as MNA2} 960 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 170 0 0 {name=l57 lab=EN}
C {lab_pin.sym} 880 200 0 0 {name=l58 lab=WEB}
C {lab_pin.sym} 920 230 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 920 200 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MNB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNB3 0.3/0.13: NOR pull-down for DIN} 960 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 270 0 0 {name=l61 lab=EN}
C {lab_pin.sym} 880 300 0 0 {name=l62 lab=DIN}
C {lab_pin.sym} 920 330 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 920 300 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MNBL l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNBL 1.0/0.13: bitline pull-down: takes BL (about 40 fF) near 0 V within about 0.2 ns and holds it far below the cell trip point against the 0.15 um cell pull-up} 1260 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 70 0 0 {name=l65 lab=BL}
C {lab_pin.sym} 1180 100 0 0 {name=l66 lab=EN}
C {lab_pin.sym} 1220 130 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1220 100 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MNBLB l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNBLB 1.0/0.13: as MNBL} 1560 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 70 0 0 {name=l69 lab=BLB}
C {lab_pin.sym} 1480 100 0 0 {name=l70 lab=ENB}
C {lab_pin.sym} 1520 130 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1520 100 0 0 {name=l72 lab=VSS}
