# pdbias: zero-bias photodiode return, a two-stage buffer with its own bias
source [file join [file dirname [info script]] common.tcl]

# length of each of the six RZ units (um)
set rz_length 60

danmir::start pdbias

# Magic writes rppd without EXTBlock (111/0). This adds a box of it over the
# pSD of every rppd structure in a GDS file, which is where the kit's PCell
# draws it (Rppd.d wants 0.18 um around the poly, as pSD has).
proc pdbias_extblock {path} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    set result ""
    set position 0
    set structure ""
    set element ""
    set layer -1
    set datatype -1
    set box {}
    while {$position < [string length $data]} {
        binary scan $data @${position}Sucu length type
        set record [string range $data $position [expr {$position + $length - 1}]]
        switch -- $type {
            6 {
                set structure [string trimright [string range $record 4 end] "\0"]
                set box {}
            }
            8 {
                set element boundary
                set layer -1
                set datatype -1
            }
            13 { binary scan $record @4S layer }
            14 { binary scan $record @4S datatype }
            16 {
                if {$element eq "boundary" && $layer == 14 && $datatype == 0
                    && [string match rppd_* $structure]} {
                    binary scan $record @4I* points
                    foreach {x y} $points {
                        if {$box eq {}} {
                            set box [list $x $y $x $y]
                        }
                        lassign $box x1 y1 x2 y2
                        set box [list [expr {min($x1, $x)}] [expr {min($y1, $y)}] \
                                     [expr {max($x2, $x)}] [expr {max($y2, $y)}]]
                    }
                }
            }
            17 { set element "" }
            7 {
                if {$box ne {}} {
                    lassign $box x1 y1 x2 y2
                    append result [binary format SccSccSSccSSccI10Scc \
                        4 8 0  6 13 2 111  6 14 2 0 \
                        44 16 3 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]  4 17 0]
                    set box {}
                }
            }
        }
        append result $record
        incr position $length
    }
    set handle [open $path wb]
    puts -nonewline $handle $result
    close $handle
}

# one rppd unit, its bounding box centred on (x, y), length along y
proc pdbias_resistor {name length x y} {
    box values -1000 -1000 -1000 -1000
    magic::gencell sg13g2::rppd $name w 1 l $length bar 0 guard 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [format %.3f [expr {$x - ($x2 - $x1) / 2.0}]] [format %.3f [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

# metal2 fill joining the right strip of a unit to its top gate pad (a diode
# whose drain is the right strip)
proc pdbias_tie_right {unit} {
    set x [dict get $unit x]
    set y [dict get $unit y]
    danmir::rect metal2 [expr {$x + [dict get $unit pad] - 0.2}] [expr {$y + [dict get $unit half] - 0.2}] \
        [expr {[dict get $unit s] + 0.1}] [expr {[dict get $unit gate_top] + 0.145}]
}

# metal4 jumper between two metal3 tracks at x
proc pdbias_spine {x y1 y2} {
    danmir::vwire metal4 $x [expr {min($y1, $y2) - 0.15}] [expr {max($y1, $y2) + 0.15}] 0.3
    danmir::via via3 $x $y1
    danmir::via via3 $x $y2
}

# RZ block: six units in series, joined in turn at the top and the bottom, so
# that both o1 and nz meet the bottom heads. Its origin is the bottom head of
# RZ_0. The block goes through a GDS file of its own to pick up EXTBlock, and
# comes back read-only, so every GDS written from this session carries it.
set rz_pitch 2.0
set rz_top [expr {$rz_length + 0.48}]
load pdbias_rz -silent
for {set i 0} {$i < 6} {incr i} {
    pdbias_resistor RZ_$i $rz_length [expr {$i * $rz_pitch}] [expr {$rz_length / 2.0 + 0.24}]
}
foreach {first y} [list 0 $rz_top 1 0 2 $rz_top 3 0 4 $rz_top] {
    danmir::rect metal2 [expr {$first * $rz_pitch - 0.43}] [expr {$y - 0.185}] \
        [expr {($first + 1) * $rz_pitch + 0.43}] [expr {$y + 0.185}]
}
select top cell
gds write pdbias_rz.gds
pdbias_extblock pdbias_rz.gds
set rz_units [cellname list children pdbias_rz]
load pdbias -silent
cellname delete pdbias_rz
foreach unit $rz_units {
    cellname delete $unit
}
gds readonly true
gds read pdbias_rz.gds
gds readonly false
load pdbias -silent

set track 0.3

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
set cap_half [expr {$cap_side / 2.0 + 0.6}]
set cap_x 25.4
set cap_y 31.6

# devices
set names {ND_0 NS_0 NF_0 NF_1 NS_1 ND_1}
for {set i 0} {$i < 6} {incr i} {
    set a1($i) [danmir::mos nmos [lindex $names $i] 6 3 [expr {$a1_x + ($i - 2.5) * $a1_pitch}] $a1_y]
}
set names {Dref_0 NR_0 NB_0 NB_1 NR_1 Dref_1}
for {set i 0} {$i < 6} {incr i} {
    set a2($i) [danmir::mos nmos [lindex $names $i] 2 4 [expr {$a2_x + ($i - 2.5) * $c_pitch}] $a2_y]
}
set no(0) [danmir::mos nmos NO_0 10 1 $no_x $a1_y]
set no(1) [danmir::mos nmos NO_1 10 1 [expr {$no_x + $no_pitch}] $a1_y]

set names {PD_0 PS_0 PF_0 PF_1 PS_1 PD_1}
for {set i 0} {$i < 6} {incr i} {
    set pair($i) [danmir::mos pmos [lindex $names $i] 15 1 [expr {$pair_x + ($i - 2.5) * $pair_pitch}] $pair_y]
}

set c1_names {Dbias_0 PO_0 PO_1 PT_0 PO_2 PB_0 PO_3 PT_1 PO_4 PO_5 Dbias_1}
set c2_names {Dbias_2 PO_6 PO_7 PT_2 PO_8 PB_1 PO_9 PT_3 PO_10 Dbias_3 Dbias_4}
set c_last [expr {$c_columns - 1}]
set c_middle [expr {$c_columns / 2}]
set c_dummy [expr {$c_last - 1}]
for {set i 0} {$i < $c_columns} {incr i} {
    set bias(c1,$i) [danmir::mos pmos [lindex $c1_names $i] 2 4 [expr {$i * $c_pitch}] $c1_y]
    set bias(c2,$i) [danmir::mos pmos [lindex $c2_names $i] 2 4 [expr {$i * $c_pitch}] $c2_y]
}
set names {Dcas_0 PC_0 PBC PC_1 Dcas_1}
for {set i 0} {$i < 5} {incr i} {
    set x [expr {$c3_x + ($i - 2) * $c3_pitch}]
    if {$i == 2} {
        set c3($i) [danmir::mos pmos PBC 2 2 $x $c3_y]
    } else {
        set c3($i) [danmir::mos pmos [lindex $names $i] 8 2 $x $c3_y]
    }
}

# The generator stops at 30 um unless told otherwise, while MIM.g allows
# 5625 um2.
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim CC w $cap_side l $cap_side wmax 75 lmax 75
select cell CC
lassign [box values] x1 y1 x2 y2
move to [format %.3f [expr {$cap_x - ($x2 - $x1) / 2.0}]] [format %.3f [expr {$cap_y - ($y2 - $y1) / 2.0}]]
select clear

box values 0 0 0 0
getcell pdbias_rz child 0 0 parent $rz_x $rz_y

# wells and rings
set ring_width 0.62
set well_margin 1.62           ;# ntap ring and its well beyond the inner edge

set pair_ring [list [expr {[dict get $pair(0) x] - 1.9}] [expr {$pair_y - 8.8}] \
                    [expr {[dict get $pair(5) x] + 1.9}] [expr {$pair_y + 8.8}]]
danmir::ntap_ring {*}$pair_ring
set bias_ring [list -3.4 [expr {$c2_y - 2.3}] [expr {$c_last * $c_pitch + 3.4}] [expr {$c3_y + 5.3}]]
danmir::ntap_ring {*}$bias_ring
lassign $pair_ring pair_x1 pair_y1 pair_x2 pair_y2
lassign $bias_ring bias_x1 bias_y1 bias_x2 bias_y2

# Substrate ring round the cell, 1 um clear of the wells, the NMOS and the
# RZ column, whose top follows rz_length.
set ring_x1 [expr {$bias_x1 - $well_margin - 1.0}]
set ring_y1 0.0
set ring_x2 [expr {$rz_x + 5 * $rz_pitch + 0.68 + 1.0}]
set ring_y2 [expr {max($bias_y2 + $well_margin + 1.0, $rz_y - 0.37 + $rz_length + 1.22 + 1.0)}]
danmir::ptap_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_width
set ring_left [expr {$ring_x1 - $ring_width / 2.0}]
set ring_bottom [expr {$ring_y1 - $ring_width / 2.0}]

# The ring's ThickGateOx reaches 0.27 um past its Activ and sets the cell
# boundary, so the port tracks run out to there.
set overhang [expr {$ring_width + 0.27}]
set edge_left [expr {$ring_x1 - $overhang}]
set edge_right [expr {$ring_x2 + $overhang}]

# mirror load: NS drains on o1, NF drains on d3, all gates on d3
set y_o1 [expr {$a1_y + 1.2}]
set y_d3 $a1_y
set y_vss_a1 [expr {$a1_y - 1.2}]
set y_pdb_no [expr {$a1_y - 2.4}]
set y_gate_a1 [dict get $a1(0) gate_top]
foreach i {0 5} {
    danmir::tie_dummy $a1($i)
}
danmir::hwire metal3 [expr {$ring_left - 0.15}] [expr {[dict get $no(1) d] + 0.15}] $y_vss_a1 $track
danmir::drop_to_metal1 $ring_left $y_vss_a1
foreach x [list [dict get $a1(0) d] [dict get $a1(0) s] [dict get $a1(1) s] [dict get $a1(2) d] \
               [dict get $a1(3) s] [dict get $a1(4) d] [dict get $a1(5) d] [dict get $a1(5) s] \
               [dict get $no(0) s] [dict get $no(1) d]] {
    danmir::via via2 $x $y_vss_a1
}
set x_o1 $rz_x
danmir::hwire metal3 [expr {[dict get $a1(1) d] - 0.15}] [expr {$x_o1 + 0.15}] $y_o1 $track
danmir::via via2 [dict get $a1(1) d] $y_o1
danmir::via via2 [dict get $a1(4) s] $y_o1
set d3_spine $pair_x
danmir::hwire metal3 [expr {$d3_spine - 0.15}] [expr {[dict get $a1(3) d] + 0.15}] $y_d3 $track
danmir::via via2 [dict get $a1(2) s] $y_d3
danmir::via via2 [dict get $a1(3) d] $y_d3
danmir::hwire metal3 [expr {[dict get $a1(1) x] - 0.15}] [expr {[dict get $a1(4) x] + 0.15}] $y_gate_a1 $track
for {set i 1} {$i < 5} {incr i} {
    danmir::via via2 [dict get $a1($i) x] $y_gate_a1
}

# NO: drains on pdb, sources on the vss track, gates from o1 over a jumper
set pdb_spine 25.6
danmir::hwire metal3 [expr {$pdb_spine - 0.15}] [expr {[dict get $no(1) s] + 0.15}] $y_pdb_no $track
danmir::via via2 [dict get $no(0) d] $y_pdb_no
danmir::via via2 [dict get $no(1) s] $y_pdb_no
set y_gate_no [dict get $no(0) gate_top]
danmir::hwire metal3 [expr {[dict get $no(0) x] - 0.15}] [expr {[dict get $no(1) x] + 0.15}] $y_gate_no $track
danmir::via via2 [dict get $no(0) x] $y_gate_no
danmir::via via2 [dict get $no(1) x] $y_gate_no
pdbias_spine [expr {$no_x + $no_pitch / 2.0}] $y_o1 $y_gate_no

# o1 down to the bottom head of RZ_0
danmir::vwire metal3 $x_o1 [expr {$rz_y - 0.15}] [expr {$y_o1 + 0.15}] $track
danmir::via via2 $x_o1 $rz_y

# reference row: NR diodes and NB gates on iref, NB_0 drain on vbc, the NB
# stack joined between its units in metal2
set y_vss_a2 [expr {$a2_y - 0.6}]
set y_vbc_a2 [expr {$a2_y + 0.6}]
set y_iref [dict get $a2(0) gate_top]
foreach i {0 5} {
    danmir::tie_dummy $a2($i)
}
danmir::hwire metal3 [expr {$ring_left - 0.15}] [expr {[dict get $a2(5) s] + 0.15}] $y_vss_a2 $track
danmir::drop_to_metal1 $ring_left $y_vss_a2
foreach x [list [dict get $a2(0) d] [dict get $a2(0) s] [dict get $a2(1) s] [dict get $a2(3) s] \
               [dict get $a2(4) d] [dict get $a2(5) d] [dict get $a2(5) s]] {
    danmir::via via2 $x $y_vss_a2
}
danmir::hwire metal2 [expr {[dict get $a2(2) s] - 0.1}] [expr {[dict get $a2(3) d] + 0.1}] $a2_y $track
danmir::tie_drain_gate $a2(1) top
pdbias_tie_right $a2(4)
danmir::hwire metal3 $edge_left [expr {[dict get $a2(4) x] + 0.15}] $y_iref $track
for {set i 1} {$i < 5} {incr i} {
    danmir::via via2 [dict get $a2($i) x] $y_iref
}
set vbc_spine 16.0
danmir::hwire metal3 [expr {[dict get $a2(2) d] - 0.15}] [expr {$vbc_spine + 0.15}] $y_vbc_a2 $track
danmir::via via2 [dict get $a2(2) d] $y_vbc_a2

# Input pair. PS_0 and PS_1 have their drains on the outer strips and PF_0
# and PF_1 on the inner ones, so each side is mirrored about the centre.
set y_tail $pair_y
set y_o1_pair [expr {$pair_y + 0.6}]
set y_d3_pair [expr {$pair_y - 0.6}]
set y_sense [dict get $pair(0) gate_top]
set y_fb [dict get $pair(0) gate_bottom]
foreach i {0 5} {
    danmir::tie_dummy $pair($i)
}
danmir::hwire metal3 [expr {$pair_x1 - 0.35}] [expr {$pair_x2 + 0.35}] $y_tail $track
danmir::drop_to_metal1 [expr {$pair_x1 - 0.2}] $y_tail
danmir::drop_to_metal1 [expr {$pair_x2 + 0.2}] $y_tail
foreach x [list [dict get $pair(0) d] [dict get $pair(0) s] [dict get $pair(1) s] [dict get $pair(2) d] \
               [dict get $pair(3) s] [dict get $pair(4) d] [dict get $pair(5) d] [dict get $pair(5) s]] {
    danmir::via via2 $x $y_tail
}
danmir::hwire metal3 [expr {[dict get $pair(1) d] - 0.15}] [expr {[dict get $pair(4) s] + 0.15}] $y_o1_pair $track
danmir::via via2 [dict get $pair(1) d] $y_o1_pair
danmir::via via2 [dict get $pair(4) s] $y_o1_pair
danmir::hwire metal3 [expr {[dict get $pair(2) s] - 0.15}] [expr {[dict get $pair(3) d] + 0.15}] $y_d3_pair $track
danmir::via via2 [dict get $pair(2) s] $y_d3_pair
danmir::via via2 [dict get $pair(3) d] $y_d3_pair

# sense: PS top pads to the left edge. fb: PF bottom pads to the right edge,
# beside pdb, since both go to the photodiode.
danmir::hwire metal3 $edge_left [expr {[dict get $pair(4) x] + 0.15}] $y_sense $track
danmir::via via2 [dict get $pair(1) x] $y_sense
danmir::via via2 [dict get $pair(4) x] $y_sense
danmir::hwire metal3 [expr {[dict get $pair(2) x] - 0.15}] $edge_right $y_fb $track
danmir::via via2 [dict get $pair(2) x] $y_fb
danmir::via via2 [dict get $pair(3) x] $y_fb

# o1 and d3 down to the mirror
set o1_spine 6.0
pdbias_spine $o1_spine $y_o1_pair $y_o1
pdbias_spine $d3_spine $y_d3_pair $y_d3
danmir::via via3 $d3_spine $y_gate_a1

# CC: bottom plate (pdb) on the pdb spine through a via4 in the plate's
# margin outside the MIM, below band A. The top plate (nz) leaves on
# TopMetal1 to a TopVia1 beside the plate and goes down to the bottom head
# of RZ_5.
set y_pdb_cap [expr {$cap_y - $cap_half + 0.3}]
danmir::via via4 $pdb_spine $y_pdb_cap
set nz_x [expr {$cap_x + $cap_half + 1.31}]
danmir::rect metal6 [expr {$cap_x + $cap_half - 1.6}] [expr {$cap_y - 0.82}] [expr {$nz_x + 0.82}] [expr {$cap_y + 0.82}]
danmir::rect via5 [expr {$nz_x - 0.31}] [expr {$cap_y - 0.31}] [expr {$nz_x + 0.31}] [expr {$cap_y + 0.31}]
danmir::rect metal5 [expr {$nz_x - 0.31}] [expr {$cap_y - 0.31}] [expr {$nz_x + 1.09}] [expr {$cap_y + 0.31}]
set nz_via [expr {$nz_x + 0.79}]
danmir::via via4 $nz_via $cap_y
set nz_column [expr {$rz_x + 5 * $rz_pitch}]
danmir::hwire metal4 [expr {$nz_via - 0.15}] [expr {$nz_column + 0.15}] $cap_y $track
danmir::vwire metal4 $nz_column [expr {$rz_y - 0.15}] [expr {$cap_y + 0.15}] $track
danmir::rect metal3 [expr {$nz_column - 0.25}] [expr {$rz_y - 0.15}] [expr {$nz_column + 0.25}] [expr {$rz_y + 0.15}]
danmir::via via2 $nz_column $rz_y
danmir::via via3 $nz_column $rz_y

# pdb: spine from the plate's margin up to PC, out at the right edge
set y_pdb_port 17.0
danmir::vwire metal4 $pdb_spine [expr {$y_pdb_cap - 0.15}] [expr {$c3_y + 1.35}] $track
danmir::via via3 $pdb_spine $y_pdb_no
danmir::via via3 $pdb_spine $y_pdb_port
danmir::hwire metal3 [expr {$pdb_spine - 0.15}] $edge_right $y_pdb_port $track

# vbp: facing gate pads of the two rows linked in metal2, with a metal3
# track along the gap. PB_1 is a diode from its right strip, and its left
# strip joins the drain of PB_0 over the gap in metal2 (pbs), 0.02 um off
# the strip centre to keep 0.21 um from the pads.
# Over the extra dummy the upper gate stops at the track, clear of the
# dummy's gate on vdd.
set y_vbp [expr {($c1_y + $c2_y) / 2.0}]
for {set i 1} {$i < $c_last} {incr i} {
    set x [dict get $bias(c1,$i) x]
    if {$i == $c_dummy} {
        set y_bottom [expr {$y_vbp - 0.15}]
    } else {
        set y_bottom [expr {[dict get $bias(c2,$i) gate_top] - 0.145}]
    }
    danmir::vwire metal2 $x $y_bottom [expr {[dict get $bias(c1,$i) gate_bottom] + 0.145}] $track
    danmir::via via2 $x $y_vbp
}
danmir::hwire metal3 [expr {[dict get $bias(c1,1) x] - 0.15}] [expr {[dict get $bias(c1,$c_dummy) x] + 0.15}] \
    $y_vbp $track
pdbias_tie_right $bias(c2,$c_middle)
set pbs_x [expr {[dict get $bias(c1,$c_middle) d] - 0.02}]
danmir::vwire metal2 $pbs_x [expr {$c2_y + 0.77}] [expr {$c1_y - 0.77}] 0.2

# Tracks of each row, mirrored about the gap: ns on the PO drains, vdd on
# the sources, tail on the PT drains. The tail tracks reach left to the
# tail spine.
set tail_spine [dict get $pair(5) x]
set pt_columns [list [expr {$c_middle - 2}] [expr {$c_middle + 2}]]
foreach row {c1 c2} {
    set y [dict get $bias($row,0) y]
    set side [expr {$row eq "c1" ? 1 : -1}]
    set y_ns($row) [expr {$y + 0.6 * $side}]
    set y_tail_c($row) [expr {$y - 0.6 * $side}]
    set dummies [list 0 $c_last]
    if {$row eq "c2"} {
        lappend dummies $c_dummy
    }
    set po_columns {}
    for {set i 1} {$i < $c_last} {incr i} {
        if {$i != $c_middle && $i ni $pt_columns && $i ni $dummies} {
            lappend po_columns $i
        }
    }
    foreach i $dummies {
        danmir::tie_dummy $bias($row,$i)
    }

    danmir::hwire metal3 [expr {$bias_x1 - 0.35}] [expr {$bias_x2 + 0.35}] $y $track
    danmir::drop_to_metal1 [expr {$bias_x1 - 0.2}] $y
    danmir::drop_to_metal1 [expr {$bias_x2 + 0.2}] $y
    foreach i $dummies {
        danmir::via via2 [dict get $bias($row,$i) d] $y
    }
    for {set i 0} {$i < $c_columns} {incr i} {
        if {!($row eq "c2" && $i == $c_middle)} {
            danmir::via via2 [dict get $bias($row,$i) s] $y
        }
    }

    danmir::hwire metal3 [expr {[dict get $bias($row,[lindex $po_columns 0]) d] - 0.15}] \
        [expr {[dict get $bias($row,[lindex $po_columns end]) d] + 0.15}] $y_ns($row) $track
    foreach i $po_columns {
        danmir::via via2 [dict get $bias($row,$i) d] $y_ns($row)
    }
    danmir::hwire metal3 [expr {min($tail_spine, [dict get $bias($row,[lindex $pt_columns 0]) d]) - 0.15}] \
        [expr {[dict get $bias($row,[lindex $pt_columns 1]) d] + 0.15}] $y_tail_c($row) $track
    foreach i $pt_columns {
        danmir::via via2 [dict get $bias($row,$i) d] $y_tail_c($row)
    }
}

# PC row: drains on pdb, sources on ns, gates on vbc along the top pads.
# PBC in the middle, a diode from its left strip (vbc), source on vbp.
set y_vdd_c3 [expr {$c3_y - 3.0}]
set y_ns_c3 [expr {$c3_y - 1.2}]
set y_pdb_c3 [expr {$c3_y + 1.2}]
set y_vbc_c3 [dict get $c3(1) gate_top]
foreach i {0 4} {
    danmir::tie_dummy $c3($i)
}
danmir::hwire metal3 [expr {$bias_x1 - 0.35}] [expr {$bias_x2 + 0.35}] $y_vdd_c3 $track
danmir::drop_to_metal1 [expr {$bias_x1 - 0.2}] $y_vdd_c3
danmir::drop_to_metal1 [expr {$bias_x2 + 0.2}] $y_vdd_c3
foreach i {0 4} {
    danmir::via via2 [dict get $c3($i) d] $y_vdd_c3
    danmir::via via2 [dict get $c3($i) s] $y_vdd_c3
}
set ns_spine 13.0
danmir::hwire metal3 [expr {$ns_spine - 0.15}] [expr {[dict get $c3(3) s] + 0.15}] $y_ns_c3 $track
danmir::hwire metal3 [expr {[dict get $c3(1) d] - 0.15}] [expr {$pdb_spine + 0.15}] $y_pdb_c3 $track
foreach i {1 3} {
    danmir::via via2 [dict get $c3($i) s] $y_ns_c3
    danmir::via via2 [dict get $c3($i) d] $y_pdb_c3
}
danmir::via via3 $pdb_spine $y_pdb_c3
danmir::hwire metal3 [expr {$vbc_spine - 0.15}] [expr {[dict get $c3(3) x] + 0.15}] $y_vbc_c3 $track
danmir::via via2 [dict get $c3(1) x] $y_vbc_c3
danmir::via via2 [dict get $c3(3) x] $y_vbc_c3

set pbc $c3(2)
danmir::tie_drain_gate $pbc top
danmir::hwire metal3 [expr {$vbc_spine - 0.15}] [expr {[dict get $pbc d] + 0.15}] $c3_y $track
danmir::via via2 [dict get $pbc d] $c3_y
set vbp_spine 22.4
danmir::hwire metal3 [expr {[dict get $pbc s] - 0.15}] [expr {$vbp_spine + 0.15}] $c3_y $track
danmir::via via2 [dict get $pbc s] $c3_y

# spines of band C
pdbias_spine $vbp_spine $y_vbp $c3_y
pdbias_spine $ns_spine $y_ns(c2) $y_ns_c3
danmir::via via3 $ns_spine $y_ns(c1)
pdbias_spine $tail_spine $y_tail $y_tail_c(c1)
danmir::via via3 $tail_spine $y_tail_c(c2)
pdbias_spine $vbc_spine $y_vbc_a2 $y_vbc_c3
danmir::via via3 $vbc_spine $c3_y

# Supply straps for the router, 2 um of Metal2 across the whole width: vss
# under the substrate ring, vdd above it, fed from the top of the well ring
# of band C. The vss strap reaches the ring on tabs, since a via1 inside the
# strap would cut it into pieces and the LEF pin would be one piece alone.
set strap 2.0
set vss_strap_top [expr {$ring_y1 - $ring_width - 0.6}]
set vss_strap_bottom [expr {$vss_strap_top - $strap}]
set vdd_strap_bottom [expr {$ring_y2 + $ring_width + 0.6}]
set vdd_strap_top [expr {$vdd_strap_bottom + $strap}]
danmir::rect metal2 $edge_left $vss_strap_bottom $edge_right $vss_strap_top
for {set x [expr {$ring_x1 + 1.0}]} {$x < $ring_x2} {set x [expr {$x + 5.0}]} {
    danmir::vwire metal2 $x [expr {$vss_strap_top - 0.1}] [expr {$ring_bottom + 0.25}] 0.6
    danmir::via via1 $x $ring_bottom
}
danmir::rect metal2 $edge_left $vdd_strap_bottom $edge_right $vdd_strap_top
set well_top [expr {$bias_y2 + 0.5}]
foreach i [list 0 $c_middle $c_last] {
    set x [dict get $bias(c1,$i) x]
    danmir::vwire metal2 $x [expr {$well_top - 0.3}] $vdd_strap_bottom 0.6
    danmir::via via1 $x $well_top
}

# ports
danmir::port sense metal3 [expr {$edge_left + 0.15}] $y_sense
danmir::port fb metal3 [expr {$edge_right - 0.15}] $y_fb
danmir::port pdb metal3 [expr {$edge_right - 0.15}] $y_pdb_port
danmir::port iref metal3 [expr {$edge_left + 0.15}] $y_iref
danmir::port vdd metal2 [dict get $bias(c1,$c_middle) x] [expr {$vdd_strap_bottom + $strap / 2.0}]
danmir::port vss metal2 [dict get $bias(c1,$c_middle) x] [expr {$vss_strap_bottom + $strap / 2.0}]

danmir::finish pdbias
quit -noprompt
