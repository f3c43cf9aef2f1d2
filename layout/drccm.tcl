# drccm: regulated cascode NMOS mirror, drawn with the shared procedures
source [file join [file dirname [info script]] common.tcl]

# unit grid (um)
set pitch_x 4.0         ;# 3.68 um unit and 0.32 um of Activ space
set pitch_y 7.2         ;# 6.74 um unit and a 0.46 um gap for the gate links
set small_pitch_x 2.5   ;# 2.18 um unit and 0.32 um of Activ space
set small_pitch_y 4.2   ;# 3.74 um unit and room for a via2 between facing pads
set centre_y [expr {2.5 * $pitch_y}]

# Tie ring, inner edge, about 1 um clear of the outer Activ. The cascode row
# is wider than the array and sets the width.
set ring_width 0.62
set ring_x1 -3.2
set ring_y1 -4.4
set ring_x2 28.6
set ring_y2 44.8
set ring_left [expr {$ring_x1 - $ring_width / 2.0}]
set ring_right [expr {$ring_x2 + $ring_width / 2.0}]
set edge_left [expr {$ring_x1 - $ring_width}]
set edge_right [expr {$ring_x2 + $ring_width}]
set edge_top [expr {$ring_y2 + $ring_width}]

# track offsets from a unit centre
set big_vss -1.8
set big_y 0.0
set big_n1c 1.8
set small_upper 0.6
set small_lower -0.6

# metal4 spines between the array and the regulator column
set spine_y 22.6
set sense_spine 26.0
set reg_spine 26.8
set column_x 24.2       ;# 1.27 um of Activ space to column 5

danmir::start drccm

# metal2 link between the facing gate pads of two units of one column, with
# a via2 at its middle for a metal3 track
proc gate_link {lower upper {via 0}} {
    set x [dict get $lower x]
    set y1 [expr {[dict get $lower gate_top] - 0.145}]
    set y2 [expr {[dict get $upper gate_bottom] + 0.145}]
    danmir::vwire metal2 $x $y1 $y2 0.3
    if {$via} {
        danmir::via via2 $x [expr {($y1 + $y2) / 2.0}]
    }
}

# units whose gate is on in
proc gated {unit} {
    return [string match {N[12]*} [dict get $unit kind]]
}

# Main array, 6 x 6 units of 6u/3u. The four N1 units take the centre, ten
# N2 and two dummies on opposite corners fill the ring around them, so N1 and
# N2 share the array centre. The outer ring is edge dummies. N2 is numbered
# by column, so the N4 row above can keep the same order.
#
#   row 5   D  D    D    D    D    D
#   row 4   D  N2_2 N2_4 N2_6 Dc   D
#   row 3   D  N2_1 N1d  N1c  N2_9 D
#   row 2   D  N2_0 N1a  N1b  N2_8 D
#   row 1   D  Dc   N2_3 N2_5 N2_7 D
#   row 0   D  D    D    D    D    D
set layout_map {
    {D D    D    D    D    D}
    {D Dc   N2_3 N2_5 N2_7 D}
    {D N2_0 N1a  N1b  N2_8 D}
    {D N2_1 N1d  N1c  N2_9 D}
    {D N2_2 N2_4 N2_6 Dc   D}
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
            set name "Ndummy_$corner_count"
            incr corner_count
        } else {
            set name $kind
        }
        set unit [danmir::mos nmos $name 6 3 [expr {$column * $pitch_x}] [expr {$row * $pitch_y}]]
        dict set unit kind $kind
        set cell($column,$row) $unit
    }
}

# array wiring: one metal3 vss track and one y track a row, n1c in row 3
for {set row 0} {$row < 6} {incr row} {
    set yrow [expr {$row * $pitch_y}]
    set y_vss [expr {$yrow + $big_vss}]
    set y_y [expr {$yrow + $big_y}]
    set y_first ""
    danmir::hwire metal3 [expr {$ring_left - 0.15}] [expr {[dict get $cell(5,$row) s] + 0.15}] $y_vss 0.3
    danmir::drop_to_metal1 $ring_left $y_vss
    for {set column 0} {$column < 6} {incr column} {
        set unit $cell($column,$row)
        set kind [dict get $unit kind]
        set d [dict get $unit d]
        set s [dict get $unit s]
        switch -glob -- $kind {
            D* {
                danmir::tie_dummy $unit
                danmir::via via2 $d $y_vss
                danmir::via via2 $s $y_vss
            }
            N2_* {
                danmir::via via2 $d $y_y
                danmir::via via2 $s $y_vss
                if {$y_first eq ""} {
                    set y_first $d
                }
            }
            N1b - N1d {
                danmir::via via2 $s $y_vss
            }
        }
    }
    if {$y_first ne ""} {
        danmir::hwire metal3 [expr {$y_first - 0.15}] [expr {$spine_y + 0.15}] $y_y 0.3
        danmir::via via3 $spine_y $y_y
    }
}

# N1 stacks: N1a/N1b share row 2 through a short metal2 bridge (n1a). In row
# 3 the pair is mirrored, so N1c reaches N1d over a metal3 track (n1c).
set n1a $cell(2,2)
set n1b $cell(3,2)
set n1d $cell(2,3)
set n1c $cell(3,3)
danmir::hwire metal2 [expr {[dict get $n1a s] - 0.1}] [expr {[dict get $n1b d] + 0.1}] \
    [expr {2 * $pitch_y + $big_n1c}] 0.3
set y_n1c [expr {3 * $pitch_y + $big_n1c}]
danmir::hwire metal3 [expr {[dict get $n1d d] - 0.15}] [expr {[dict get $n1c s] + 0.15}] $y_n1c 0.3
danmir::via via2 [dict get $n1d d] $y_n1c
danmir::via via2 [dict get $n1c s] $y_n1c
danmir::tie_drain_gate $n1a top
danmir::tie_drain_gate $n1c bottom

# in: gate pads chained down each column by metal2 links, and one metal3
# track across the middle gap. Only pads of in-gated units are linked.
for {set column 1} {$column < 5} {incr column} {
    for {set row 1} {$row < 4} {incr row} {
        set lower $cell($column,$row)
        set upper $cell($column,[expr {$row + 1}])
        if {[gated $lower] && [gated $upper]} {
            gate_link $lower $upper [expr {$row == 2}]
        }
    }
}

# Regulator and sense pair beside the array, one column of 3u/1.5u units
# from the bottom: dummy, N3, N5, N5, N3, dummy. N5 takes the middle so its
# gates meet the in track, and N3 shares the centre (common centroid).
set column_kinds {Dsmall_0 N3_0 N5_0 N5_1 N3_1 Dsmall_1}
for {set index 0} {$index < 6} {incr index} {
    set y [expr {$centre_y + ($index - 2.5) * $small_pitch_y}]
    set name [lindex $column_kinds $index]
    set unit [danmir::mos nmos $name 3 1.5 $column_x $y]
    dict set unit kind $name
    set side($index) $unit
    set d [dict get $unit d]
    set s [dict get $unit s]

    # source to the right ring
    set y_vss [expr {$y + $small_lower}]
    danmir::hwire metal3 [expr {$s - 0.15}] [expr {$ring_right + 0.15}] $y_vss 0.3
    danmir::via via2 $s $y_vss
    danmir::drop_to_metal1 $ring_right $y_vss

    set y_drain [expr {$y + $small_upper}]
    switch -glob -- $name {
        Dsmall_* {
            danmir::tie_dummy $unit
        }
        N3_* {
            danmir::hwire metal3 [expr {$d - 0.15}] [expr {$reg_spine + 0.15}] $y_drain 0.3
            danmir::via via2 $d $y_drain
            danmir::via via3 $reg_spine $y_drain
        }
        N5_* {
            danmir::hwire metal3 [expr {$d - 0.15}] [expr {$sense_spine + 0.15}] $y_drain 0.3
            danmir::via via2 $d $y_drain
            danmir::via via3 $sense_spine $y_drain
        }
    }
}

# N3 gates (y) from the outer pads to the y spine
foreach {index pad} {1 gate_bottom 4 gate_top} {
    set y_gate [dict get $side($index) $pad]
    danmir::hwire metal3 [expr {$spine_y - 0.15}] [expr {$column_x + 0.15}] $y_gate 0.3
    danmir::via via2 $column_x $y_gate
    danmir::via via3 $spine_y $y_gate
}

# N5 gates joined in the middle, on the in track
gate_link $side(2) $side(3) 1
danmir::hwire metal3 $edge_left [expr {$column_x + 0.15}] $centre_y 0.3

# reg and sense spines
set reg_low [expr {[dict get $side(1) y] + $small_upper}]
set reg_high [expr {[dict get $side(4) y] + $small_upper}]
danmir::vwire metal4 $reg_spine [expr {$reg_low - 0.15}] [expr {$reg_high + 0.15}] 0.3
danmir::hwire metal4 $reg_spine $edge_right $reg_low 0.3
set sense_low [expr {[dict get $side(2) y] + $small_upper}]
set sense_port_y [expr {[dict get $side(3) y] + $small_pitch_y / 2.0}]
danmir::vwire metal4 $sense_spine [expr {$sense_low - 0.15}] [expr {$sense_port_y + 0.15}] 0.3
danmir::via via3 $sense_spine $sense_port_y
danmir::hwire metal3 [expr {$sense_spine - 0.15}] $edge_right $sense_port_y 0.3

# Cascode row above the array: ten N4 units of 3u/1.5u in the N2 column
# order, a dummy at each end.
set row_y [expr {5 * $pitch_y + 3.37 + 0.6 + 1.87}]   ;# 0.6 um over the top pads of row 5
set row_centre 12.7     ;# centred in the ring, since the row is the widest part
for {set index 0} {$index < 12} {incr index} {
    set x [expr {$row_centre + ($index - 5.5) * $small_pitch_x}]
    if {$index == 0 || $index == 11} {
        set name "Dcascode_[expr {$index / 11}]"
    } else {
        set name "N4_[expr {$index - 1}]"
    }
    set unit [danmir::mos nmos $name 3 1.5 $x $row_y]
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

# x, y and g4 tracks of the row
set first_drain [dict get $cascode(1) d]
set last_source [dict get $cascode(10) s]
set y_x [expr {$row_y + $small_upper}]
set y_cascode [expr {$row_y + $small_lower}]
set y_g4 [dict get $cascode(1) gate_top]
danmir::hwire metal3 [expr {$first_drain - 0.15}] [expr {[dict get $cascode(10) d] + 0.15}] $y_x 0.3
danmir::hwire metal3 [expr {[dict get $cascode(1) s] - 0.15}] [expr {$last_source + 0.15}] $y_cascode 0.3
danmir::hwire metal3 [expr {[dict get $cascode(1) x] - 0.15}] $edge_right $y_g4 0.3
danmir::via via3 $spine_y $y_cascode

# y spine from row 1 of the array to the cascode row
danmir::vwire metal4 $spine_y [expr {$pitch_y - 0.15}] [expr {$y_cascode + 0.15}] 0.3

# x leaves at the top, towards the PMOS mirror
set x_port [dict get $cascode(5) d]
danmir::via via3 $x_port $y_x
danmir::vwire metal4 $x_port [expr {$y_x - 0.15}] $edge_top 0.3

# tie ring round all NMOS
danmir::ptap_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_width

# ports
danmir::port in metal3 [expr {$edge_left + 0.15}] $centre_y
danmir::port x metal4 $x_port [expr {$edge_top - 0.15}]
danmir::port g4 metal3 [expr {$edge_right - 0.15}] $y_g4
danmir::port reg metal4 [expr {$edge_right - 0.15}] $reg_low
danmir::port sense metal3 [expr {$edge_right - 0.15}] $sense_port_y
danmir::port vss metal1 [expr {$ring_x1 - 0.12}] [expr {$ring_y1 + 2.0}]

danmir::finish drccm
quit -noprompt
