# cupram 6T bitcell, drawn in Magic (IHP SG13G2, sg13_lv MOS only).
#
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/bitcell.tcl
# (make layout). Writes build/layout/bitcell.mag and build/layout/bitcell.gds. Sourced by
# layout/column.tcl, which places 16 of these cells mirrored in pairs.
#
# Sizes are the GP's (sizing/result.toml, the schematic xschem/bitcell.sch):
#   PU 0.150/0.130, PD 0.185/0.130, PG 0.150/0.145 (W/L in um).
#
# Plan (origin at the lower left; the cell is 3.94 um wide, 1.155 um from row edge to row edge):
#   - N diffusion strips near both side edges (PG above PD), P strips inside them, in one n-well
#     stripe (VDDA) that runs down the middle of the column through every row; the two halves
#     are mirror images about x = 1.97 but for the crossing of the cross-coupling.
#   - Lower edge (y = 0), shared with the mirrored row below: VSS contacts of both PD, and one
#     active bar, P+ under the VDDA contacts of both PU and N+ between them: an n-well tie abutted
#     to the PU sources (VDDA). At each side edge, shared with the row below and with the next
#     column, a P+ substrate tie (VSS) on the PD's VSS Metal1.
#   - Upper edge (y = 1.155), shared with the mirrored row above: the BL and BLB contacts only.
#   - Poly: PD and PU of one side share one horizontal gate. The left gate (QB) ends in a contact
#     pad in the middle, under QB's Metal1; the right gate (Q) rises in the middle to a pad above
#     the left one, under Q's Metal1. So the cross-coupling crosses in Metal1 between the P strips
#     (Q at y 0.83-0.99 over QB at 0.49-0.65) and no poly runs over the P strips. This crossing
#     is the only part that is not mirrored.
#   - Word line: each pass gate has its own short poly, contacted at the side edge beside it (a
#     pad shared with the next column, on the same word line) and taken up by a via stack to the
#     row's Metal3 line: BL and BLB see the same word-line wiring.
#   - Metal2, vertical through the cell: VSS, BL, VDDA (centre), BLB, VSS. Metal3: the word line,
#     and VSS at the lower edge.
# Rules that set the pitch (IHP SG13G2 layout rules), width from the side edge inwards:
#   the substrate tie's half, 0.15 (the tie 0.30 wide, Cnt.a 0.16 + 2 x Cnt.c 0.07, and 0.64
#   tall so that its pSD reaches pSD.k 0.25 um2), its pSD 0.03 beyond it (pSD.c1) and 0.30 from
#   the PD gate (pSD.j): the PD's diffusion starts at 0.48 and its contact region at 0.365 (0.30
#   wide); 0.31 to the n-well and 0.31 on to the P strip (NW.d, NW.c): P strip 1.285-1.585; in
#   the middle the QB pad 0.09 off the P diffusion (0.07 Gat.d, and 0.02 so that its Metal1
#   keeps M1.b 0.18 from Q's), 0.30 wide (Cnt.a + 2 x Cnt.d 0.07), 0.18 to the Q riser (Gat.b),
#   the riser 0.13 (Gat.a), 0.07 to the right P strip (Gat.d).
#   Height, edge to edge: half a cut 0.08, 0.14 to the PD gate (Cnt.c 0.07 + Gat.d 0.07 where the
#   strip widens for the cut), gate 0.13, 0.14, cut 0.16, 0.14, PG gate 0.145, 0.14, half a cut.
#   Metal2 and Metal3 fit inside this: VSS, BL and the word line's landing at the side edge are
#   0.21 apart (M2.b), each landing 0.145 um2 (M2.d 0.144).

set ::BC_W 3.94
set ::BC_H 1.155

proc bc_rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# a rectangle and its mirror image about the cell's vertical axis
proc bc_pair {layer x1 y1 x2 y2} {
    bc_rect $layer $x1 $y1 $x2 $y2
    bc_rect $layer [expr {$::BC_W - $x2}] $y1 [expr {$::BC_W - $x1}] $y2
}
proc bc_label {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

proc draw_bitcell {} {
    load bitcell -silent
    box values 0 0 0 0
    select top cell
    erase *
    set W $::BC_W
    set H $::BC_H
    set C [expr {$W / 2}]
    set Ht [expr {$H + 0.145}]

    # ---- n-well stripe (VDDA): 0.31 beyond the P diffusion (NW.c) and from the N (NW.d); it
    #      reaches both row edges, so that the rows' wells make one stripe down the column
    bc_rect nwell 0.975 -0.46 [expr {$W - 0.975}] $H

    # ---- substrate ties (VSS) at the side edges, shared with the next column and the row below
    bc_pair psd -0.15 -0.32 0.15 0.32
    # ---- N strips (mirror pair): VSS contact region, PD (W 0.185), Q contact region,
    #      PG (W 0.150), BL contact region
    bc_pair ndiff 0.365 -0.15 0.665 0.15
    bc_pair ndiff 0.48   0.15 0.665 0.42
    bc_pair ndiff 0.365  0.42 0.665 0.72
    bc_pair ndiff 0.515  0.72 0.665 [expr {$H - 0.15}]
    bc_pair ndiff 0.365 [expr {$H - 0.15}] 0.665 [expr {$H + 0.15}]
    # ---- P strips (mirror pair): VDDA contact region (P+ on to 0.30 from the PU gate), PU
    #      (W 0.150), Q contact region; the n-well tie (N+) abutted between the two VDDA regions,
    #      0.30 from the PU gates (pSD.i)
    bc_pair pdiff 1.285 -0.15 1.735 0.15
    bc_pair pdiff 1.285  0.15 1.435 0.42
    bc_pair pdiff 1.285  0.42 1.585 0.72
    bc_rect nsd 1.735 -0.15 [expr {$W - 1.735}] 0.15

    # ---- poly
    # left gate (net QB): PD1 and PU1 (L 0.13), 0.18 beyond the PD (Gat.c), into its pad in the
    # middle
    bc_rect poly 0.30 0.22 1.675 0.35
    bc_rect poly 1.675 0.22 1.975 0.52
    # right gate (net Q): PD2 and PU2, a riser in the middle up to its pad above the left one
    bc_rect poly 2.155 0.22 [expr {$W - 0.30}] 0.35
    bc_rect poly 2.155 0.22 2.285 1.06
    bc_rect poly 1.985 0.76 2.285 1.06
    # word line: PG1 and PG2 (L 0.145), each from its pad at the side edge to 0.18 past the strip
    bc_pair poly -0.15 0.79 0.845 0.935
    bc_pair poly -0.15 0.7125 0.15 1.0125

    # ---- contacts (0.16 um cuts)
    bc_pair psc -0.08 -0.08 0.08 0.08
    bc_pair ndc 0.435 -0.08 0.595 0.08
    bc_pair ndc 0.435  0.49 0.595 0.65
    bc_pair ndc 0.435 [expr {$H - 0.08}] 0.595 [expr {$H + 0.08}]
    bc_pair pdc 1.355 -0.08 1.515 0.08
    bc_pair pdc 1.355  0.49 1.515 0.65
    bc_rect nsc [expr {$C - 0.08}] -0.08 [expr {$C + 0.08}] 0.08
    bc_rect pc 1.745 0.29 1.905 0.45
    bc_rect pc 2.055 0.83 2.215 0.99
    bc_pair pc -0.08 0.7825 0.08 0.9425

    # ---- Metal1
    # VSS: the substrate tie and the PD source (mirror pair)
    bc_pair m1 -0.13 -0.11 0.645 0.11
    # VDDA: both PU sources and the n-well tie
    bc_rect m1 1.305 -0.11 [expr {$W - 1.305}] 0.11
    # Q: left N and P drains, up over the left P drain and across the middle to the right gate's
    # pad
    bc_rect m1 0.385 0.44 1.515 0.65
    bc_rect m1 1.355 0.44 1.515 0.99
    bc_rect m1 1.355 0.83 2.265 0.99
    # QB: right N and P drains, on under Q to the left gate's pad
    bc_rect m1 1.695 0.49 [expr {$W - 0.385}] 0.65
    bc_rect m1 1.695 0.29 1.955 0.65
    # BL and BLB contacts out to their Metal2 lines (mirror pair)
    bc_pair m1 0.385 [expr {$H - 0.11}] 0.995 [expr {$H + 0.11}]
    # word line pads (mirror pair; M1.d 0.09 um2)
    bc_pair m1 -0.11 0.59 0.11 1.0125

    # ---- Via1 (drawn 0.20, cut 0.19)
    bc_pair via1 0.335 -0.10 0.535 0.10
    bc_rect via1 [expr {$C - 0.10}] -0.10 [expr {$C + 0.10}] 0.10
    bc_pair via1 0.745 [expr {$H - 0.10}] 0.945 [expr {$H + 0.10}]
    bc_pair via1 -0.10 0.7625 0.10 0.9625

    # ---- Metal2, vertical lines through the cell (they overlap the mirrored neighbours' ends)
    bc_pair m2 0.335 -0.145 0.535 $Ht
    bc_pair m2 0.745 -0.145 0.945 $Ht
    bc_rect m2 [expr {$C - 0.10}] -0.145 [expr {$C + 0.10}] $Ht
    # the word line's landings at the side edges
    bc_pair m2 -0.125 0.47 0.125 1.05

    # ---- Via2 and Metal3: the word line; VSS at the lower edge (shared with the row below), which
    #      joins the two halves' VSS lines in metal (else only the substrate would)
    bc_pair via2 -0.10 0.7625 0.10 0.9625
    bc_rect m3 -0.15 0.7575 [expr {$W + 0.15}] 0.9675
    bc_pair via2 0.335 -0.10 0.535 0.10
    bc_rect m3 -0.15 -0.105 [expr {$W + 0.15}] 0.105

    # ---- ports, labelled on metal in the schematic's order: BL BLB WL VDDA VSS Q QB
    set i 1
    foreach {name layer x1 y1 x2 y2} [list \
        BL   metal2 0.745 0.30 0.945 0.50 \
        BLB  metal2 [expr {$W - 0.945}] 0.30 [expr {$W - 0.745}] 0.50 \
        WL   metal3 1.00 0.7625 1.20 0.9625 \
        VDDA metal2 [expr {$C - 0.10}] 0.30 [expr {$C + 0.10}] 0.50 \
        VSS  metal2 0.335 0.30 0.535 0.50 \
        Q    metal1 0.435 0.49 0.595 0.65 \
        QB   metal1 [expr {$W - 0.595}] 0.49 [expr {$W - 0.435}] 0.65] {
        bc_label $name $layer $x1 $y1 $x2 $y2
        port make $i
        incr i
    }
    # the abutment box: row edge to row edge, column edge to column edge
    property FIXED_BBOX "0 0 $W $H"
}

draw_bitcell
if {![info exists ::COLUMN_BUILD]} {
    file mkdir build/layout
    cd build/layout
    save bitcell
    gds write bitcell
    drc catchup
    drc check
    select top cell
    puts "magic drc bitcell:"
    foreach {why boxes} [drc listall why] { foreach bx $boxes { puts "  $why: $bx" } }
    quit -noprompt
}
