# pdbias: zero-bias photodiode return, a two-stage buffer with its own bias
source [file join [file dirname [info script]] zb_return.tcl]

# length of each of the six RZ units (um)
set rz_length 60

danmir::start pdbias

set rz_pitch 2.0
zb::rz_block pdbias $rz_length 6 $rz_pitch

set track $zb::track

# Band A, NMOS at the bottom. The mirror row runs ND, NS, NF, NF, NS, ND
# (pitch 4.0 um), the reference row below it dummy, NR, NB, NB, NR, dummy
# (pitch 5.2 um, the stacked NB in the middle), and NO stands right of both.
set a1_y 8.0
set a1_x 7.0
set a1_pitch 4.0
set a2_y 2.6
set a2_x 10.5
set no_x 27.4
set no_pitch 2.2

# Band B, the input pair in its own well on tail, PD PS PF PF PS PD at
# 2.2 um
set pair_y 22.5
set pair_x 4.0
set pair_pitch 2.2

# Band C, the PMOS on vdd. Two rows of eleven 2u/4u at 5.2 um share the vbp
# gates across the gap between them: PB in the middle column, PT two columns
# out on either side, PO in every other place, a dummy at each end. The lower
# row holds one PO less and an extra dummy beside its end dummy. PC and PBC
# sit in a row above.
set c_pitch 5.2
set c_columns 11
set c_last [expr {$c_columns - 1}]
set c_middle [expr {$c_columns / 2}]
set c2_y 38.92
set c1_y [expr {$c2_y + 4.2}]
set c3_y 49.8
set c3_x 20.8
set c3_pitch 3.2

# RZ column at the right, units 0.64 um apart in pSD and EXTBlock (EXTB.c)
set rz_x [expr {($c_columns - 1) * $c_pitch + 6.7}]
set rz_y 1.4

# CC is placed over the devices. The MIM sits between Metal5 and TopMetal1,
# above the block's wiring in Metal1 to Metal4, and the kit's rules allow it
# there. Beside the block it would more than double the area. The bottom
# plate (pdb) faces the circuit.
set cap_side 60
set cap_x 25.4
set cap_y 31.6

# spines
set o1_spine 6.0
set d3_spine $pair_x
set ns_spine 13.0
set vbc_spine 16.0
set vbp_spine 22.4
set pdb_spine 25.6

set cap_half [zb::cap CC $cap_side $cap_x $cap_y]
box values 0 0 0 0
getcell pdbias_rz child 0 0 parent $rz_x $rz_y

# wells and rings
set ring_width 0.62
set well_margin 1.62           ;# ntap ring and its well beyond the inner edge

set pair [zb::pair pmos {PD_0 PS_0 PF_0 PF_1 PS_1 PD_1} 15 1 $pair_x $pair_y $pair_pitch]
set bias_ring [list -3.4 [expr {$c2_y - 2.3}] [expr {$c_last * $c_pitch + 3.4}] [expr {$c3_y + 5.3}]]
danmir::ntap_ring {*}$bias_ring
lassign $bias_ring bias_x1 bias_y1 bias_x2 bias_y2

# Substrate ring round the cell, 1 um clear of the wells, the NMOS and the
# RZ column, whose top follows rz_length.
set ring [list [expr {$bias_x1 - $well_margin - 1.0}] 0.0 \
               [expr {$rz_x + 5 * $rz_pitch + 0.68 + 1.0}] \
               [expr {max($bias_y2 + $well_margin + 1.0, $rz_y - 0.37 + $rz_length + 1.22 + 1.0)}]]
set outline [zb::outer_ring {*}$ring $ring_width]
set ring_left [dict get $outline left]
set edge_left [dict get $outline edge_left]
set edge_right [dict get $outline edge_right]

# mirror load NS and NF with NO beside it, the vss track out to the ring
set y_o1 [expr {$a1_y + 1.2}]
set y_vss_a1 [expr {$a1_y - 1.2}]
set y_pdb_no [expr {$a1_y - 2.4}]
set x_o1 $rz_x
lassign [zb::load_stage nmos {ND_0 NS_0 NF_0 NF_1 NS_1 ND_1} {6 3} $a1_x $a1_pitch \
             {NO_0 NO_1} {10 1} [expr {$no_x + $no_pitch / 2.0}] $no_pitch $a1_y \
             [list rail $ring_left o1 $x_o1 d3 $d3_spine out $pdb_spine]] a1 no
danmir::drop_to_metal1 $ring_left $y_vss_a1

# o1 down to the bottom head of RZ_0
danmir::vwire metal3 $x_o1 [expr {$rz_y - 0.15}] [expr {$y_o1 + 0.15}] $track
danmir::via via2 $x_o1 $rz_y

# reference row: NR diodes and NB gates on iref, NB_0 drain on vbc, the NB
# stack joined between its units in metal2
set a2 [zb::row nmos {Dref_0 NR_0 NB_0 NB_1 NR_1 Dref_1} 2 4 $a2_x $a2_y $c_pitch]
set y_vss_a2 [expr {$a2_y - 0.6}]
set y_vbc_a2 [expr {$a2_y + 0.6}]
set y_iref [zb::at $a2 0 gate_top]
foreach i {0 5} {
    danmir::tie_dummy [lindex $a2 $i]
}
zb::track $y_vss_a2 [lmap {i key} {0 d 0 s 1 s 3 s 4 d 5 d 5 s} {zb::at $a2 $i $key}] [list $ring_left]
danmir::drop_to_metal1 $ring_left $y_vss_a2
danmir::hwire metal2 [expr {[zb::at $a2 2 s] - 0.1}] [expr {[zb::at $a2 3 d] + 0.1}] $a2_y $track
danmir::tie_drain_gate [lindex $a2 1] top
zb::tie_right [lindex $a2 4]
danmir::hwire metal3 $edge_left [expr {[zb::at $a2 4 x] + 0.15}] $y_iref $track
foreach i {1 2 3 4} {
    danmir::via via2 [zb::at $a2 $i x] $y_iref
}
zb::track $y_vbc_a2 [list [zb::at $a2 2 d]] [list $vbc_spine]

# input pair, its o1 and d3 down to the mirror
lassign [zb::inputs $pair $edge_left $edge_right] y_sense y_fb
zb::spine $o1_spine [expr {$pair_y + 0.6}] $y_o1
zb::spine $d3_spine [expr {$pair_y - 0.6}] $a1_y
danmir::via via3 $d3_spine [zb::at $a1 0 gate_top]

# CC: bottom plate (pdb) on the pdb spine through a via4 in the plate's
# margin outside the MIM, below band A. The top plate (nz) goes down to the
# bottom head of RZ_5.
set y_pdb_cap [expr {$cap_y - $cap_half + 0.3}]
danmir::via via4 $pdb_spine $y_pdb_cap
zb::top_plate $cap_x $cap_half $cap_y [expr {$rz_x + 5 * $rz_pitch}] $rz_y

# pdb: spine from the plate's margin up to PC, out at the right edge
set y_pdb_port 17.0
danmir::vwire metal4 $pdb_spine [expr {$y_pdb_cap - 0.15}] [expr {$c3_y + 1.35}] $track
danmir::via via3 $pdb_spine $y_pdb_no
danmir::via via3 $pdb_spine $y_pdb_port
danmir::hwire metal3 [expr {$pdb_spine - 0.15}] $edge_right $y_pdb_port $track

# Band C rows, their tracks mirrored about the gap: vbp on the gates, ns on
# the PO drains, vdd on the sources, tail on the PT drains out to the tail
# spine
set tail_spine [zb::at $pair 5 x]
set rows [zb::twin_rows [list kind pmos \
    upper {Dbias_0 PO_0 PO_1 PT_0 PO_2 PB_0 PO_3 PT_1 PO_4 PO_5 Dbias_1} \
    lower {Dbias_2 PO_6 PO_7 PT_2 PO_8 PB_1 PO_9 PT_3 PO_10 Dbias_3 Dbias_4} \
    size {2 4} x [expr {$c_last * $c_pitch / 2.0}] y_upper $c1_y y_lower $c2_y pitch $c_pitch \
    dummies [list upper [list 0 $c_last] lower [list 0 [expr {$c_last - 1}] $c_last]] \
    off_rail [list [list lower $c_middle]] ring [list $bias_x1 $bias_x2] \
    drains [list PO_* {0.6 {}} PT_* [list -0.6 [list $tail_spine]]]]]
set c1 [dict get $rows upper]
set c2 [dict get $rows lower]

# vbp: PB_1 is a diode from its right strip, and its left strip joins the
# drain of PB_0 over the gap in metal2 (pbs), 0.02 um off the strip centre
# to keep 0.21 um from the pads.
zb::tie_right [lindex $c2 $c_middle]
set pbs_x [expr {[zb::at $c1 $c_middle d] - 0.02}]
danmir::vwire metal2 $pbs_x [expr {$c2_y + 0.77}] [expr {$c1_y - 0.77}] 0.2

# PC row: drains on pdb, sources on ns, gates on vbc along the top pads.
# PBC in the middle, a diode from its left strip (vbc), source on vbp.
lassign [zb::cascode_row pmos {Dcas_0 PC_0 PBC PC_1 Dcas_1} 8 2 $c3_x $c3_y $c3_pitch {PBC {2 2}} 1 \
             [list source $ns_spine drain $pdb_spine gate $vbc_spine diode $vbc_spine diode_source $vbp_spine]] \
    c3 y_vdd_c3 y_ns_c3 y_pdb_c3
zb::rail $y_vdd_c3 $bias_x1 $bias_x2
danmir::via via3 $pdb_spine $y_pdb_c3

# spines of band C
zb::spine $vbp_spine [dict get $rows gap] $c3_y
zb::spine $ns_spine [dict get $rows tracks lower PO_*] $y_ns_c3
danmir::via via3 $ns_spine [dict get $rows tracks upper PO_*]
zb::spine $tail_spine $pair_y [dict get $rows tracks upper PT_*]
danmir::via via3 $tail_spine [dict get $rows tracks lower PT_*]
zb::spine $vbc_spine $y_vbc_a2 [zb::at $c3 1 gate_top]
danmir::via via3 $vbc_spine $c3_y

# supply straps, vdd fed from the top of the well ring of band C
set feeds [lmap i [list 0 $c_middle $c_last] {zb::at $c1 $i x}]
set straps [zb::straps $edge_left $edge_right $ring $ring_width [expr {$bias_y2 + 0.5}] $feeds]

zb::pins $edge_left $edge_right $y_sense $y_iref $y_fb $y_pdb_port [zb::at $c1 $c_middle x] $straps

danmir::finish pdbias
quit -noprompt
