# cupram 6T bitcell, drawn in Magic (IHP SG13G2, sg13_lv MOS only).
#
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/bitcell.tcl
# (make layout). Writes build/layout/bitcell.mag and build/layout/bitcell.gds. Sourced by
# layout/column.tcl, which places 16 of these cells mirrored in pairs.
#
# Sizes are the GP's (sizing/result.toml, the schematic xschem/bitcell.sch):
#   PU 0.150/0.130, PD 0.185/0.130, PG 0.150/0.145 (W/L in um).
#
# Plan (origin at the lower left; the cell is 3.85 um wide, 1.465 um from row edge to row edge):
#   - N diffusion strips at both side edges (PG above PD), P strips inside them in an n-well
#     stripe in the middle (VDDA); the two halves are mirror images about x = 1.925.
#   - Lower edge (y = 0), shared with the mirrored row below: VSS contacts of both PD, VDDA
#     contacts of both PU and an N+ tie of the n-well (VDDA).
#   - Upper edge (y = 1.465), shared with the mirrored row above: BL and BLB contacts and a P+
#     substrate tie (VSS), so every row pair has two substrate ties.
#   - Poly: PD and PU of one side share one horizontal gate; the word line is one horizontal
#     poly across both PG. The cross-coupling has to cross the axis once: the right gate (Q)
#     reaches the left side in poly over the top of the P strips, the left gate (QB) is
#     reached by QB's Metal1. This crossing, and the word line's contact right of the middle, are
#     the only parts that are not mirror images.
#   - Metal2, vertical through the cell: VSS (over each N strip), BL, VDDA (centre), BLB, VSS.
#   - Metal3, horizontal: WL of the row, VSS at the upper edge (shared with the row above).
#   - The n-well keeps 0.9 um of p-well inside each side edge (NW.b1 with a well of another net
#     abutting there), and 0.31 um from every N diffusion (NW.d).
# Rules that set the pitch (IHP SG13G2 layout rules): Act.b 0.21, Act.c 0.23, Gat.a 0.13,
# Gat.b 0.18, Gat.c 0.18, Gat.d 0.07 (poly to a widened contact region, so a cut sits 0.14 um
# from a gate), Cnt.a 0.16, Cnt.c 0.07, Cnt.e 0.14, NW.c/NW.d 0.31, NW.f 0.24, M1 0.16/0.18,
# M2/M3 0.20/0.21, V1/V2 0.19.

set ::BC_W 3.85
set ::BC_H 1.465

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

    # ---- n-well stripe (VDDA): P diffusion + 0.31 (NW.c), 0.9 um inside each side edge
    bc_rect nwell 0.90 -0.46 [expr {$W - 0.90}] 1.03

    # ---- N strips (mirror pair): VSS contact region, PD (W 0.185), Q contact region,
    #      PG (W 0.150), BL contact region
    bc_pair ndiff 0.155 -0.15 0.455 0.15
    bc_pair ndiff 0.270  0.15 0.455 0.42
    bc_pair ndiff 0.155  0.42 0.455 0.72
    bc_pair ndiff 0.305  0.72 0.455 1.315
    bc_pair ndiff 0.155 1.315 0.455 1.615
    # ---- P strips (mirror pair): VDDA contact region, PU (W 0.150), Q contact region
    bc_pair pdiff 1.21 -0.15 1.51 0.15
    bc_pair pdiff 1.21  0.15 1.36 0.42
    bc_pair pdiff 1.21  0.42 1.51 0.72
    # ---- ties: N+ in the well (VDDA) at the lower edge, P+ substrate (VSS) at the upper edge
    bc_rect nsd 1.72 -0.15 [expr {$W - 1.72}] 0.15
    bc_rect psd 1.245 1.315 [expr {$W - 1.245}] 1.615

    # ---- poly
    # left gate (net QB): PD1 and PU1 (L 0.13), ends in a contact pad right of the left P strip
    bc_rect poly 0.09 0.22 1.60 0.35
    bc_rect poly 1.60 0.22 1.90 0.52
    # right gate (net Q): PD2 and PU2, a stub up left of the right P strip, across the top of
    # the P strips and down into the left gap onto the Q strap
    bc_rect poly 2.08 0.22 [expr {$W - 0.09}] 0.35
    bc_rect poly 2.08 0.22 2.21 0.92
    bc_rect poly 0.65 0.79 2.21 0.92
    bc_rect poly 0.65 0.53 0.95 0.92
    # word line: PG1 and PG2 (L 0.145), contact pad right of the middle, clear of BLB's line
    bc_rect poly 0.125 1.10 [expr {$W - 0.125}] 1.245
    bc_rect poly 2.45 0.945 2.75 1.245

    # ---- contacts (0.16 um cuts)
    bc_pair ndc 0.225 -0.08 0.385 0.08
    bc_pair ndc 0.225  0.49 0.385 0.65
    bc_pair ndc 0.225 1.385 0.385 1.545
    bc_pair pdc 1.28 -0.08 1.44 0.08
    bc_pair pdc 1.28  0.49 1.44 0.65
    bc_rect nsc [expr {$W/2 - 0.08}] -0.08 [expr {$W/2 + 0.08}] 0.08
    bc_pair psc 1.32 1.385 1.48 1.545
    bc_rect pc 1.67 0.29 1.83 0.45
    bc_rect pc 0.72 0.60 0.88 0.76
    bc_rect pc 2.52 1.015 2.68 1.175

    # ---- Metal1
    # VSS pads on the PD sources (mirror pair)
    bc_pair m1 0.16 -0.105 0.61 0.105
    # VDDA: both PU sources and the n-well tie
    bc_rect m1 1.23 -0.105 [expr {$W - 1.23}] 0.105
    # Q: left N and P drains, and the right gate's contact in the left gap
    bc_rect m1 0.175 0.49 1.44 0.65
    bc_rect m1 1.28 0.44 1.44 0.70
    bc_rect m1 0.72 0.49 0.88 0.81
    # QB: right N and P drains, and the left gate's contact in the middle
    bc_rect m1 1.62 0.49 [expr {$W - 0.175}] 0.65
    bc_rect m1 1.62 0.29 1.88 0.65
    # BL and BLB contacts out to their Metal2 lines (mirror pair)
    bc_pair m1 0.175 1.36 0.975 1.57
    # substrate tie: one bar over both of its contacts
    bc_rect m1 1.255 1.36 [expr {$W - 1.255}] 1.57
    # word line: from its poly contact to the via stack beside it
    bc_rect m1 2.30 0.95 2.73 1.175

    # ---- Via1 (drawn 0.20, cut 0.19)
    bc_pair via1 0.205 -0.10 0.405 0.10
    bc_rect via1 [expr {$W/2 - 0.10}] -0.10 [expr {$W/2 + 0.10}] 0.10
    bc_pair via1 0.73 1.365 0.93 1.565
    bc_rect via1 1.30 1.365 1.50 1.565
    bc_rect via1 2.345 0.955 2.545 1.155

    # ---- Metal2, vertical lines through the cell (they overlap the mirrored neighbours' ends)
    bc_pair m2 0.205 -0.145 0.405 1.61
    bc_pair m2 0.73  -0.145 0.93  1.61
    bc_rect m2 [expr {$W/2 - 0.10}] -0.145 [expr {$W/2 + 0.10}] 1.61
    # pads of the substrate ties and of the word line
    bc_rect m2 1.255 1.065 1.545 1.565
    bc_rect m2 2.30 0.655 2.59 1.155

    # ---- Via2
    bc_pair via2 0.205 1.365 0.405 1.565
    bc_rect via2 1.30 1.365 1.50 1.565
    bc_rect via2 2.345 0.955 2.545 1.155

    # ---- Metal3: word line, VSS at the upper edge
    bc_rect m3 0 0.955 $W 1.155
    bc_rect m3 0 1.365 $W 1.565

    # ---- ports, labelled on metal in the schematic's order: BL BLB WL VDDA VSS Q QB
    set i 1
    foreach {name layer x1 y1 x2 y2} [list \
        BL   metal2 0.73 0.30 0.93 0.50 \
        BLB  metal2 [expr {$W - 0.93}] 0.30 [expr {$W - 0.73}] 0.50 \
        WL   metal3 0.40 0.955 0.60 1.155 \
        VDDA metal2 [expr {$W/2 - 0.10}] 0.30 [expr {$W/2 + 0.10}] 0.50 \
        VSS  metal2 0.205 0.30 0.405 0.50 \
        Q    metal1 0.20 0.49 0.36 0.65 \
        QB   metal1 [expr {$W - 0.36}] 0.49 [expr {$W - 0.20}] 0.65] {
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
