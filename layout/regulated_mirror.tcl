# Drawing procedure shared by the regulated cascode mirrors drccm and pdrccm
source [file join [file dirname [info script]] common.tcl]

namespace eval rmirror {
    # Array plan, top row first: E edge dummy, C corner dummy, S stack unit,
    # and the output units by number. The four stack units take the centre,
    # the ten output units and two corner dummies fill the ring around them,
    # so both groups share the array centre. The outputs are numbered by
    # column, so the cascode row above keeps the same order.
    variable plan {
        {E E E E E E}
        {E 2 4 6 C E}
        {E 1 S S 9 E}
        {E 0 S S 8 E}
        {E C 3 5 7 E}
        {E E E E E E}
    }
}

# metal2 link between the facing gate pads of two units of one column, with
# a via2 at its middle for a metal3 track
proc rmirror::gate_link {lower upper {via 0}} {
    set x [dict get $lower x]
    set y1 [expr {[dict get $lower gate_top] - 0.145}]
    set y2 [expr {[dict get $upper gate_bottom] + 0.145}]
    danmir::vwire metal2 $x $y1 $y2 0.3
    if {$via} {
        danmir::via via2 $x [expr {($y1 + $y2) / 2.0}]
    }
}

# role of a net of the cell (in, x, g4, reg, sense, y or supply)
proc rmirror::role {nets net} {
    dict for {role name} $nets {
        if {$name eq $net} {
            return $role
        }
    }
    error "net $net is none of [dict values $nets]"
}

# Regulated cascode mirror in its tie ring, every port but the supply
# labelled. The options are kind (nmos or pmos, which gets a well ring),
# unit_size and small_size ({w l} of the array units and of the column and
# cascode units), pitch and small_pitch ({x y}), ring (its inner edge
# {x1 y1 x2 y2}) and ring_width, spine_x (the metal4 spine of y, between the
# array and the column) and column_x. The names come from prefix (N or M),
# stack (the four stack units in plan order from row 2 up, the first and
# last being the diodes) and regulator (the column units from the bottom,
# each with its drain net). nets gives the cell's name of each net by role
# (in, x, g4, reg, sense, y, supply), the ports in label order, and strips
# the net of each strip of an output unit.
proc rmirror::draw {options} {
    variable plan
    dict with options {}
    lassign $pitch pitch_x pitch_y
    lassign $small_pitch small_pitch_x small_pitch_y
    lassign $ring ring_x1 ring_y1 ring_x2 ring_y2
    set centre_y [expr {2.5 * $pitch_y}]
    set ring_left [expr {$ring_x1 - $ring_width / 2.0}]
    set ring_right [expr {$ring_x2 + $ring_width / 2.0}]

    # The NWell of a PMOS ring reaches 0.62 um past it and sets the cell
    # boundary.
    set overhang [expr {$ring_width + ($kind eq "pmos" ? 0.62 : 0.0)}]
    set edge_left [expr {$ring_x1 - $overhang}]
    set edge_right [expr {$ring_x2 + $overhang}]
    set edge_top [expr {$ring_y2 + $overhang}]

    # track offsets from a unit centre
    set big_rail -1.8
    set big_y 0.0
    set big_stack 1.8
    set small_upper 0.6
    set small_lower -0.6

    # metal4 spines of sense and reg beside the column
    set sense_spine [expr {$column_x + 1.8}]
    set reg_spine [expr {$column_x + 2.6}]

    # main array
    set rows [lreverse $plan]
    set edge_count 0
    set corner_count 0
    set stack_count 0
    for {set row 0} {$row < 6} {incr row} {
        for {set column 0} {$column < 6} {incr column} {
            set code [lindex $rows $row $column]
            switch -- $code {
                E {
                    set name "Dedge_$edge_count"
                    incr edge_count
                }
                C {
                    set name "${prefix}dummy_$corner_count"
                    incr corner_count
                }
                S {
                    set name [lindex $stack $stack_count]
                    incr stack_count
                }
                default {
                    set name "${prefix}2_$code"
                }
            }
            set unit [danmir::mos $kind $name {*}$unit_size [expr {$column * $pitch_x}] [expr {$row * $pitch_y}]]
            dict set unit code $code
            set cell($column,$row) $unit
        }
    }

    # array wiring: one metal3 supply track and one y track a row
    for {set row 0} {$row < 6} {incr row} {
        set yrow [expr {$row * $pitch_y}]
        set y_rail [expr {$yrow + $big_rail}]
        set y_y [expr {$yrow + $big_y}]
        set track(supply) $y_rail
        set track(y) $y_y
        set y_drains {}
        danmir::hwire metal3 [expr {$ring_left - 0.15}] [expr {[dict get $cell(5,$row) s] + 0.15}] $y_rail 0.3
        danmir::drop_to_metal1 $ring_left $y_rail
        for {set column 0} {$column < 6} {incr column} {
            set unit $cell($column,$row)
            switch -- [dict get $unit code] {
                E - C {
                    danmir::tie_dummy $unit
                    danmir::via via2 [dict get $unit d] $y_rail
                    danmir::via via2 [dict get $unit s] $y_rail
                }
                S {}
                default {
                    foreach {strip net} $strips {
                        set role [rmirror::role $nets $net]
                        set x [dict get $unit $strip]
                        danmir::via via2 $x $track($role)
                        if {$role eq "y"} {
                            lappend y_drains $x
                        }
                    }
                }
            }
        }
        if {$y_drains ne {}} {
            set y_first [tcl::mathfunc::min {*}$y_drains]
            danmir::hwire metal3 [expr {$y_first - 0.15}] [expr {$spine_x + 0.15}] $y_y 0.3
            danmir::via via3 $spine_x $y_y
        }
    }

    # Stacks: in row 2 the diode reaches the lower unit through a short
    # metal2 bridge. Row 3 is mirrored, so the lower unit reaches the diode
    # over a metal3 track.
    set diode_2 $cell(2,2)
    set lower_2 $cell(3,2)
    set lower_3 $cell(2,3)
    set diode_3 $cell(3,3)
    danmir::hwire metal2 [expr {[dict get $diode_2 s] - 0.1}] [expr {[dict get $lower_2 d] + 0.1}] \
        [expr {2 * $pitch_y + $big_stack}] 0.3
    set y_stack [expr {3 * $pitch_y + $big_stack}]
    danmir::hwire metal3 [expr {[dict get $lower_3 d] - 0.15}] [expr {[dict get $diode_3 s] + 0.15}] $y_stack 0.3
    danmir::via via2 [dict get $lower_3 d] $y_stack
    danmir::via via2 [dict get $diode_3 s] $y_stack
    foreach unit [list $lower_2 $lower_3] {
        danmir::via via2 [dict get $unit s] [expr {[dict get $unit y] + $big_rail}]
    }
    danmir::tie_drain_gate $diode_2 top
    danmir::tie_drain_gate $diode_3 bottom

    # in: gate pads chained down each column by metal2 links, and one metal3
    # track across the middle gap. Only pads of units gated by in are linked.
    for {set column 1} {$column < 5} {incr column} {
        for {set row 1} {$row < 4} {incr row} {
            set lower $cell($column,$row)
            set upper $cell($column,[expr {$row + 1}])
            if {[dict get $lower code] ni {E C} && [dict get $upper code] ni {E C}} {
                rmirror::gate_link $lower $upper [expr {$row == 2}]
            }
        }
    }

    # Regulator and sense pair beside the array, one column of small units.
    # The regulator units go second and fifth, and the sense units take the
    # middle so that their gates meet the in track.
    set spines [dict create reg $reg_spine sense $sense_spine]
    set index 0
    foreach {name net} $regulator {
        set y [expr {$centre_y + ($index - 2.5) * $small_pitch_y}]
        set unit [danmir::mos $kind $name {*}$small_size $column_x $y]
        set side($index) $unit
        incr index
        set d [dict get $unit d]
        set s [dict get $unit s]

        # source to the right ring
        set y_source [expr {$y + $small_lower}]
        danmir::hwire metal3 [expr {$s - 0.15}] [expr {$ring_right + 0.15}] $y_source 0.3
        danmir::via via2 $s $y_source
        danmir::drop_to_metal1 $ring_right $y_source

        set role [rmirror::role $nets $net]
        if {$role eq "supply"} {
            danmir::tie_dummy $unit
        } else {
            set y_drain [expr {$y + $small_upper}]
            set x_spine [dict get $spines $role]
            danmir::hwire metal3 [expr {$d - 0.15}] [expr {$x_spine + 0.15}] $y_drain 0.3
            danmir::via via2 $d $y_drain
            danmir::via via3 $x_spine $y_drain
        }
    }

    # regulator gates (y) from the outer pads to the y spine
    foreach {index pad} {1 gate_bottom 4 gate_top} {
        set y_gate [dict get $side($index) $pad]
        danmir::hwire metal3 [expr {$spine_x - 0.15}] [expr {$column_x + 0.15}] $y_gate 0.3
        danmir::via via2 $column_x $y_gate
        danmir::via via3 $spine_x $y_gate
    }

    # sense gates joined in the middle, on the in track
    rmirror::gate_link $side(2) $side(3) 1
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

    # Cascode row above the array: ten units in the column order of the
    # outputs, a dummy at each end, centred in the ring since the row is the
    # widest part. It stands 0.6 um over the top pads of row 5.
    set row_y [expr {5 * $pitch_y + 3.37 + 0.6 + 1.87}]
    set row_centre [expr {($ring_x1 + $ring_x2) / 2.0}]
    for {set index 0} {$index < 12} {incr index} {
        set x [expr {$row_centre + ($index - 5.5) * $small_pitch_x}]
        if {$index == 0 || $index == 11} {
            set name "Dcascode_[expr {$index / 11}]"
        } else {
            set name "${prefix}4_[expr {$index - 1}]"
        }
        set unit [danmir::mos $kind $name {*}$small_size $x $row_y]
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
    danmir::via via3 $spine_x $y_cascode

    # y spine from row 1 of the array to the cascode row
    danmir::vwire metal4 $spine_x [expr {$pitch_y - 0.15}] [expr {$y_cascode + 0.15}] 0.3

    # x leaves at the top, towards the mirror of the other type
    set x_port [dict get $cascode(5) d]
    danmir::via via3 $x_port $y_x
    danmir::vwire metal4 $x_port [expr {$y_x - 0.15}] $edge_top 0.3

    # tie ring
    if {$kind eq "pmos"} {
        danmir::ntap_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_width
    } else {
        danmir::ptap_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_width
    }

    # ports
    set ports [dict create \
        in [list metal3 [expr {$edge_left + 0.15}] $centre_y] \
        x [list metal4 $x_port [expr {$edge_top - 0.15}]] \
        g4 [list metal3 [expr {$edge_right - 0.15}] $y_g4] \
        reg [list metal4 [expr {$edge_right - 0.15}] $reg_low] \
        sense [list metal3 [expr {$edge_right - 0.15}] $sense_port_y]]
    dict for {role name} $nets {
        if {[dict exists $ports $role]} {
            danmir::port $name {*}[dict get $ports $role]
        }
    }
}
