v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cupram output latch, VDD domain. XISO1 is the isolation NAND of SO: ISO_N = 0 turns its lower NMOS off, so a floating VDDP on SO
draws no crowbar current. STROBE here is the latch gate already isolated: the top level passes the control block's STROBE through one
isolation NAND and inverter for all 16 latches (ISO_N = 0 holds every latch closed), where each latch had its own pair before.
XLAT is loaded while STROBE is high and held otherwise; RST_N = 0 clears it at once (Q = 0); it drives Q (10 fF).
Kit standard cells, all on VDD.} -300 -520 0 0 0.3 0.3 {}
C {ipin.sym} -280 -420 0 0 {name=p1 lab=SO}
C {ipin.sym} -280 -390 0 0 {name=p2 lab=STROBE}
C {ipin.sym} -280 -360 0 0 {name=p3 lab=ISO_N}
C {ipin.sym} -280 -330 0 0 {name=p4 lab=RST_N}
C {opin.sym} -280 -300 0 0 {name=p5 lab=Q}
C {iopin.sym} -280 -270 0 0 {name=p6 lab=VDD}
C {iopin.sym} -280 -240 0 0 {name=p7 lab=VSS}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 0 0 0 {name=XISO1 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {XISO1 nand2_1: isolation NAND of SO; smallest drive, it loads only one inverter} -60 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 -20 0 0 {name=l101 lab=SO}
C {lab_pin.sym} -60 20 0 0 {name=l102 lab=ISO_N}
C {lab_pin.sym} 60 0 0 0 {name=l103 lab=SOB}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 0 0 0 {name=XINV1 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {XINV1 inv_1: restores the sense of SO for the latch input} 240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 0 0 0 {name=l107 lab=SOB}
C {lab_pin.sym} 340 0 0 0 {name=l108 lab=DL}
C {sg13g2_stdcells/sg13g2_dlhrq_1.sym} 600 100 0 0 {name=XLAT VDD=VDD VSS=VSS prefix=sg13g2_ }
T {XLAT dlhrq_1: kit latch, transparent while GATE (STROBE, isolated) is high, asynchronous clear while RESET_B = 0; its buffered output drives Q (10 fF) itself: a buf_2 after it cost two stages on the read path and 5 uA at tt} 540 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 510 100 0 0 {name=l111 lab=DL}
C {lab_pin.sym} 510 80 0 0 {name=l112 lab=STROBE}
C {lab_pin.sym} 510 120 0 0 {name=l113 lab=RST_N}
C {lab_pin.sym} 690 80 0 0 {name=l114 lab=Q}
