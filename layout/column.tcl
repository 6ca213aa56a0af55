# cupram bit column, drawn in Magic (IHP SG13G2, sg13_lv MOS only).
#
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/column.tcl
# (make layout). Writes build/layout/{bitcell,precharge,write_driver,sense_amp,column}.mag and
# build/layout/column.gds (with its subcells) and build/layout/bitcell.gds, then prints Magic's
# own DRC count for each cell (the sign-off DRC is the kit's KLayout deck, run by signoff).
#
# Floorplan (architecture, section 6), top to bottom: precharge and equaliser; rows 0 to 15 of
# bitcells mirrored in pairs; write driver; sense amplifier; SO and DIN leave at the bottom edge.
# Everything fits the bitcell's width (3.94 um; the periphery is drawn 3.79 um wide and placed
# 0.075 um in), devices folded along the column; the column is 47.40 um tall (sense amplifier
# 15.70, write driver 8.10 and 0.40 to the array, array 18.48, 2.12 to the precharge (NW.b1),
# precharge 2.60).
#   Metal2, vertical: BL (x 0.845) and BLB (3.095) the full height of the array, jogging to the
#     periphery's 0.875 and 3.065 just outside it, symmetric about the centre (1.97); VSS (0.435,
#     3.505) and VDDA (centre) through the array; DIN and SO at the bottom edge, each the
#     column's own.
#   Metal3, horizontal: a word line a row, VSS at each VDDA/VSS edge of the array, and across
#     the periphery the shared control lines PRE_N, WE, WLOFF, SAE and the VDDP and VSS rails, all
#     through-lines labelled at both side edges; inside a block, short pieces only (the sense
#     amplifier's SO and SOD cross there), never touching a side edge.
#   Metal4, vertical: BL and BLB through the write driver down to the sense amplifier, DIN up
#     from the bottom edge to the write driver, VDDP over the array from the precharge's rail to
#     the lower periphery's, VSS joining the periphery's rails; inside the sense amplifier SAE
#     from its through-line up to the input devices and the SAE inverters, and SAED from the
#     inverters down to the tail's gate.
#   Wells: the array's n-well (VDDA) is one stripe down the middle of the array, 0.975 um inside
#     each side edge; the periphery's n-wells (VDDP) span the column's width (they join the next
#     column's, same net) and stay at least 1.8 um from the array's (NW.b1) and 0.9 um inside the
#     bottom edge, where the output latch's well (VDD) abuts. The array's stripe is nearer the
#     side edges than NW.b1 allows against a well of another net: the block beside the array's
#     first and last column keeps its wells 0.825 um (1.8 - 0.975) beyond that edge, not every
#     column.
#   Substrate ties (VSS): at both side edges of every VDDA/VSS edge of the array (every row pair,
#     shared with the next column), one in the write driver and one at the bottom of the sense
#     amplifier; n-well ties abutted to the pull-ups' sources at every VDDA edge and in each
#     periphery well.
# The sizes drawn are those of the leaves' schematics as they stand (xschem/precharge.sch,
# write_driver.sch, sense_amp.sch); a change there needs the matching change here.

set ::COLUMN_BUILD 1
source [file join [file dirname [info script]] bitcell.tcl]

set CW 3.79
set CX 1.895

proc R {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# x mirrored about the column's centre
proc mx {x} { return [expr {$::BC_W - $x}] }
# Via1 (drawn 0.20 square, cut 0.19) centred at x y, with Metal1 and Metal2 around it
# (0.045 um beyond the via on the long side, 0.005 on the other: V1.c, V1.c1)
proc V1 {x y {dir h}} {
    set a 0.10
    if {$dir eq "h"} { set ex 0.145; set ey 0.105 } else { set ex 0.105; set ey 0.145 }
    R m1 [expr {$x-$ex}] [expr {$y-$ey}] [expr {$x+$ex}] [expr {$y+$ey}]
    R m2 [expr {$x-$ex}] [expr {$y-$ey}] [expr {$x+$ex}] [expr {$y+$ey}]
    R via1 [expr {$x-$a}] [expr {$y-$a}] [expr {$x+$a}] [expr {$y+$a}]
}
proc V2 {x y {dir h}} {
    set a 0.10
    if {$dir eq "h"} { set ex 0.145; set ey 0.105 } else { set ex 0.105; set ey 0.145 }
    R m2 [expr {$x-$ex}] [expr {$y-$ey}] [expr {$x+$ex}] [expr {$y+$ey}]
    R m3 [expr {$x-$ex}] [expr {$y-$ey}] [expr {$x+$ex}] [expr {$y+$ey}]
    R via2 [expr {$x-$a}] [expr {$y-$a}] [expr {$x+$a}] [expr {$y+$a}]
}
proc V3 {x y {dir h}} {
    set a 0.10
    if {$dir eq "h"} { set ex 0.145; set ey 0.105 } else { set ex 0.105; set ey 0.145 }
    R m3 [expr {$x-$ex}] [expr {$y-$ey}] [expr {$x+$ex}] [expr {$y+$ey}]
    R m4 [expr {$x-$ex}] [expr {$y-$ey}] [expr {$x+$ex}] [expr {$y+$ey}]
    R via3 [expr {$x-$a}] [expr {$y-$a}] [expr {$x+$a}] [expr {$y+$a}]
}
# A poly contact pad (0.30 poly around a 0.16 cut) centred at x y, Metal1 0.05 beyond the cut
# along dir (h or v)
proc PC {x y {dir v}} {
    R poly [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    R pc [expr {$x-0.08}] [expr {$y-0.08}] [expr {$x+0.08}] [expr {$y+0.08}]
    if {$dir eq "v"} {
        R m1 [expr {$x-0.08}] [expr {$y-0.13}] [expr {$x+0.08}] [expr {$y+0.13}]
    } else {
        R m1 [expr {$x-0.13}] [expr {$y-0.08}] [expr {$x+0.13}] [expr {$y+0.08}]
    }
}
# A column of diffusion contacts: cut box x1..x1+0.16 by y1..y2 (Magic arrays the cuts) and
# Metal1 0.05 beyond it at both ends
proc DCV {ctype x1 y1 y2} {
    R $ctype $x1 $y1 [expr {$x1+0.16}] $y2
    R m1 $x1 [expr {$y1-0.05}] [expr {$x1+0.16}] [expr {$y2+0.05}]
}
# A row of diffusion contacts: cut box x1..x2 by y1..y1+0.16, Metal1 0.05 beyond at both ends
proc DCH {ctype x1 x2 y1} {
    R $ctype $x1 $y1 $x2 [expr {$y1+0.16}]
    R m1 [expr {$x1-0.05}] $y1 [expr {$x2+0.05}] [expr {$y1+0.16}]
}
proc LBL {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}
proc newcell {name} {
    # a fresh cell: anything saved by an earlier run is dropped first
    if {[lsearch [cellname list allcells] $name] >= 0} { cellname delete $name }
    load $name -silent
    box values 0 0 0 0
    select top cell
    erase *
}

# =====================================================================================
# Precharge and equaliser (xschem/precharge.sch): MPBL, MPBLB 0.6/0.13 and MPEQ 0.3/0.13,
# PMOS on VDDP with their gates on PRE_N. Vertical gates: one strip BL | PRE_N | VDDP | PRE_N |
# BLB (MPBL, MPBLB, W 0.6 along the column) above the equaliser's strip BL | PRE_N | BLB
# (W 0.3); the three gates meet on one poly bar between the strips. Symmetric about the
# column's centre. Local origin: the lower edge of the equaliser's diffusion.
proc draw_precharge {} {
    global CW CX
    newcell precharge
    # diffusions
    R pdiff 1.235 0.0 2.555 0.30
    R pdiff 1.235 0.77 2.555 1.37
    # gates: MPEQ at the centre, MPBL and MPBLB either side of the VDDP contacts
    R poly 1.83 -0.18 1.96 0.70
    R poly 1.575 0.57 1.705 1.95
    R poly 2.085 0.57 2.215 1.95
    R poly 0.80 0.57 2.215 0.70
    R poly 0.80 0.57 0.93 1.20
    PC 0.95 1.05 v
    # contacts: BL column, VDDP column (upper strip), BLB column
    DCV pdc 1.305 0.07 0.23
    DCV pdc 1.305 0.84 1.30
    DCV pdc 2.325 0.07 0.23
    DCV pdc 2.325 0.84 1.30
    DCV pdc 1.815 0.84 1.30
    # BL and BLB: one Metal1 bar each over both strips, out to their Metal2 lines
    R m1 1.305 0.02 1.465 1.35
    R m1 2.325 0.02 2.485 1.35
    R m1 0.70 0.02 1.465 0.28
    R m1 2.325 0.02 3.09 0.28
    V1 0.80 0.15
    V1 2.99 0.15
    R m2 0.70 -0.60 0.90 0.25
    R m2 2.89 -0.60 3.09 0.25
    # n-well tie (VDDP) above the strips, on the VDDP contacts' Metal1
    R nsd 1.645 2.10 2.145 2.40
    DCH nsc 1.815 1.975 2.17
    R m1 1.815 0.79 1.975 2.38
    # VDDP: via stack onto the Metal3 rail, PRE_N: via stack onto its through-line
    V1 1.895 1.60 v
    R m2 1.795 1.45 1.995 2.45
    V2 1.895 2.30 v
    V1 0.95 1.05 v
    R m1 0.79 0.89 1.11 1.21
    R m2 0.80 0.75 1.10 1.35
    V2 0.95 1.05
    R m3 0 0.95 $CW 1.15
    R m3 0 2.20 $CW 2.40
    # Metal4 VDDP line starts here and runs down over the array
    V3 1.895 2.30 v
    R m4 1.795 -0.60 1.995 2.445
    # n-well over the whole width (the next column's joins it)
    R nwell 0 -0.31 $CW 2.64
    foreach side {0 1} {
        set xa [expr {$side ? $CW - 0.30 : 0.10}]
        LBL PRE_N metal3 $xa 0.95 [expr {$xa+0.20}] 1.15
        LBL VDDP metal3 $xa 2.20 [expr {$xa+0.20}] 2.40
    }
    LBL BL metal2 0.70 0.05 0.90 0.25
    LBL BLB metal2 2.89 0.05 3.09 0.25
    property FIXED_BBOX "0 0 $CW 2.60"
}

# =====================================================================================
# Sense amplifier (xschem/sense_amp.sch). Vertical gates on horizontal strips, symmetric about
# the column's centre: contact columns C0 1.365, C1 1.895, C2 2.425 and two gate lines between
# them, PL 1.63 and PR 2.16. Bottom to top:
#   NAND (kit sg13g2_nand2_1's devices, dummy load on SOD): N 0.74 VSS | VDDP | net1 | SOD | SODY
#     and P 1.12 VDDP | VDDP | SODY | SOD | VDDP
#   S6 (N, W 1.0)  TAIL | SAED | VSS | SAED | TAIL            MNT as two 1.0 fingers
#   S5 (N, W 0.5)  SO | SB | VSS | ST | SOD                   MNO, MND (NOR inputs on the latch)
#   S4 (N, W 1.0)  ST | SB | TAIL | ST | SB                   MN1, MN2
#   -- gap: the n-well edge and the latch's cross-coupling (ST at the upper, SB at the lower pad)
#   S3 (P, W 0.5)  BL | SAE | ST | SB | VDDP | ST | SB | SAE | BLB   MPIT, MP1, MP2, MPIB
#   -- the SAE bar of MPIT and MPIB, then the gate pads of ST (left) and SB (right)
#   S2 (P, W 1.0)  SOD | ST | ND1 | SAEBL | VDDP | SAEBL | NO1 | SB | SO   MPD, MPDE, MPOE, MPO
#   S9 (P)         SAED | SAEBL | VDDP | SAE | SAEBL          MPE2 (W 1.0), MPE1 (W 0.6)
#   -- the n-well edge; the SAEBL pad on PL
#   S8 (N)         SAED | SAEBL | VSS | SAE | SAEBL           MNE2 (W 0.5), MNE1 (W 0.3)
#   -- the SAE pad on PR
#   S7 (N, W 0.5)  SOD | SAEBL | VSS | SAEBL | SO             MNDE, MNOE
# The latch's lines PL (SB) and PR (ST) run from S5 to S3 only. Above S3 the series NOR stacks
# sit in one strip with their own gates; PL carries SAEBL from S2 through S9 and S8 to S7 (S2's
# and S7's right gates join it by a bar), PR carries SAE through S9 and S8. The NOR outputs sit
# on the outer columns, so SO and SOD cross once, on Metal3 under S3.
# Metal2: SO 0.95 from the bottom edge to S5, over to 3.45 on Metal3 under S3, and 2.84 above
# it; SOD 2.84 from the NAND to S5, over to 0.35 under S3, and 0.95 above it; ST 1.365, SB 2.425,
# TAIL 1.895. Metal4: SAE 2.45 (from its Metal3 through-line to MPIT's bar and to S9/S8), SAED
# 1.365 (from S9/S8 down to MNT's pad), VSS 3.64 (0.45 clear of BLB), VDDP 1.895; BL and BLB
# reach MPIT and MPIB from above. Local origin: the column's bottom edge.
proc sa_strip {dtype ctype y1 y2 cols {ctop 0.07}} {
    # cols: list of {x net}; a net of "-" gets no contact
    set x1 [expr {[lindex $cols 0 0] - 0.15}]
    set x2 [expr {[lindex $cols end 0] + 0.15}]
    R $dtype $x1 $y1 $x2 $y2
    foreach c $cols {
        lassign $c x net
        if {$net ne "-"} { DCV $ctype [expr {$x - 0.08}] [expr {$y1 + 0.07}] [expr {$y2 - $ctop}] }
    }
}
# an inverter pair strip (S9, S8): the left part (gate PL) y1..y2l, the right part (gate PR)
# y1..y2r, stepped 0.07 um left of PR; C1 contacted over the common height only
proc sa_pair {dtype ctype y1 y2l y2r} {
    R $dtype 1.215 $y1 2.025 $y2l
    R $dtype 2.025 $y1 2.575 $y2r
    DCV $ctype 1.285 [expr {$y1 + 0.07}] [expr {$y2l - 0.07}]
    DCV $ctype 1.815 [expr {$y1 + 0.07}] [expr {$y2r - 0.07}]
    DCV $ctype 2.345 [expr {$y1 + 0.07}] [expr {$y2r - 0.07}]
}
proc draw_sense_amp {} {
    global CW CX
    newcell sense_amp
    set C0 1.365; set C1 1.895; set C2 2.425
    set PL 1.63; set PR 2.16
    # ---- NAND dummy (bottom): N strip 0.20-0.94, P strip 1.86-2.98
    sa_strip ndiff ndc 0.20 0.94 [list [list $C0 VSS] [list $C1 -] [list $C2 SODY]]
    sa_strip pdiff pdc 1.86 2.98 [list [list $C0 VDDP] [list $C1 SODY] [list $C2 VDDP]]
    R poly [expr {$PL-0.065}] 0.02 [expr {$PL+0.065}] 3.16
    R poly [expr {$PR-0.065}] 0.02 [expr {$PR+0.065}] 3.16
    # gate pads in the gap: VDDP (left line) at x 1.03, SOD (right line) at x 2.76
    R poly 1.03 1.33 $PL 1.46
    PC 1.03 1.40 h
    R poly $PR 1.45 2.76 1.58
    PC 2.76 1.515 h
    # SODY: P centre column down to N right column
    R m1 1.815 1.20 1.975 1.91
    R m1 1.815 1.06 2.505 1.22
    R m1 2.345 0.89 2.505 1.22
    # ---- S6: MNT in two fingers, 3.90-4.90; SAED lines joined below by a poly bar with a pad
    sa_strip ndiff ndc 3.90 4.90 [list [list $C0 TAIL] [list $C1 VSS] [list $C2 TAIL]]
    R poly [expr {$PL-0.065}] 3.59 [expr {$PL+0.065}] 5.08
    R poly [expr {$PR-0.065}] 3.59 [expr {$PR+0.065}] 5.08
    R poly [expr {$PL-0.065}] 3.59 [expr {$PR+0.065}] 3.72
    PC $C1 3.50 h
    # ---- S5 5.45-5.95, S4 6.25-7.25 (N); S3 8.31-8.81 (P)
    sa_strip ndiff ndc 5.45 5.95 [list [list $C0 SO] [list $C1 VSS] [list $C2 SOD]]
    sa_strip ndiff ndc 6.25 7.25 [list [list $C0 ST] [list $C1 TAIL] [list $C2 SB]] 0.15
    sa_strip pdiff pdc 8.31 8.81 [list [list 0.855 BL] [list $C0 ST] [list $C1 VDDP] [list $C2 SB] [list 2.935 BLB]]
    # latch gate lines: L 0.13 over the output stage's inputs (S5), 0.15 over the latch (S4, S3)
    foreach x [list $PL $PR] {
        R poly [expr {$x-0.065}] 5.27 [expr {$x+0.065}] 8.99
        R poly [expr {$x-0.075}] 6.07 [expr {$x+0.075}] 7.43
        R poly [expr {$x-0.075}] 8.13 [expr {$x+0.075}] 8.99
    }
    # MPIT, MPIB gates (SAE), joined above S3 by a bar with a pad
    R poly 1.045 8.13 1.175 9.30
    R poly 2.615 8.13 2.745 9.30
    R poly 1.045 9.17 2.745 9.30
    PC $C1 9.32 h
    # cross-coupling pads in the gap: SB (left line) at 1.75 / 7.52, ST (right line) at 2.04 / 8.00
    R poly [expr {$PL-0.065}] 7.37 1.90 7.67
    PC 1.75 7.52 h
    R poly 1.89 7.85 [expr {$PR+0.065}] 8.15
    PC 2.04 8.00 h
    # ---- S2 10.26-11.26: the NOR stacks; ST and SB gates with pads below (9.75), the SAEBL gates
    # on PL and on a short PR gate joined to PL by a bar above
    sa_strip pdiff pdc 10.26 11.26 [list [list 1.055 SOD] [list 1.32 -] [list 1.63 -] [list $C1 VDDP] [list 2.16 -] [list 2.47 -] [list 2.735 SO]]
    R poly 1.255 9.60 1.385 11.44
    PC 1.32 9.75 h
    R poly 2.405 9.60 2.535 11.44
    PC 2.47 9.75 h
    R poly [expr {$PR-0.065}] 10.08 [expr {$PR+0.065}] 11.57
    R poly [expr {$PL-0.065}] 11.44 [expr {$PR+0.065}] 11.57
    # ---- S9 11.93 (P): MPE2 1.0 under PL, MPE1 0.6 under PR
    sa_pair pdiff pdc 11.93 12.93 12.53
    # ---- S8 13.55 (N): MNE2 0.5 under PL, MNE1 0.3 under PR
    sa_pair ndiff ndc 13.55 14.05 13.85
    # ---- S7 14.66-15.16 (N): MNDE, MNOE
    sa_strip ndiff ndc 14.66 15.16 [list [list $C0 SOD] [list $C1 VSS] [list $C2 SO]]
    # PL: SAEBL from S2 to the bar over S7; PR: SAE over S9 and S8 to its pad (2.30, 14.15);
    # S7's right gate joined to PL by the top bar; the SAEBL pad on PL between S9 and S8
    R poly [expr {$PL-0.065}] 10.08 [expr {$PL+0.065}] 15.47
    R poly [expr {$PR-0.065}] 11.75 [expr {$PR+0.065}] 14.30
    PC 2.30 14.15 h
    R poly [expr {$PR-0.065}] 14.48 [expr {$PR+0.065}] 15.47
    R poly [expr {$PL-0.065}] 15.34 [expr {$PR+0.065}] 15.47
    PC $PL 13.24 h

    # ---- Metal1 joins
    # VSS: S5 and S6 centre columns; S8 and S7 centre columns
    R m1 1.815 4.85 1.975 5.50
    R m1 1.815 13.78 1.975 14.73
    # VDDP: S2 and S9 centre columns
    R m1 1.815 11.20 1.975 12.00
    # SAEBL: S9 and S8 right columns, and the pad on PL
    R m1 2.345 12.46 2.505 13.62
    R m1 1.50 13.16 2.505 13.32
    # ST at the upper pad, SB at the lower pad, each from its Metal2 line
    R m1 1.22 7.895 2.17 8.105
    R m1 1.62 7.415 2.57 7.625
    # ---- Metal2 lines and their vias
    # ST 1.365: S3, gap, S4, and up to S2's ST gate pad
    V1 $C0 8.56 v
    R m1 [expr {$C0-0.105}] 8.33 [expr {$C0+0.105}] 8.79
    V1 $C0 8.00 v
    V1 $C0 6.75 v
    V1 $C0 9.75 v
    R m1 1.19 9.58 1.47 9.92
    R m2 [expr {$C0-0.1}] 6.60 [expr {$C0+0.1}] 9.895
    # SB 2.425, likewise
    V1 $C2 8.56 v
    R m1 [expr {$C2-0.105}] 8.33 [expr {$C2+0.105}] 8.79
    V1 $C2 7.52 v
    V1 $C2 6.75 v
    V1 $C2 9.75 v
    R m1 2.32 9.58 2.60 9.92
    R m2 [expr {$C2-0.1}] 6.60 [expr {$C2+0.1}] 9.895
    # TAIL: S4 centre down to S6's outer columns
    V1 $C1 6.75 v
    R m2 [expr {$C1-0.1}] 4.60 [expr {$C1+0.1}] 6.90
    R m2 $C0 4.50 $C2 4.70
    V1 $C0 4.60 v
    V1 $C2 4.60 v
    # SO: S5's left column, 0.95 from the bottom edge up to 7.45; Metal3 over to 3.45; up past
    # S3 and back to 2.84, to S2's and S7's right columns
    R m1 0.80 5.62 $C0 5.78
    V1 0.95 5.70 v
    R m2 0.85 0 1.05 7.545
    V2 0.945 7.40 v
    R m3 0.84 7.30 3.555 7.50
    V2 3.45 7.40 v
    R m2 3.35 7.255 3.55 9.20
    R m2 2.74 9.00 3.55 9.20
    R m2 2.74 9.00 2.94 15.055
    V1 2.79 10.76 v
    R m1 $C2 14.83 2.945 14.99
    V1 2.84 14.91 v
    # SOD: S5's right column and the NAND's SOD pad on 2.84 up to 8.05; Metal3 over to 0.35; up
    # past S3 and back to 0.95, to S2's and S7's left columns
    R m1 $C2 5.62 2.99 5.78
    V1 2.84 5.70 v
    V1 2.84 1.515
    R m1 2.63 1.40 3.10 1.63
    R m2 2.74 1.37 2.94 8.045
    V2 2.845 7.90 v
    R m3 0.245 7.80 2.95 8.00
    V2 0.35 7.90 v
    R m2 0.25 7.755 0.45 9.20
    R m2 0.25 9.00 1.05 9.20
    R m2 0.85 9.00 1.05 15.055
    V1 1.0 10.76 v
    R m1 0.845 14.83 $C0 14.99
    V1 0.95 14.91 v
    # SAE: Metal4 2.45 from its through-line up to MPIT's bar pad (Metal3 over to 1.895) and to
    # the inverters' pad on PR
    V3 2.45 3.50
    R m4 2.35 3.355 2.55 14.295
    V3 2.45 9.32
    R m3 1.75 9.215 2.595 9.425
    V2 $C1 9.32
    V1 $C1 9.32 v
    R m1 1.765 9.15 2.025 9.52
    R m2 1.75 9.15 2.04 9.65
    V1 2.30 14.15
    V2 2.30 14.15
    V3 2.45 14.15 v
    R m1 2.155 14.045 2.445 14.40
    R m2 2.155 13.95 2.445 14.45
    R m3 2.155 14.005 2.555 14.40
    # SAED: S9 and S8 left columns on Metal2, Metal4 1.365 down to MNT's pad
    V1 $C0 12.43 v
    V1 $C0 13.80 v
    R m2 [expr {$C0-0.1}] 12.285 [expr {$C0+0.1}] 13.945
    R m1 1.26 13.57 1.47 14.03
    V2 $C0 13.10 v
    V3 $C0 13.10 v
    R m3 1.125 12.94 1.605 13.26
    R m4 [expr {$C0-0.1}] 2.885 [expr {$C0+0.1}] 13.245
    V3 $C0 3.03 v
    V2 $C0 3.03 v
    R m3 1.125 2.88 1.605 3.18
    R m2 1.26 2.885 2.0 3.085
    R m2 1.79 2.885 2.0 3.645
    V1 $C1 3.50 v
    R m1 1.765 3.33 2.025 3.70
    # ---- supplies on Metal3 rails (through-lines)
    # VSS: S6 centre column, NAND N's VSS column and the substrate tie beside it; S7's centre
    V1 $C1 4.10 v
    V2 $C1 4.10 v
    R m2 1.645 3.95 2.145 4.25
    R m3 0 4.00 $CW 4.20
    R m3 0 3.40 $CW 3.60
    V1 $C0 0.57 v
    V2 $C0 0.57 v
    R m2 1.265 0.32 1.565 0.82
    R m3 0 0.47 $CW 0.67
    V1 $C1 14.91 v
    V2 $C1 14.91 v
    R m2 1.745 14.66 2.045 15.16
    R m3 0 14.81 $CW 15.01
    # the three VSS rails joined on Metal4 (3.64, 0.45 clear of BLB)
    V3 3.64 0.57 v
    V3 3.64 4.10 v
    V3 3.64 14.91 v
    R m4 3.54 0.425 3.74 15.055
    R psd 0.45 0.30 0.95 0.80
    DCH psc 0.62 0.78 0.49
    R m1 0.57 0.49 $C0 0.65
    # VDDP: NAND P's outer columns, the gates of P1 and N1 and a well tie on the lower rail; S3's,
    # S2's (with S9's) centre columns and the upper well tie straight onto the Metal4 line
    V1 $C0 2.42 v
    V2 $C0 2.42 v
    R m2 1.265 2.17 1.565 2.67
    V1 $C2 2.42 v
    V2 $C2 2.42 v
    R m2 2.23 2.17 2.53 2.67
    R m3 0 2.32 $CW 2.52
    R m1 0.95 1.27 1.11 2.00
    R m1 0.57 1.88 1.445 2.28
    R nsd 0.45 2.05 0.95 2.35
    DCH nsc 0.62 0.78 2.12
    V1 $C1 8.56 v
    R m1 1.79 8.33 2.0 8.79
    V2 $C1 8.56 v
    V3 $C1 8.56 v
    R m2 1.745 8.31 2.045 8.81
    R m3 1.745 8.31 2.045 8.81
    V1 $C1 10.76 v
    V2 $C1 10.76 v
    V3 $C1 10.76 v
    R m2 1.745 10.51 2.045 11.01
    R m3 1.745 10.51 2.045 11.01
    R nsd 0.30 9.60 0.80 9.90
    DCH nsc 0.47 0.63 9.67
    R m1 0.395 9.55 0.68 9.95
    V1 0.50 9.75 v
    V2 0.50 9.75 v
    R m2 0.395 9.50 0.605 10.20
    R m3 0.395 9.65 2.04 9.85
    V3 $C1 9.75
    V3 $C1 2.42 v
    R m4 [expr {$C1-0.1}] 2.275 [expr {$C1+0.1}] 15.70
    # BL and BLB: MPIT and MPIB sources up to Metal4
    foreach {x} {0.80 2.99} {
        R m1 [expr {$x-0.145}] 8.455 [expr {$x+0.145}] 8.665
        V1 $x 8.56 v
        V2 $x 8.56 v
        V3 $x 8.56 v
        if {$x < 1} { set xa 0.695; set xb 1.05 } else { set xa 2.74; set xb 3.095 }
        R m2 $xa 8.34 $xb 8.77
        R m3 $xa 8.34 $xb 8.77
        R m4 [expr {$x-0.1}] 8.415 [expr {$x+0.1}] 15.70
    }
    # DIN: Metal2 at the bottom edge, up to Metal4 at once and through
    R m2 0.15 0 0.45 0.50
    V2 0.30 0.15
    V3 0.30 0.15
    R m3 0 0.05 0.70 0.26
    R m4 0.20 0.005 0.40 15.70
    # ---- wells
    R nwell 0 1.55 $CW 3.29
    R nwell 0 8.00 $CW 13.24
    # labels
    foreach side {0 1} {
        set xa [expr {$side ? $CW - 0.30 : 0.10}]
        LBL SAE metal3 $xa 3.40 [expr {$xa+0.20}] 3.60
        LBL VSS metal3 $xa 4.00 [expr {$xa+0.20}] 4.20
        LBL VDDP metal3 $xa 2.32 [expr {$xa+0.20}] 2.52
    }
    LBL SO metal2 0.85 0 1.05 0.20
    LBL DIN metal2 0.20 0 0.40 0.20
    LBL BL metal4 0.70 15.40 0.90 15.60
    LBL BLB metal4 2.89 15.40 3.09 15.60
    property FIXED_BBOX "0 0 $CW 15.70"
}

# =====================================================================================
# Write driver (xschem/write_driver.sch). Vertical gates on horizontal strips.
# Left block, contact columns c0 0.35, c1 0.86, c2 1.37, c3 1.88 and gate lines g1 0.605
# (WLOFF), g2 1.115 (WEB), g3 1.625 (DIN above, DINB below), bottom to top:
#   N-A (W 0.5 under WLOFF, 0.3 else)  VSS | WLOFF | ENB | WEB | VSS | DINB | ENB   MNA1-3
#   P-A (W 0.9)  VDDP | WLOFF | NA1 | WEB | NA2 | DINB | ENB                         MPA1-3
#   P-B (W 0.9)  VDDP | WLOFF | NB1 | WEB | NB2 | DIN | EN                           MPB1-3
#   N-B          VSS | WLOFF | EN | WEB | VSS | DIN | EN                             MNB1-3
# Right block (columns 2.56 and 3.07, gate 2.815): the WE inverter beside N-A and P-A, the DIN
# inverter beside P-B and N-B. On top the bitline pull-downs, one strip BL | EN | VSS | ENB | BLB
# (W 1.0) symmetric about the centre. WLOFF and WEB enter at the gate lines' lower ends; ENB
# rises on Metal4 (2.40, 0.39 clear of BLB), DIN arrives on Metal4 (0.30). Local origin: the
# block's lower edge.
proc wd_col {ctype x y1 y2 {mb 0.07} {mt 0.07}} { DCV $ctype [expr {$x - 0.08}] [expr {$y1 + $mb}] [expr {$y2 - $mt}] }
proc draw_write_driver {} {
    global CW CX
    newcell write_driver
    set c0 0.46; set c1 0.97; set c2 1.48; set c3 1.99
    set g1 0.715; set g2 1.225; set g3 1.735
    set e0 2.56; set e1 3.07; set ge 2.815
    # ---- N-A: wide (0.5) part 0.40-0.90 left of x 1.09, narrow (0.3) part 0.60-0.90
    R ndiff 0.31 0.40 1.09 0.90
    R ndiff 1.09 0.60 2.14 0.90
    wd_col ndc $c0 0.40 0.90
    wd_col ndc $c1 0.60 0.90
    wd_col ndc $c2 0.60 0.90
    wd_col ndc $c3 0.60 0.90
    # ---- P-A 1.82-2.72, P-B 3.64-4.54 (the series nodes get no contact)
    R pdiff 0.31 1.82 2.14 2.72
    wd_col pdc $c0 1.82 2.72
    wd_col pdc $c3 1.82 2.72 0.07 0.15
    R pdiff 0.31 3.64 2.14 4.54
    wd_col pdc $c0 3.64 4.54
    wd_col pdc $c3 3.64 4.54 0.15 0.07
    # ---- N-B: narrow part 5.46-5.76, wide part 5.46-5.96 left of x 1.09
    R ndiff 0.31 5.46 1.09 5.96
    R ndiff 1.09 5.46 2.14 5.76
    wd_col ndc $c0 5.46 5.96
    wd_col ndc $c1 5.46 5.76
    wd_col ndc $c2 5.46 5.76
    wd_col ndc $c3 5.46 5.76
    # gate lines: WLOFF and WEB through all four strips with their pads below N-A
    foreach g [list $g1 $g2] {
        R poly [expr {$g-0.065}] 0.0 [expr {$g+0.065}] 6.14
        PC $g 0.15 h
    }
    # DINB through N-A and P-A, pad at 2.94; DIN through P-B and N-B, pad at 3.42
    R poly [expr {$g3-0.065}] 0.42 [expr {$g3+0.065}] 3.09
    PC $g3 2.94 h
    R poly [expr {$g3-0.065}] 3.27 [expr {$g3+0.065}] 5.94
    PC $g3 3.42 h
    # ---- right block: WE inverter (N 0.60-0.90, P 1.82-2.32), DIN inverter (P 4.04-4.54,
    #      N 5.46-5.76); outputs on the inner column, supplies on the outer one
    R ndiff 2.41 0.60 3.22 0.90
    wd_col ndc $e0 0.60 0.90
    wd_col ndc $e1 0.60 0.90
    R pdiff 2.41 1.82 3.22 2.32
    wd_col pdc $e0 1.82 2.32
    wd_col pdc $e1 1.82 2.32
    R pdiff 2.41 4.04 3.22 4.54
    wd_col pdc $e0 4.04 4.54
    wd_col pdc $e1 4.04 4.54
    R ndiff 2.41 5.46 3.22 5.76
    wd_col ndc $e0 5.46 5.76
    wd_col ndc $e1 5.46 5.76
    R poly [expr {$ge-0.065}] 0.42 [expr {$ge+0.065}] 2.50
    R poly $ge 1.505 3.0 1.635
    PC 3.0 1.57 h
    R poly [expr {$ge-0.065}] 3.86 [expr {$ge+0.065}] 5.94
    R poly $ge 4.935 3.0 5.065
    PC 3.0 5.00 h
    # ---- bitline pull-downs 6.70-7.70: BL 1.385 | EN 1.64 | VSS 1.895 | ENB 2.15 | BLB 2.405
    R ndiff 1.235 6.70 2.555 7.70
    foreach x {1.385 1.895 2.405} { wd_col ndc $x 6.70 7.70 }
    R poly 1.575 6.25 1.705 7.88
    R poly 2.085 6.25 2.215 7.88
    PC 1.64 6.40 h
    PC 2.15 6.40 h

    # ---- nets
    # ENB: N-A c1 and c3 on Metal2, P-A c3 on Metal1, up on Metal4 (2.40, 0.39 clear of BLB) to
    # its gate
    V1 $c1 0.70
    R m1 0.77 0.62 1.17 0.85
    V1 $c3 0.70
    R m2 $c1 0.60 2.50 0.80
    V2 2.50 0.70
    V3 2.40 0.70
    R m2 2.35 0.45 2.65 0.95
    R m3 2.20 0.58 2.80 0.82
    R m1 [expr {$c3-0.08}] 0.85 [expr {$c3+0.08}] 1.87
    R m4 2.30 0.555 2.50 6.545
    V3 2.40 6.40
    V2 2.50 6.40
    V1 2.50 6.40
    R m2 2.35 6.10 2.65 6.58
    R m3 2.25 6.25 2.75 6.55
    R m1 2.15 6.32 2.50 6.48
    # EN: N-B c1 and c3 on Metal2, P-B c3 on Metal1, up on Metal2 to its gate
    V1 $c1 5.61
    R m1 0.81 5.48 1.13 5.765
    V1 $c3 5.61
    R m2 $c1 5.51 $c3 5.71
    R m1 [expr {$c3-0.08}] 4.49 [expr {$c3+0.08}] 5.51
    R m2 [expr {$c3-0.1}] 5.51 [expr {$c3+0.1}] 6.50
    R m2 1.495 6.295 [expr {$c3+0.1}] 6.505
    V1 1.64 6.40
    R m1 1.45 6.23 1.83 6.53
    # VSS: N-A c0, c2 and the WE inverter's N; N-B c0, c2; the DIN inverter's N; the pull-downs
    R m1 [expr {$c0-0.08}] 1.07 [expr {$c2+0.08}] 1.23
    R m1 [expr {$c0-0.08}] 0.85 [expr {$c0+0.08}] 1.23
    R m1 [expr {$c2-0.08}] 0.85 [expr {$c2+0.08}] 1.23
    V1 $c2 1.15
    V2 $c2 1.15
    R m2 1.18 1.01 1.78 1.27
    R m1 [expr {$e1-0.08}] 0.85 [expr {$e1+0.08}] 1.25
    V1 $e1 1.10
    V2 $e1 1.10
    R m2 2.87 0.95 3.37 1.24
    R m3 0 1.045 $CW 1.255
    R m1 [expr {$c0-0.08}] 5.02 [expr {$c2+0.08}] 5.18
    R m1 [expr {$c0-0.08}] 5.02 [expr {$c0+0.08}] 5.51
    R m1 [expr {$c2-0.08}] 5.02 [expr {$c2+0.08}] 5.51
    V1 $c1 5.10
    V2 $c1 5.10
    R m2 0.67 4.96 1.27 5.24
    R m3 0 4.995 $CW 5.205
    R m1 [expr {$e1-0.08}] 5.71 [expr {$e1+0.08}] 6.00
    V1 $e1 5.90
    V2 $e1 5.90
    R m2 2.92 5.65 3.22 6.15
    R m3 0 5.795 $CW 6.005
    V1 1.895 7.45 v
    V2 1.895 7.45
    R m2 1.745 7.20 2.045 7.70
    R m3 0 7.345 $CW 7.555
    # substrate ties (VSS): under the WE inverter, and left of the pull-downs
    R psd 0.15 7.35 1.00 7.70
    DCH psc 0.32 0.48 7.47
    R m1 0.20 7.47 0.90 7.63
    V1 0.30 7.55 v
    V2 0.30 7.55
    R m2 0.05 7.38 0.48 7.72
    # the VSS rails joined on Metal4 (3.64: 0.45 clear of BLB, so that BLB's wiring here is no
    # more than BL's, whose neighbour DIN runs 0.30 clear)
    foreach y {1.15 5.10 5.90 7.45} { V3 3.64 $y }
    R m4 3.54 1.005 3.74 7.595
    # VDDP: P-A and P-B c0 (Metal1 between them), both inverters' P; rails joined by Metal4
    R m1 [expr {$c0-0.08}] 2.67 [expr {$c0+0.08}] 3.69
    V1 $c0 4.29 v
    V2 $c0 4.29
    R m2 0.31 4.04 0.61 4.54
    V1 $e1 4.29 v
    V2 $e1 4.29 v
    R m1 2.965 4.06 3.175 4.52
    R m2 2.72 4.04 3.18 4.37
    R m3 0 4.185 $CW 4.395
    V1 $e1 2.07
    V2 $e1 2.07
    R m2 2.77 1.965 3.37 2.225
    R m3 0 1.965 $CW 2.175
    V3 1.895 2.07
    V3 1.895 4.29
    R m4 1.795 0 1.995 8.10
    # WE: pad onto its Metal3 through-line; WLOFF: pad onto its Metal3 through-line
    R m1 2.82 1.43 3.55 1.65
    V1 3.40 1.57
    V2 3.40 1.57
    R m2 3.0 1.465 3.6 1.725
    R m3 0 1.465 $CW 1.675
    V1 $g1 0.12
    V2 $g1 0.12
    R m1 0.41 0.015 0.91 0.235
    R m2 0.465 0.0 0.965 0.30
    R m3 0 0.045 $CW 0.255
    # WEB: the WE inverter's output column to the WEB pad (under N-A, on Metal1)
    R m1 [expr {$e0-0.08}] 0.07 [expr {$e0+0.08}] 2.27
    R m1 $g2 0.07 $e0 0.23
    # DINB: the DIN inverter's output column down to the DINB pad
    R m1 [expr {$e0-0.08}] 2.86 [expr {$e0+0.08}] 5.71
    R m1 $g3 2.86 $e0 3.02
    # DIN: Metal4 (0.30) to a Metal3 piece at 3.42, down to the DIN pad and on to the inverter's
    R m4 0.20 0 0.40 3.565
    V3 0.30 3.42
    R m3 0.155 3.315 3.645 3.525
    V2 $g3 3.42
    V1 $g3 3.42
    R m1 1.56 3.27 1.91 3.53
    R m2 1.435 3.30 2.035 3.56
    V2 3.50 3.42 v
    R m2 3.40 3.275 3.60 5.145
    V1 3.50 5.00 v
    R m1 3.0 4.92 3.50 5.08
    # BL and BLB: pull-down drains out to Metal4
    R m1 0.80 6.87 1.385 7.03
    R m1 2.405 6.87 2.99 7.03
    foreach x {0.80 2.99} {
        V1 $x 6.95
        V2 $x 6.95
        V3 $x 6.95
        R m2 [expr {$x-0.15}] 6.70 [expr {$x+0.15}] 7.20
        R m3 [expr {$x-0.25}] 6.80 [expr {$x+0.25}] 7.10
        R m4 [expr {$x-0.1}] 0 [expr {$x+0.1}] 8.10
    }
    # n-well (VDDP) with a tie between the inverters' P strips
    R nwell 0 1.51 $CW 4.85
    R nsd 2.80 2.85 3.30 3.15
    DCH nsc 2.99 3.15 2.92
    R m1 [expr {$e1-0.08}] 2.27 [expr {$e1+0.08}] 3.13
    # labels
    foreach side {0 1} {
        set xa [expr {$side ? $CW - 0.30 : 0.10}]
        LBL WLOFF metal3 $xa 0.05 [expr {$xa+0.20}] 0.25
        LBL WE metal3 $xa 1.47 [expr {$xa+0.20}] 1.67
        LBL VSS metal3 $xa 5.00 [expr {$xa+0.20}] 5.20
        LBL VDDP metal3 $xa 4.19 [expr {$xa+0.20}] 4.39
    }
    LBL DIN metal4 0.20 0.0 0.40 0.20
    LBL BL metal4 0.70 0.0 0.90 0.20
    LBL BLB metal4 2.89 0.0 3.09 0.20
    property FIXED_BBOX "0 0 $CW 8.10"
}

# =====================================================================================
# The column: sense amplifier at the bottom (0), write driver (15.70), 16 rows (24.20, pitch
# 1.155, row 15 lowest, mirrored in pairs), precharge on top (44.80). The periphery blocks are
# drawn 3.79 um wide and placed 0.075 um in, so that they are symmetric about the cell's centre
# (1.97); their wells and Metal3 through-lines are carried to both side edges here. Periphery
# wells stay 1.8 um from the array's n-well: the precharge's starts 0.31 under its block, so the
# precharge sits 1.8 + 0.31 = 2.11 um (2.12) over the array's top edge, where the stripe ends.
set ::Y_WD 15.70
set ::Y_ARR 24.20
set ::Y_PRE 44.80
set ::XP [expr {($::BC_W - $CW) / 2}]
proc place {cell x y {orient ""}} {
    box ${x}um ${y}um ${x}um ${y}um
    if {$orient eq ""} { getcell $cell } else { getcell $cell $orient }
}
proc draw_column {} {
    set W $::BC_W
    set H $::BC_H
    set XP $::XP
    newcell column
    place sense_amp $XP 0
    place write_driver $XP $::Y_WD
    for {set r 0} {$r < 16} {incr r} {
        set k [expr {15 - $r}]
        set y [expr {$::Y_ARR + $k * $H}]
        # odd rows upside down: rows 2i and 2i+1 share the VDDA/VSS edge, rows 2i+1 and 2i+2
        # the bitline edge
        if {$r % 2} { place bitcell 0 $y v } else { place bitcell 0 $y }
    }
    place precharge $XP $::Y_PRE
    set ytop [expr {$::Y_ARR + 16 * $H}]
    # periphery n-wells and Metal3 through-lines out to both side edges
    foreach {y1 y2} [list 1.55 3.29 8.00 13.24 [expr {$::Y_WD + 1.51}] [expr {$::Y_WD + 4.85}] \
                         [expr {$::Y_PRE - 0.31}] [expr {$::Y_PRE + 2.64}]] {
        R nwell 0 $y1 $W $y2
    }
    foreach {y1 y2} {0.47 0.67 2.32 2.52 3.40 3.60 4.00 4.20 14.81 15.01} { R m3 0 $y1 $W $y2 }
    foreach {y1 y2} {0.045 0.255 1.045 1.255 1.465 1.675 1.965 2.175 4.185 4.395 4.995 5.205 5.795 6.005 7.345 7.555} {
        R m3 0 [expr {$::Y_WD + $y1}] $W [expr {$::Y_WD + $y2}]
    }
    foreach {y1 y2} {0.95 1.15 2.20 2.40} { R m3 0 [expr {$::Y_PRE + $y1}] $W [expr {$::Y_PRE + $y2}] }
    # bitlines: Metal2 from the write driver's Metal4 stacks (xp) up to the array's lines (xa),
    # through the array, and on to the precharge; a jog 0.2 um outside each end of the array
    foreach {xp xa} [list [expr {0.80 + $XP}] 0.845 [expr {2.99 + $XP}] [expr {$W - 0.845}]] {
        set xl [expr {min($xp, $xa) - 0.1}]
        set xr [expr {max($xp, $xa) + 0.1}]
        R m2 [expr {$xp-0.1}] [expr {$::Y_WD + 6.95}] [expr {$xp+0.1}] [expr {$::Y_ARR - 0.25}]
        R m2 $xl [expr {$::Y_ARR - 0.45}] $xr [expr {$::Y_ARR - 0.25}]
        R m2 [expr {$xa-0.1}] [expr {$::Y_ARR - 0.45}] [expr {$xa+0.1}] [expr {$::Y_ARR + 0.1}]
        R m2 [expr {$xa-0.1}] [expr {$ytop - 0.1}] [expr {$xa+0.1}] [expr {$ytop + 0.45}]
        R m2 $xl [expr {$ytop + 0.25}] $xr [expr {$ytop + 0.45}]
        R m2 [expr {$xp-0.1}] [expr {$ytop + 0.25}] [expr {$xp+0.1}] [expr {$::Y_PRE + 0.1}]
    }
    # VSS: the array's Metal2 lines down onto the write driver's top VSS rail
    R m2 0.335 [expr {$::Y_WD + 7.40}] 0.535 [expr {$::Y_ARR + 0.1}]
    R m2 [expr {$W - 0.535}] [expr {$::Y_WD + 7.30}] [expr {$W - 0.335}] [expr {$::Y_ARR + 0.1}]
    V2 [expr {$W - 0.435}] [expr {$::Y_WD + 7.45}] v
    # VSS: sense amplifier's rails joined to the write driver's on Metal4
    set xv [expr {3.64 + $XP}]
    V3 $xv 4.10
    R m4 [expr {$xv-0.1}] 3.955 [expr {$xv+0.1}] [expr {$::Y_WD + 1.30}]
    # VDDP: Metal4 over the array from the write driver to the precharge
    R m4 [expr {$W/2 - 0.1}] [expr {$::Y_WD + 8.0}] [expr {$W/2 + 0.1}] [expr {$::Y_PRE + 0.1}]
    # ---- ports, labelled on metal in the top cell
    for {set r 0} {$r < 16} {incr r} {
        set k [expr {15 - $r}]
        set y0 [expr {$::Y_ARR + $k * $H}]
        if {$r % 2} { set yw [expr {$y0 + $H - 0.8625}] } else { set yw [expr {$y0 + 0.8625}] }
        foreach xa [list 0.02 [expr {$W - 0.22}]] {
            LBL WL$r metal3 $xa [expr {$yw-0.1}] [expr {$xa+0.2}] [expr {$yw+0.1}]
        }
    }
    foreach xa [list 0.02 [expr {$W - 0.22}]] {
        LBL PRE_N metal3 $xa [expr {$::Y_PRE + 0.95}] [expr {$xa+0.2}] [expr {$::Y_PRE + 1.15}]
        LBL WE metal3 $xa [expr {$::Y_WD + 1.47}] [expr {$xa+0.2}] [expr {$::Y_WD + 1.67}]
        LBL WLOFF metal3 $xa [expr {$::Y_WD + 0.05}] [expr {$xa+0.2}] [expr {$::Y_WD + 0.25}]
        LBL SAE metal3 $xa 3.40 [expr {$xa+0.2}] 3.60
        LBL VDDP metal3 $xa 2.32 [expr {$xa+0.2}] 2.52
        LBL VSS metal3 $xa 4.00 [expr {$xa+0.2}] 4.20
    }
    LBL DIN metal2 [expr {0.20 + $XP}] 0 [expr {0.40 + $XP}] 0.20
    LBL SO metal2 [expr {0.85 + $XP}] 0 [expr {1.05 + $XP}] 0.20
    LBL VDDA metal2 [expr {$W/2 - 0.1}] [expr {$::Y_ARR + 10}] [expr {$W/2 + 0.1}] [expr {$::Y_ARR + 10.2}]
    property FIXED_BBOX "0 0 $W [expr {$::Y_PRE + 2.60}]"
}

# ---- main: every cell into build/layout (run from the project's root), then Magic's own DRC
# count for each (the sign-off DRC is the kit's KLayout deck, run by signoff)
if {![info exists ::NO_MAIN]} {
    file mkdir build/layout
    cd build/layout
    foreach b {precharge sense_amp write_driver column} {
        draw_$b
    }
    foreach b {bitcell precharge sense_amp write_driver column} {
        load $b
        save $b
    }
    load column
    gds write column
    load bitcell
    gds write bitcell
    foreach b {bitcell precharge sense_amp write_driver column} {
        load $b
        select top cell
        drc catchup
        drc check
        set n 0
        foreach {why boxes} [drc listall why] {
            foreach bx $boxes { puts "  $b: $why: $bx"; incr n }
        }
        puts "magic drc $b: $n errors"
    }
    quit -noprompt
}
