v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cupram sense amplifier, latch type with PMOS-isolated inputs. SAE low: MPIT and MPIB join the latch nodes ST and SB to BL and BLB
and the tail is off. SAE high: the inputs are cut off first, and the tail, on SAED (SAE through two inverters, a few tens of ps later),
then fires the cross-coupled pair on the split already isolated; SO = not SB = 1 when BL > BLB, held while SAE stays high.
The output is a NOR of SB and SAEBL (not SAE): while SAE is low SO sits at 0 and no output gate conducts, whatever level the latch
nodes take from a bitline that a write pulls to 0 or a read discharges. Logic on VDDP, n-wells at VDDP. SOD is a dummy output that
matches SO's gate and load on ST.} -300 -520 0 0 0.3 0.3 {}
C {iopin.sym} -280 -420 0 0 {name=p1 lab=BL}
C {iopin.sym} -280 -390 0 0 {name=p2 lab=BLB}
C {ipin.sym} -280 -360 0 0 {name=p3 lab=SAE}
C {opin.sym} -280 -330 0 0 {name=p4 lab=SO}
C {iopin.sym} -280 -300 0 0 {name=p5 lab=VDDP}
C {iopin.sym} -280 -270 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPIT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPIT 0.5/0.13: input isolation of BL: passes the split to ST in tens of ps (node about 5 fF) while SAE is low, small so that its charge kick at SAE stays small} 60 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=BL}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=SAE}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=ST}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MPIB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPIB 0.5/0.13: as MPIT, for BLB} 460 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -330 0 0 {name=l5 lab=BLB}
C {lab_pin.sym} 380 -300 0 0 {name=l6 lab=SAE}
C {lab_pin.sym} 420 -270 0 0 {name=l7 lab=SB}
C {lab_pin.sym} 420 -300 0 0 {name=l8 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.15u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP1 0.5/0.15: latch pull-up: 0.075 um2, pmos sigma(VTH) 8 mV each; restores the high node to VDDP} 60 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 0 {name=l9 lab=VDDP}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=SB}
C {lab_pin.sym} 20 -70 0 0 {name=l11 lab=ST}
C {lab_pin.sym} 20 -100 0 0 {name=l12 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MP2 l=0.15u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP2 0.5/0.15: as MP1} 460 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -130 0 0 {name=l13 lab=VDDP}
C {lab_pin.sym} 380 -100 0 0 {name=l14 lab=ST}
C {lab_pin.sym} 420 -70 0 0 {name=l15 lab=SB}
C {lab_pin.sym} 420 -100 0 0 {name=l16 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=0.15u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN1 1.0/0.15: latch input NMOS: 0.15 um2 (above 0.06 um2), nmos sigma(VTH) 10 mV each, 14 mV for the pair, under the 22 mV budget} 60 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 0 {name=l17 lab=ST}
C {lab_pin.sym} -20 100 0 0 {name=l18 lab=SB}
C {lab_pin.sym} 20 130 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} 20 100 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN2 l=0.15u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN2 1.0/0.15: as MN1} 460 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 70 0 0 {name=l21 lab=SB}
C {lab_pin.sym} 380 100 0 0 {name=l22 lab=ST}
C {lab_pin.sym} 420 130 0 0 {name=l23 lab=TAIL}
C {lab_pin.sym} 420 100 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MNT l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNT 2.0/0.13: tail: twice one input NMOS so the latch resolves in about 0.1 ns at ss_cold; on SAED, so it turns on after the inputs are isolated} 260 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 270 0 0 {name=l25 lab=TAIL}
C {lab_pin.sym} 180 300 0 0 {name=l26 lab=SAED}
C {lab_pin.sym} 220 330 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 220 300 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MPO l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPO 1.0/0.13: output NOR, SB input: drives SO to the output latch (a few fF) in tens of ps, in series with MPOE} 860 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -130 0 0 {name=l29 lab=NO1}
C {lab_pin.sym} 780 -100 0 0 {name=l30 lab=SB}
C {lab_pin.sym} 820 -70 0 0 {name=l31 lab=SO}
C {lab_pin.sym} 820 -100 0 0 {name=l32 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MNO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNO 0.5/0.13: output NOR, SB input; NMOS half the PMOS width} 860 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 70 0 0 {name=l33 lab=SO}
C {lab_pin.sym} 780 100 0 0 {name=l34 lab=SB}
C {lab_pin.sym} 820 130 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 820 100 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=MPD l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPD 1.0/0.13: dummy NOR on ST: same load as MPO/MNO on SB, so the latch stays balanced} 1160 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -130 0 0 {name=l37 lab=ND1}
C {lab_pin.sym} 1080 -100 0 0 {name=l38 lab=ST}
C {lab_pin.sym} 1120 -70 0 0 {name=l39 lab=SOD}
C {lab_pin.sym} 1120 -100 0 0 {name=l40 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MND l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MND 0.5/0.13: as MPD} 1160 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 70 0 0 {name=l41 lab=SOD}
C {lab_pin.sym} 1080 100 0 0 {name=l42 lab=ST}
C {lab_pin.sym} 1120 130 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1120 100 0 0 {name=l44 lab=VSS}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1500 0 0 0 {name=XDUM VDD=VDDP VSS=VSS prefix=sg13g2_ }
T {XDUM nand2_1: dummy load on SOD, the same gate as the output latch's isolation NAND on SO, so that the Miller load on ST matches that on SB (without it the amplifier showed -5 mV of systematic offset)} 1440 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 -20 0 0 {name=l45 lab=SOD}
C {lab_pin.sym} 1440 20 0 0 {name=l46 lab=VDDP}
C {lab_pin.sym} 1560 0 0 0 {name=l47 lab=SODY}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MPOE l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPOE 1.0/0.13: output NOR, enable input: off while SAE is low, so a latch node near mid-rail draws no current through the output} 860 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -270 0 0 {name=l101 lab=NO1}
C {lab_pin.sym} 780 -300 0 0 {name=l102 lab=SAEBL}
C {lab_pin.sym} 820 -330 0 0 {name=l103 lab=VDDP}
C {lab_pin.sym} 820 -300 0 0 {name=l104 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MNOE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNOE 0.5/0.13: output NOR, enable input: holds SO at 0 while SAE is low} 860 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 270 0 0 {name=l105 lab=SO}
C {lab_pin.sym} 780 300 0 0 {name=l106 lab=SAEBL}
C {lab_pin.sym} 820 330 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=MPDE l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPDE 1.0/0.13: as MPOE, for the dummy} 1160 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -270 0 0 {name=l109 lab=ND1}
C {lab_pin.sym} 1080 -300 0 0 {name=l110 lab=SAEBL}
C {lab_pin.sym} 1120 -330 0 0 {name=l111 lab=VDDP}
C {lab_pin.sym} 1120 -300 0 0 {name=l112 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=MNDE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNDE 0.5/0.13: as MNOE, for the dummy} 1160 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 270 0 0 {name=l113 lab=SOD}
C {lab_pin.sym} 1080 300 0 0 {name=l114 lab=SAEBL}
C {lab_pin.sym} 1120 330 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1120 300 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=MPE1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPE1 0.6/0.13: SAEBL = not SAE: drives the four NOR enables and the second inverter (about 3 fF)} 1860 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -70 0 0 {name=l117 lab=SAEBL}
C {lab_pin.sym} 1780 -100 0 0 {name=l118 lab=SAE}
C {lab_pin.sym} 1820 -130 0 0 {name=l119 lab=VDDP}
C {lab_pin.sym} 1820 -100 0 0 {name=l120 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MNE1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNE1 0.3/0.13: as MPE1, NMOS half the PMOS width} 1860 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 70 0 0 {name=l121 lab=SAEBL}
C {lab_pin.sym} 1780 100 0 0 {name=l122 lab=SAE}
C {lab_pin.sym} 1820 130 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 1820 100 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -100 0 0 {name=MPE2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPE2 1.0/0.13: SAED = SAE two inverters later: the tail's gate (2 um, about 3 fF) turns on after MPIT and MPIB are off} 2160 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -70 0 0 {name=l125 lab=SAED}
C {lab_pin.sym} 2080 -100 0 0 {name=l126 lab=SAEBL}
C {lab_pin.sym} 2120 -130 0 0 {name=l127 lab=VDDP}
C {lab_pin.sym} 2120 -100 0 0 {name=l128 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=MNE2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNE2 0.5/0.13: as MPE2, NMOS half the PMOS width} 2160 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 70 0 0 {name=l129 lab=SAED}
C {lab_pin.sym} 2080 100 0 0 {name=l130 lab=SAEBL}
C {lab_pin.sym} 2120 130 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 2120 100 0 0 {name=l132 lab=VSS}
