# pdrccm: regulated cascode PMOS mirror, the complement of drccm
source [file join [file dirname [info script]] common.tcl]

# unit grid (um)
set pitch_x 3.0         ;# 2.68 um of Activ and 0.32 um of space
set pitch_y 7.2         ;# 6.0 um of Activ and room for the gate links
set small_pitch_x 2.0   ;# 1.68 um of Activ and 0.32 um of space
set small_pitch_y 4.2   ;# room for a via2 between facing pads
set centre_y [expr {2.5 * $pitch_y}]

# NWell tie ring, inner edge about 0.9 um outside the pSD of the units. The
# cascode row is wider than the array and sets the width.
set ring_width 1.0
set ring_x1 -3.1
set ring_y1 -4.3
set ring_x2 22.9
set ring_y2 44.7
set ring_left [expr {$ring_x1 - $ring_width / 2.0}]
set ring_right [expr {$ring_x2 + $ring_width / 2.0}]

# The NWell reaches 0.62 um past the ring and sets the cell boundary.
set overhang [expr {$ring_width + 0.62}]
set edge_left [expr {$ring_x1 - $overhang}]
set edge_right [expr {$ring_x2 + $overhang}]
set edge_top [expr {$ring_y2 + $overhang}]

# track offsets from a unit centre
set big_vdd -1.8
set big_y 0.0
set big_m1c 1.8
set small_upper 0.6
set small_lower -0.6

# metal4 spines between the array and the regulator column, and beside it
set spine_y 17.2
set column_x 18.55      ;# 1.37 um of Activ space to column 5
set sense_spine [expr {$column_x + 1.8}]
set reg_spine [expr {$column_x + 2.6}]

danmir::start pdrccm

# metal2 link between the facing gate pads of two units of one column, with
# a via2 at its middle for a metal3 track
proc pdrccm_gate_link {lower upper {via 0}} {
    set x [dict get $lower x]
    set y1 [expr {[dict get $lower gate_top] - 0.145}]
    set y2 [expr {[dict get $upper gate_bottom] + 0.145}]
    danmir::vwire metal2 $x $y1 $y2 0.3
    if {$via} {
        danmir::via via2 $x [expr {($y1 + $y2) / 2.0}]
    }
}

# units whose gate is on inp
proc pdrccm_gated {unit} {
    return [string match {M[12]*} [dict get $unit kind]]
}

# Main array, 6 x 6 units of 6u/2u. The four M1 units take the centre, ten
# M2 and the two Mdummy units on opposite corners fill the ring around them,
# and edge dummies close it. The M1 stacks sit on the diagonals: M1a and M1c
# (source on vdd) on one, M1b and M1d (drain on inp) on the other.
#
#   row 5   D  D      D    D    D      D
#   row 4   D  M2_2   M2_4 M2_6 Mdummy D
#   row 3   D  M2_1   M1c  M1d  M2_9   D
#   row 2   D  M2_0   M1b  M1a  M2_8   D
#   row 1   D  Mdummy M2_3 M2_5 M2_7   D
#   row 0   D  D      D    D    D      D
set layout_map {
    {D D    D    D    D    D}
    {D Dc   M2_3 M2_5 M2_7 D}
    {D M2_0 M1b  M1a  M2_8 D}
    {D M2_1 M1c  M1d  M2_9 D}
    {D M2_2 M2_4 M2_6 Dc   D}
    {D D    D    D    D    D}
}

set dummy_count 0
set corner_count 0
for {set row 0} {$row < 6} {incr row} {
    for {set column 0} {$column < 6} {incr column} {
        set kind [lindex $layout_map $row $column]
        if {$kind eq "D"} {
            set name "Dedge_$dummy_count"
            incr dummy_count
        } elseif {$kind eq "Dc"} {
            set name "Mdummy_$corner_count"
            incr corner_count
        } else {
            set name $kind
        }
        set unit [danmir::mos pmos $name 6 2 [expr {$column * $pitch_x}] [expr {$row * $pitch_y}]]
        dict set unit kind $kind
        set cell($column,$row) $unit
    }
}

# array wiring: one metal3 vdd track and one yp track a row
for {set row 0} {$row < 6} {incr row} {
    set yrow [expr {$row * $pitch_y}]
    set y_vdd [expr {$yrow + $big_vdd}]
    set y_yp [expr {$yrow + $big_y}]
    set yp_first ""
    danmir::hwire metal3 [expr {$ring_left - 0.15}] [expr {[dict get $cell(5,$row) s] + 0.15}] $y_vdd 0.3
    danmir::drop_to_metal1 $ring_left $y_vdd
    for {set column 0} {$column < 6} {incr column} {
        set unit $cell($column,$row)
        set kind [dict get $unit kind]
        set d [dict get $unit d]
        set s [dict get $unit s]
        switch -glob -- $kind {
            D* {
                danmir::tie_dummy $unit
                danmir::via via2 $d $y_vdd
                danmir::via via2 $s $y_vdd
            }
            M2_* {
                danmir::via via2 $d $y_yp
                danmir::via via2 $s $y_vdd
                if {$yp_first eq ""} {
                    set yp_first $d
                }
            }
            M1a - M1c {
                danmir::via via2 $s $y_vdd
            }
        }
    }
    if {$yp_first ne ""} {
        danmir::hwire metal3 [expr {$yp_first - 0.15}] [expr {$spine_y + 0.15}] $y_yp 0.3
        danmir::via via3 $spine_y $y_yp
    }
}

# M1 stacks: M1b reaches M1a in row 2 through a short metal2 bridge (m1a).
# Row 3 is mirrored, so M1c reaches M1d over a metal3 track (m1c).
set m1b $cell(2,2)
set m1a $cell(3,2)
set m1c $cell(2,3)
set m1d $cell(3,3)
danmir::hwire metal2 [expr {[dict get $m1b s] - 0.1}] [expr {[dict get $m1a d] + 0.1}] \
    [expr {2 * $pitch_y + $big_m1c}] 0.3
set y_m1c [expr {3 * $pitch_y + $big_m1c}]
danmir::hwire metal3 [expr {[dict get $m1c d] - 0.15}] [expr {[dict get $m1d s] + 0.15}] $y_m1c 0.3
danmir::via via2 [dict get $m1c d] $y_m1c
danmir::via via2 [dict get $m1d s] $y_m1c
danmir::tie_drain_gate $m1b top
danmir::tie_drain_gate $m1d bottom

# inp: gate pads chained down each column by metal2 links, and one metal3
# track across the middle gap. Only pads of inp-gated units are linked.
for {set column 1} {$column < 5} {incr column} {
    for {set row 1} {$row < 4} {incr row} {
        set lower $cell($column,$row)
        set upper $cell($column,[expr {$row + 1}])
        if {[pdrccm_gated $lower] && [pdrccm_gated $upper]} {
            pdrccm_gate_link $lower $upper [expr {$row == 2}]
        }
    }
}

# Regulator and sense pair beside the array, one column of 3u/1u units from
# the bottom: dummy, M3, M5, M5, M3, dummy. M5 takes the middle so its gates
# meet the inp track, and M3 shares the centre (common centroid).
set column_kinds {Dsmall_0 M3_0 M5_0 M5_1 M3_1 Dsmall_1}
for {set index 0} {$index < 6} {incr index} {
    set y [expr {$centre_y + ($index - 2.5) * $small_pitch_y}]
    set name [lindex $column_kinds $index]
    set unit [danmir::mos pmos $name 3 1 $column_x $y]
    dict set unit kind $name
    set side($index) $unit
    set d [dict get $unit d]
    set s [dict get $unit s]

    # source to the right ring
    set y_vdd [expr {$y + $small_lower}]
    danmir::hwire metal3 [expr {$s - 0.15}] [expr {$ring_right + 0.15}] $y_vdd 0.3
    danmir::via via2 $s $y_vdd
    danmir::drop_to_metal1 $ring_right $y_vdd

    set y_drain [expr {$y + $small_upper}]
    switch -glob -- $name {
        Dsmall_* {
            danmir::tie_dummy $unit
        }
        M3_* {
            danmir::hwire metal3 [expr {$d - 0.15}] [expr {$reg_spine + 0.15}] $y_drain 0.3
            danmir::via via2 $d $y_drain
            danmir::via via3 $reg_spine $y_drain
        }
        M5_* {
            danmir::hwire metal3 [expr {$d - 0.15}] [expr {$sense_spine + 0.15}] $y_drain 0.3
            danmir::via via2 $d $y_drain
            danmir::via via3 $sense_spine $y_drain
        }
    }
}

# M3 gates (yp) from the outer pads to the yp spine
foreach {index pad} {1 gate_bottom 4 gate_top} {
    set y_gate [dict get $side($index) $pad]
    danmir::hwire metal3 [expr {$spine_y - 0.15}] [expr {$column_x + 0.15}] $y_gate 0.3
    danmir::via via2 $column_x $y_gate
    danmir::via via3 $spine_y $y_gate
}

# M5 gates joined in the middle, on the inp track
pdrccm_gate_link $side(2) $side(3) 1
danmir::hwire metal3 $edge_left [expr {$column_x + 0.15}] $centre_y 0.3

# regp and sensep spines
set reg_low [expr {[dict get $side(1) y] + $small_upper}]
set reg_high [expr {[dict get $side(4) y] + $small_upper}]
danmir::vwire metal4 $reg_spine [expr {$reg_low - 0.15}] [expr {$reg_high + 0.15}] 0.3
danmir::hwire metal4 $reg_spine $edge_right $reg_low 0.3
set sense_low [expr {[dict get $side(2) y] + $small_upper}]
set sense_port_y [expr {[dict get $side(3) y] + $small_pitch_y / 2.0}]
danmir::vwire metal4 $sense_spine [expr {$sense_low - 0.15}] [expr {$sense_port_y + 0.15}] 0.3
danmir::via via3 $sense_spine $sense_port_y
danmir::hwire metal3 [expr {$sense_spine - 0.15}] $edge_right $sense_port_y 0.3

# Cascode row above the array: ten M4 units of 3u/1u in the M2 column order,
# a dummy at each end, centred in the ring.
set row_y [expr {5 * $pitch_y + 3.37 + 0.6 + 1.87}]   ;# 0.6 um over the top pads of row 5
set row_centre [expr {($ring_x1 + $ring_x2) / 2.0}]
for {set index 0} {$index < 12} {incr index} {
    set x [expr {$row_centre + ($index - 5.5) * $small_pitch_x}]
    if {$index == 0 || $index == 11} {
        set name "Dcascode_[expr {$index / 11}]"
    } else {
        set name "M4_[expr {$index - 1}]"
    }
    set unit [danmir::mos pmos $name 3 1 $x $row_y]
    set cascode($index) $unit
    if {$index == 0 || $index == 11} {
        danmir::tie_dummy $unit
    } else {
        danmir::via via2 [dict get $unit d] [expr {$row_y + $small_upper}]
        danmir::via via2 [dict get $unit s] [expr {$row_y + $small_lower}]
        danmir::via via2 $x [dict get $unit gate_top]
    }
}

# end dummies to the ring in metal2
danmir::hwire metal2 [expr {$ring_left - 0.15}] [dict get $cascode(0) d] $row_y 0.3
danmir::via via1 $ring_left $row_y
danmir::hwire metal2 [dict get $cascode(11) s] [expr {$ring_right + 0.15}] $row_y 0.3
danmir::via via1 $ring_right $row_y

# xp, yp and g4p tracks of the row
set first_drain [dict get $cascode(1) d]
set last_source [dict get $cascode(10) s]
set y_xp [expr {$row_y + $small_upper}]
set y_cascode [expr {$row_y + $small_lower}]
set y_g4 [dict get $cascode(1) gate_top]
danmir::hwire metal3 [expr {$first_drain - 0.15}] [expr {[dict get $cascode(10) d] + 0.15}] $y_xp 0.3
danmir::hwire metal3 [expr {[dict get $cascode(1) s] - 0.15}] [expr {$last_source + 0.15}] $y_cascode 0.3
danmir::hwire metal3 [expr {[dict get $cascode(1) x] - 0.15}] $edge_right $y_g4 0.3
danmir::via via3 $spine_y $y_cascode

# yp spine from row 1 of the array to the cascode row
danmir::vwire metal4 $spine_y [expr {$pitch_y - 0.15}] [expr {$y_cascode + 0.15}] 0.3

# xp leaves at the top, towards nmirror
set xp_port [dict get $cascode(5) d]
danmir::via via3 $xp_port $y_xp
danmir::vwire metal4 $xp_port [expr {$y_xp - 0.15}] $edge_top 0.3

# NWell tie ring round all PMOS
danmir::ntap_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_width

# ports
danmir::port inp metal3 [expr {$edge_left + 0.15}] $centre_y
danmir::port xp metal4 $xp_port [expr {$edge_top - 0.15}]
danmir::port regp metal4 [expr {$edge_right - 0.15}] $reg_low
danmir::port g4p metal3 [expr {$edge_right - 0.15}] $y_g4
danmir::port sensep metal3 [expr {$edge_right - 0.15}] $sense_port_y
danmir::port vdd metal1 $ring_left [expr {$ring_y1 + 2.0}]

danmir::finish pdrccm
quit -noprompt
