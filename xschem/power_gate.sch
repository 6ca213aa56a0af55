v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cupram power gate. HP main periphery header, HPT trickle header (wake ramp), HA array header, DR diode that holds VDDA at its retention point.
SLEEP_P, SLEEP_T, SLEEP_A active high (1 = that header off). PMOS bulks at VDD (the headers' n-well).} -300 -420 0 0 0.3 0.3 {}
C {iopin.sym} -280 -320 0 0 {name=p1 lab=VDD}
C {ipin.sym} -280 -290 0 0 {name=p2 lab=SLEEP_P}
C {ipin.sym} -280 -260 0 0 {name=p3 lab=SLEEP_T}
C {ipin.sym} -280 -230 0 0 {name=p4 lab=SLEEP_A}
C {iopin.sym} -280 -200 0 0 {name=p5 lab=VDDP}
C {iopin.sym} -280 -170 0 0 {name=p6 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MHP l=0.18u w=360u ng=180 m=1 model=sg13_lv_pmos spiceprefix=X}
T {HP 360/0.18, 180 fingers of 2 um. Its drop is resistive: the periphery's peaks last 0.2 to 0.5 ns, ten times HP's RC on VDDP's 1.5 pF.
At 1.08 V and a 32.4 mV (3%) drop it passes 2.78 mA at ss 125 C and 3.46 mA at ss -40 C (11.7 and 9.4 ohm; the 160/0.13 it replaces: 1.77 and 2.04 mA),
and off, with VDDP at 0.3 V, leaks 4.2 nA at tt 27 C 1.2 V and 1.36 uA at ff 125 C 1.32 V (160/0.13: 4.9 nA and 1.76 uA). The longer channel
cuts the off current per um more than the on current: 160/0.13 drooped VDDP 41.0 mV at ss_cold 125 C (access bench), and 200/0.13 would leak 21% more.
DC runs of HP alone; the droop with this HP is the access bench's figure.} 60 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SLEEP_P}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MHPT l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {HPT 1.2/0.13: alone it ramps 1.25 pF of VDDP with a 63% time of about 5 ns at tt 1.2 V (1 um: 6.1 ns, 1.5 um: 4.5 ns);
in-rush peak 0.37 mA at 1 um and 0.54 mA at 1.5 um at ff, -40 C, 1.32 V, so 1.2 um stays under 0.5 mA.} 60 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=SLEEP_T}
C {lab_pin.sym} 20 200 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 20 230 0 0 {name=l8 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MHA l=0.13u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
T {HA 80/0.13, 40 fingers of 2 um: 31 ohm at ss_cold, 1.08 V; the array's peak (16 read currents plus a write, about 1 mA)
drops 31 mV (under 3%). Off, its leakage also feeds VDDA in retention, beside DR.} 60 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=SLEEP_A}
C {lab_pin.sym} 20 400 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 20 430 0 0 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MDR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {DR 1/0.13, diode (gate and drain at VDDA): with HA off and 256 first-cut cells, the DC retention point is
0.77 V at fs_hot and 0.82 V at ss_cold (1.08 V), 1.01 V at tt 1.2 V (0.15 um: 0.66, 0.74, 0.93 V); see the hold margin bench.} 60 510 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=VDDA}
C {lab_pin.sym} 20 600 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 20 630 0 0 {name=l16 lab=VDDA}
