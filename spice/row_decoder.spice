* cupram row_decoder: A0..A3, WLEN and WLOFF to 16 word lines (hand-written).
* Two 2-to-4 static NAND predecoders: the low one (A0, A1) is gated by WLEN, so every word
* line stays low until WLEN rises, after the address registers and both predecoders have
* settled; the high one (A2, A3) has EN tied high. Row r = 4 * (A3 A2) + (A1 A0) is the NAND2
* of PL<r mod 4> and PH<r div 4>, then the NOR with WLOFF (VDD domain) in xschem/wl_driver.
* The word line's load is the array's word line (its cells and wire); the predecoded lines
* and WLOFF run the height of 16 rows and carry their estimated wire loads here.
.include ../build/xschem/predec.spice
.include ../build/xschem/wl_driver.spice

.subckt row_decoder A0 A1 A2 A3 WLEN WLOFF WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10
+ WL11 WL12 WL13 WL14 WL15 VDDP VSS
XPLO A0 A1 WLEN PL0 PL1 PL2 PL3 VDDP VSS predec
XPHI A2 A3 VDDP PH0 PH1 PH2 PH3 VDDP VSS predec
* predecoded lines: about 40 um of Metal1/Metal2 along the rows (0.2 fF/um) each
XCPL0 PL0 VSS cparasitic c=8f
XCPL1 PL1 VSS cparasitic c=8f
XCPL2 PL2 VSS cparasitic c=8f
XCPL3 PL3 VSS cparasitic c=8f
XCPH0 PH0 VSS cparasitic c=8f
XCPH1 PH1 VSS cparasitic c=8f
XCPH2 PH2 VSS cparasitic c=8f
XCPH3 PH3 VSS cparasitic c=8f
* WLOFF along the 16 drivers
XCWLOFF WLOFF VSS cparasitic c=8f
XR0 PL0 PH0 WLOFF WL0 VDDP VSS wl_driver
XR1 PL1 PH0 WLOFF WL1 VDDP VSS wl_driver
XR2 PL2 PH0 WLOFF WL2 VDDP VSS wl_driver
XR3 PL3 PH0 WLOFF WL3 VDDP VSS wl_driver
XR4 PL0 PH1 WLOFF WL4 VDDP VSS wl_driver
XR5 PL1 PH1 WLOFF WL5 VDDP VSS wl_driver
XR6 PL2 PH1 WLOFF WL6 VDDP VSS wl_driver
XR7 PL3 PH1 WLOFF WL7 VDDP VSS wl_driver
XR8 PL0 PH2 WLOFF WL8 VDDP VSS wl_driver
XR9 PL1 PH2 WLOFF WL9 VDDP VSS wl_driver
XR10 PL2 PH2 WLOFF WL10 VDDP VSS wl_driver
XR11 PL3 PH2 WLOFF WL11 VDDP VSS wl_driver
XR12 PL0 PH3 WLOFF WL12 VDDP VSS wl_driver
XR13 PL1 PH3 WLOFF WL13 VDDP VSS wl_driver
XR14 PL2 PH3 WLOFF WL14 VDDP VSS wl_driver
XR15 PL3 PH3 WLOFF WL15 VDDP VSS wl_driver
.ends row_decoder
