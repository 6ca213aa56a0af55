* cupram top level: 16 x 16 6T SRAM macro with a retention mode (hand-written).
* Ports (architecture, section 1): CLK RST_N CEN WEN A0..A3 D0..D15 PD Q0..Q15 READY VDD VSS.
*
* Domains: the sequencer, the power gate's gate drivers and the 16 output latches are on VDD
* (always on); input registers, control, row decoder and the array's periphery are on VDDP;
* the cells are on VDDA. Every VDDP-to-VDD crossing (SO0..SO15, STROBE) enters an output latch
* through its isolation NAND (ISO_N). WLOFF and ISO_N are made and buffered on VDD.
* Input registers: kit sg13g2_dfrbpq_1 on VDDP (the 16 data registers: latches), reset tied off (a register reset can never
* read as "write word 0"); CE_R = not CEN and WR_R = not WEN are registered active high.
* Estimated wire loads (kit cparasitic, about 0.2 fF/um of routing) on the rails and on the
* long lines that the array's netlist does not already carry.
.include ../build/seq.spice
.include ../build/xschem/power_gate.spice
.include ../build/xschem/sae_delay.spice
.include ../build/xschem/control.spice
.include ../build/xschem/out_latch.spice
.include row_decoder.spice
.include array.spice

.subckt cupram CLK RST_N CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13
+ D14 D15 PD Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 READY VDD VSS

* ---- always-on: sequencer and its drivers
XSEQ CLK RST_N PD SLP_P SLP_T SLP_A WLOFF_S ISO_S ACT READY VDD VSS cupram_seq
* HP's gate is 360 um of PMOS at L 0.18 um (about 1 pF), HA's 80 um: buffers keep the flops' loads small
XBSP SLEEP_P SLP_P VDD VSS sg13g2_buf_4
XBST SLEEP_T SLP_T VDD VSS sg13g2_buf_1
XBSA SLEEP_A SLP_A VDD VSS sg13g2_buf_2
* WLOFF: 16 row drivers and 16 write drivers (about 100 um of gate); ISO_N: 32 NAND inputs
XBWL WLOFF WLOFF_S VDD VSS sg13g2_buf_4
XBISO ISO_N ISO_S VDD VSS sg13g2_buf_2
XPG VDD SLEEP_P SLEEP_T SLEEP_A VDDP VDDA power_gate
XCSLP SLEEP_P VSS cparasitic c=10f
XCSLA SLEEP_A VSS cparasitic c=10f
XCWLOFF WLOFF VSS cparasitic c=20f
XCISO ISO_N VSS cparasitic c=15f

* ---- rails: VDDP and VDDA grids over the macro (about 1 mm of rail each)
XCVDDP VDDP VSS cparasitic c=200f
XCVDDA VDDA VSS cparasitic c=100f
XCVDD VDD VSS cparasitic c=200f

* ---- input registers on VDDP (clock buffered on VDDP; 6 register clock pins and the wire)
* CLKP also clocks the control block: one buffer of the CLK pin for both, where the control had an
* inverter pair of its own (2.2 uA at tt); 6 register clocks, the clock gate and the control's
* five clock inputs (about 22 um of gate), and the wire on to the control block (5 fF more)
XBCK CLKP CLK VDDP VSS sg13g2_buf_4
XCCLKP CLKP VSS cparasitic c=15f
XICE CEN_B CEN VDDP VSS sg13g2_inv_1
XIWE WEN_B WEN VDDP VSS sg13g2_inv_1
* The 16 data registers are latches (the output latch's storage cell, xschem/q_latch.sch, its reset
* tied off), open while DG = not (CLKDG or WE) is high. CLKDG comes from a kit clock gate (latch open
* while CLK is low, so the request is set up before the edge as for any register) and is high only in
* the CLK-high phase of a write: the latches close at the write edge, as a register captures, and
* open again only once CLK is low and WE has fallen, so DIN holds while the write drivers use it. In
* other cycles DR follows D, which the write drivers ignore while WE is low. Kit registers clocked
* at write edges drew 15.5 uA at tt (16 of them, about 39 fC each a write, a third in their own
* clock inverters); these latches take one shared pair of gate lines.
XWRQ WREQ CEN_B WEN_B VDDP VSS sg13g2_and2_1
* wires from the pin inverters to the registers and the clock gate (about 10 um each). Without
* them the access bench at sf_cold -40 C stopped with "timestep too small" 0.4 ns after the first
* CLK falling edge, as the clock gate's latch opened (reported on the CEN pin driver's node)
XCCEB CEN_B VSS cparasitic c=2f
XCWEB WEN_B VSS cparasitic c=2f
XCWRQ WREQ VSS cparasitic c=2f
XCGD CLKDG CLKP WREQ VDDP VSS sg13g2_lgcp_1
XCCLKDG CLKDG VSS cparasitic c=2f
* DG: 16 clock NMOS and feedback PMOS (1.16 um each); DGB: 16 clock PMOS and feedback NMOS (1.02 um
* each); each line runs along the 16 latches (about 20 fF); WE's branch from the control (5 fF)
XDGN DG CLKDG WE VDDP VSS sg13g2_nor2_2
XDGB DGB DG VDDP VSS sg13g2_inv_2
XCDG DG VSS cparasitic c=20f
XCDGB DGB VSS cparasitic c=20f
XCWED WE VSS cparasitic c=5f
XRCE CE_R CLKP CEN_B VDDP VDDP VSS sg13g2_dfrbpq_1
XRWR WR_R CLKP WEN_B VDDP VDDP VSS sg13g2_dfrbpq_1
XRA0 AR0 CLKP A0 VDDP VDDP VSS sg13g2_dfrbpq_1
XRA1 AR1 CLKP A1 VDDP VDDP VSS sg13g2_dfrbpq_1
XRA2 AR2 CLKP A2 VDDP VDDP VSS sg13g2_dfrbpq_1
XRA3 AR3 CLKP A3 VDDP VDDP VSS sg13g2_dfrbpq_1
XRD0 D0 DG DGB VSS DR0 VDDP VSS q_latch
XRD1 D1 DG DGB VSS DR1 VDDP VSS q_latch
XRD2 D2 DG DGB VSS DR2 VDDP VSS q_latch
XRD3 D3 DG DGB VSS DR3 VDDP VSS q_latch
XRD4 D4 DG DGB VSS DR4 VDDP VSS q_latch
XRD5 D5 DG DGB VSS DR5 VDDP VSS q_latch
XRD6 D6 DG DGB VSS DR6 VDDP VSS q_latch
XRD7 D7 DG DGB VSS DR7 VDDP VSS q_latch
XRD8 D8 DG DGB VSS DR8 VDDP VSS q_latch
XRD9 D9 DG DGB VSS DR9 VDDP VSS q_latch
XRD10 D10 DG DGB VSS DR10 VDDP VSS q_latch
XRD11 D11 DG DGB VSS DR11 VDDP VSS q_latch
XRD12 D12 DG DGB VSS DR12 VDDP VSS q_latch
XRD13 D13 DG DGB VSS DR13 VDDP VSS q_latch
XRD14 D14 DG DGB VSS DR14 VDDP VSS q_latch
XRD15 D15 DG DGB VSS DR15 VDDP VSS q_latch
* address lines to the predecoders, data lines to the write drivers (about 20 um each)
XCA0 AR0 VSS cparasitic c=4f
XCA1 AR1 VSS cparasitic c=4f
XCA2 AR2 VSS cparasitic c=4f
XCA3 AR3 VSS cparasitic c=4f
XCD0 DR0 VSS cparasitic c=4f
XCD1 DR1 VSS cparasitic c=4f
XCD2 DR2 VSS cparasitic c=4f
XCD3 DR3 VSS cparasitic c=4f
XCD4 DR4 VSS cparasitic c=4f
XCD5 DR5 VSS cparasitic c=4f
XCD6 DR6 VSS cparasitic c=4f
XCD7 DR7 VSS cparasitic c=4f
XCD8 DR8 VSS cparasitic c=4f
XCD9 DR9 VSS cparasitic c=4f
XCD10 DR10 VSS cparasitic c=4f
XCD11 DR11 VSS cparasitic c=4f
XCD12 DR12 VSS cparasitic c=4f
XCD13 DR13 VSS cparasitic c=4f
XCD14 DR14 VSS cparasitic c=4f
XCD15 DR15 VSS cparasitic c=4f

* ---- control and row decoder (VDDP)
XCTL CLKP CE_R WR_R ACT PRE_N WLEN WE SAE STROBE VDDP VSS control
* routes from the control block to the array's edge (the array carries 0.5 fF a column)
XCPRE PRE_N VSS cparasitic c=5f
XCWE WE VSS cparasitic c=5f
XCSAE SAE VSS cparasitic c=5f
XCWLEN WLEN VSS cparasitic c=5f
XCSTR STROBE VSS cparasitic c=5f
XDEC AR0 AR1 AR2 AR3 WLEN WLOFF WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13
+ WL14 WL15 VDDP VSS row_decoder

* ---- array (cells on VDDA, periphery on VDDP)
XARR WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N
+ DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15 WE WLOFF SAE
+ SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7 SO8 SO9 SO10 SO11 SO12 SO13 SO14 SO15 VDDA VDDP VSS array

* ---- output latches (VDD): clocked-inverter input on SO, latch reset by RST_N, Q into 10 fF
* STROBE crosses into VDD once: one isolation NAND and inverter drive the 16 latches' gates (GLS,
* 16 gate inputs and the wire along the latches, about 15 fF), where each latch had its own pair
* (they drew 6 uA of the 26 uA of the 16 latches at tt in a block run of one latch).
XISOS STBS STROBE ISO_N VDD VSS sg13g2_nand2_2
XGLS GLS STBS VDD VSS sg13g2_inv_4
XCGLS GLS VSS cparasitic c=15f
XOL0 SO0 GLS ISO_N RST_N Q0 VDD VSS out_latch
XOL1 SO1 GLS ISO_N RST_N Q1 VDD VSS out_latch
XOL2 SO2 GLS ISO_N RST_N Q2 VDD VSS out_latch
XOL3 SO3 GLS ISO_N RST_N Q3 VDD VSS out_latch
XOL4 SO4 GLS ISO_N RST_N Q4 VDD VSS out_latch
XOL5 SO5 GLS ISO_N RST_N Q5 VDD VSS out_latch
XOL6 SO6 GLS ISO_N RST_N Q6 VDD VSS out_latch
XOL7 SO7 GLS ISO_N RST_N Q7 VDD VSS out_latch
XOL8 SO8 GLS ISO_N RST_N Q8 VDD VSS out_latch
XOL9 SO9 GLS ISO_N RST_N Q9 VDD VSS out_latch
XOL10 SO10 GLS ISO_N RST_N Q10 VDD VSS out_latch
XOL11 SO11 GLS ISO_N RST_N Q11 VDD VSS out_latch
XOL12 SO12 GLS ISO_N RST_N Q12 VDD VSS out_latch
XOL13 SO13 GLS ISO_N RST_N Q13 VDD VSS out_latch
XOL14 SO14 GLS ISO_N RST_N Q14 VDD VSS out_latch
XOL15 SO15 GLS ISO_N RST_N Q15 VDD VSS out_latch
.ends cupram
