# Drawing procedures shared by the zero-bias returns pdbias and npdbias
source [file join [file dirname [info script]] common.tcl]

namespace eval zb {
    variable track 0.3
}

# Magic writes rppd without EXTBlock (111/0). This adds a box of it over the
# pSD of every rppd structure in a GDS file, which is where the kit's PCell
# draws it (Rppd.d wants 0.18 um around the poly, as pSD has).
proc zb::extblock {path} {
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
proc zb::resistor {name length x y} {
    box values -1000 -1000 -1000 -1000
    magic::gencell sg13g2::rppd $name w 1 l $length bar 0 guard 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [format %.3f [expr {$x - ($x2 - $x1) / 2.0}]] [format %.3f [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

# RZ block: count units in series, joined in turn at the top and the bottom,
# so that with an even count both ends meet the bottom heads. Its origin is
# the bottom head of RZ_0. The block goes through a GDS file of its own to
# pick up EXTBlock, and comes back read-only, so every GDS written from this
# session carries it. Place it with getcell PARENT_rz.
proc zb::rz_block {parent length count pitch} {
    set cell ${parent}_rz
    set top [expr {$length + 0.48}]
    load $cell -silent
    for {set i 0} {$i < $count} {incr i} {
        zb::resistor RZ_$i $length [expr {$i * $pitch}] [expr {$length / 2.0 + 0.24}]
    }
    for {set i 0} {$i < $count - 1} {incr i} {
        set y [expr {$i % 2 ? 0 : $top}]
        danmir::rect metal2 [expr {$i * $pitch - 0.43}] [expr {$y - 0.185}] \
            [expr {($i + 1) * $pitch + 0.43}] [expr {$y + 0.185}]
    }
    select top cell
    gds write $cell.gds
    zb::extblock $cell.gds
    set units [cellname list children $cell]
    load $parent -silent
    cellname delete $cell
    foreach unit $units {
        cellname delete $unit
    }
    gds readonly true
    gds read $cell.gds
    gds readonly false
    load $parent -silent
}

# A unit of size {w l} reaches l/2 + 0.34 past its centre across the gate
# and w/2 + 0.37 along it, and units stand 0.52 um apart in a row.
proc zb::half_across {size} {
    return [expr {[lindex $size 1] / 2.0 + 0.34}]
}

proc zb::half_along {size} {
    return [expr {[lindex $size 0] / 2.0 + 0.37}]
}

proc zb::pitch {size} {
    return [expr {[lindex $size 1] + 1.2}]
}

# A row of single-finger units centred on (x, y). sizes maps the name of a
# unit to its own {w l} where it differs from the row's.
proc zb::row {kind names w l x y pitch {sizes {}}} {
    set count [llength $names]
    set units {}
    for {set i 0} {$i < $count} {incr i} {
        set name [lindex $names $i]
        lassign [list $w $l] width length
        if {[dict exists $sizes $name]} {
            lassign [dict get $sizes $name] width length
        }
        set unit [danmir::mos $kind $name $width $length \
                      [expr {$x + ($i - ($count - 1) / 2.0) * $pitch}] $y]
        lappend units [dict set unit name $name]
    }
    return $units
}

# terminal geometry of unit i of a row
proc zb::at {units i key} {
    return [dict get [lindex $units $i] $key]
}

# Metal3 track at y with a via2 at each x of xs, long enough to reach every x
# of reach as well.
proc zb::track {y xs {reach {}}} {
    variable track
    set all [concat $xs $reach]
    danmir::hwire metal3 [expr {[tcl::mathfunc::min {*}$all] - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$all] + 0.15}] $y $track
    foreach x $xs {
        danmir::via via2 $x $y
    }
}

# Supply track at y across a tie ring whose inner edges are x1 and x2,
# dropped onto the ring at both ends
proc zb::rail {y x1 x2} {
    variable track
    danmir::hwire metal3 [expr {$x1 - 0.35}] [expr {$x2 + 0.35}] $y $track
    danmir::drop_to_metal1 [expr {$x1 - 0.2}] $y
    danmir::drop_to_metal1 [expr {$x2 + 0.2}] $y
}

# metal4 jumper between two metal3 tracks at x
proc zb::spine {x y1 y2} {
    danmir::vwire metal4 $x [expr {min($y1, $y2) - 0.15}] [expr {max($y1, $y2) + 0.15}] 0.3
    danmir::via via3 $x $y1
    danmir::via via3 $x $y2
}

# metal2 fill joining the right strip of a unit to its top gate pad (a diode
# whose drain is the right strip)
proc zb::tie_right {unit} {
    set x [dict get $unit x]
    set y [dict get $unit y]
    danmir::rect metal2 [expr {$x + [dict get $unit pad] - 0.2}] [expr {$y + [dict get $unit half] - 0.2}] \
        [expr {[dict get $unit s] + 0.1}] [expr {[dict get $unit gate_top] + 0.145}]
}

# well tie ring round PMOS, substrate tie ring round NMOS
proc zb::tie_ring {kind x1 y1 x2 y2} {
    if {$kind eq "pmos"} {
        danmir::ntap_ring $x1 $y1 $x2 $y2
    } else {
        danmir::ptap_ring $x1 $y1 $x2 $y2
    }
}

# Six units in common centroid: dummy, S, F, F, S, dummy. Each side is
# mirrored about the centre, so S_0 and F_1 have their sources on the left
# strip and F_0 and S_1 on the right. Sources land on the rail at y_rail,
# and so do the dummies unless dummies_on_rail is 0. S drains go on a track
# at y_s and F drains on one at y_f, each long enough to reach its reach
# list.
proc zb::centroid {units y_rail y_s y_f {reach_s {}} {reach_f {}} {dummies_on_rail 1}} {
    foreach i {0 5} {
        danmir::tie_dummy [lindex $units $i]
    }
    set on_rail {1 s 2 d 3 s 4 d}
    if {$dummies_on_rail} {
        lappend on_rail 0 d 0 s 5 d 5 s
    }
    foreach {i key} $on_rail {
        danmir::via via2 [zb::at $units $i $key] $y_rail
    }
    zb::track $y_s [list [zb::at $units 1 d] [zb::at $units 4 s]] $reach_s
    zb::track $y_f [list [zb::at $units 2 s] [zb::at $units 3 d]] $reach_f
}

# Input pair in common centroid (see zb::centroid) inside its own tie ring,
# the tail along the middle, S drains (o1) 0.6 um above it and F drains (d3)
# 0.6 um below. The ring clears the units by about 1 um. A PMOS pair sits in
# a well of its own on the tail, so the tail track and the dummies land on
# the well ring. An NMOS pair keeps its bulk on vss in a substrate ring, and
# its dummies reach that ring in Metal1 from their outer strips, so that
# their gates stay off the tail. Returns the units.
proc zb::pair {kind names w l x y pitch} {
    set units [zb::row $kind $names $w $l $x $y $pitch]
    set margin [expr {$l / 2.0 + 1.4}]
    set ring [list [expr {[zb::at $units 0 x] - $margin}] [expr {$y - ($w / 2.0 + 1.3)}] \
                   [expr {[zb::at $units 5 x] + $margin}] [expr {$y + ($w / 2.0 + 1.3)}]]
    zb::tie_ring $kind {*}$ring
    lassign $ring x1 y1 x2 y2
    set pmos [expr {$kind eq "pmos"}]
    zb::centroid $units $y [expr {$y + 0.6}] [expr {$y - 0.6}] {} {} $pmos
    if {$pmos} {
        zb::rail $y $x1 $x2
    } else {
        zb::track $y {} [list [expr {$x1 - 0.2}] [expr {$x2 + 0.2}]]
        danmir::hwire metal1 [expr {$x1 - 0.1}] [zb::at $units 0 d] $y 0.3
        danmir::hwire metal1 [zb::at $units 5 s] [expr {$x2 + 0.1}] $y 0.3
    }
    return $units
}

# Gates of the pair out to the cell's edges: sense from the S pads at the
# top to the left edge, fb from the F pads at the bottom to the right edge,
# where pdb leaves too, since both go to the photodiode. Returns the y of
# the sense and fb tracks.
proc zb::inputs {units edge_left edge_right} {
    variable track
    set y_sense [zb::at $units 0 gate_top]
    set y_fb [zb::at $units 0 gate_bottom]
    danmir::hwire metal3 $edge_left [expr {[zb::at $units 4 x] + 0.15}] $y_sense $track
    danmir::via via2 [zb::at $units 1 x] $y_sense
    danmir::via via2 [zb::at $units 4 x] $y_sense
    danmir::hwire metal3 [expr {[zb::at $units 2 x] - 0.15}] $edge_right $y_fb $track
    danmir::via via2 [zb::at $units 2 x] $y_fb
    danmir::via via2 [zb::at $units 3 x] $y_fb
    return [list $y_sense $y_fb]
}

# Mirror load and output stage along one line at y. The load is a common
# centroid row (see zb::centroid) with its rail 1.2 um below the middle, S
# drains (o1) 1.2 um above, and F drains and every gate on d3, along the
# middle and the top pads. The output units stand beside it, each flipped
# against its neighbour, drains on a track 2.4 um below the middle (pdb),
# sources on the rail, gates from o1 over a jumper between the first two.
# reach is a dict of the x that the tracks rail, o1, d3 and out must reach.
# Returns the load and output units.
proc zb::load_stage {kind load_names load_size load_x load_pitch out_names out_size out_x out_pitch y reach} {
    set load [zb::row $kind $load_names {*}$load_size $load_x $y $load_pitch]
    set out [zb::row $kind $out_names {*}$out_size $out_x $y $out_pitch]
    set y_rail [expr {$y - 1.2}]
    set y_o1 [expr {$y + 1.2}]
    set y_out [expr {$y - 2.4}]
    zb::centroid $load $y_rail $y_o1 $y [dict get $reach o1] [dict get $reach d3]
    zb::track [zb::at $load 0 gate_top] [lmap i {1 2 3 4} {zb::at $load $i x}]

    set rail {}
    set drains {}
    for {set i 0} {$i < [llength $out]} {incr i} {
        lassign [expr {$i % 2 ? {d s} : {s d}}] to_rail to_out
        lappend rail [zb::at $out $i $to_rail]
        lappend drains [zb::at $out $i $to_out]
    }
    zb::track $y_rail $rail [dict get $reach rail]
    zb::track $y_out $drains [dict get $reach out]
    set y_gate [zb::at $out 0 gate_top]
    zb::track $y_gate [lmap unit $out {dict get $unit x}]
    zb::spine [expr {([zb::at $out 0 x] + [zb::at $out 1 x]) / 2.0}] $y_o1 $y_gate
    return [list $load $out]
}

# Two rows of equal units facing across a gap, columns at pitch about x.
# Facing gate pads are joined in metal2 across the gap and by a metal3 track
# along its middle. Over a dummy the link stops at the track, clear of the
# dummy's gate on its source. Dummies are tied, and every source strip but
# those in off_rail ({upper i} or {lower i}) lands on the row's rail along
# its middle, which drops onto a tie ring with inner edges x1 and x2.
# drains maps a pattern of unit names to the offset of their drain track
# from the row's middle, away from the gap, and the x it must reach.
# The options are kind, upper, lower (unit names), size, x, y_upper,
# y_lower, pitch, dummies (a dict of column lists by row), off_rail, ring
# ({x1 x2}) and drains. Returns a dict of the units of each row (upper,
# lower), the y of the gate track (gap) and the y of each drain track
# (tracks, by row and pattern).
proc zb::twin_rows {options} {
    variable track
    dict with options {}
    set rows [dict create \
        upper [zb::row $kind $upper {*}$size $x $y_upper $pitch] \
        lower [zb::row $kind $lower {*}$size $x $y_lower $pitch]]
    set y_gap [expr {($y_upper + $y_lower) / 2.0}]
    set columns [llength $upper]

    set linked {}
    for {set i 0} {$i < $columns} {incr i} {
        set top [dict get [lindex [dict get $rows upper] $i] gate_bottom]
        set bottom [dict get [lindex [dict get $rows lower] $i] gate_top]
        set upper_dummy [expr {$i in [dict get $dummies upper]}]
        set lower_dummy [expr {$i in [dict get $dummies lower]}]
        if {$upper_dummy && $lower_dummy} {
            continue
        }
        set y1 [expr {$lower_dummy ? $y_gap - 0.15 : $bottom - 0.145}]
        set y2 [expr {$upper_dummy ? $y_gap + 0.15 : $top + 0.145}]
        set x_gate [zb::at [dict get $rows upper] $i x]
        danmir::vwire metal2 $x_gate $y1 $y2 $track
        lappend linked $x_gate
    }
    zb::track $y_gap $linked

    set tracks {}
    foreach row {upper lower} side {1 -1} {
        set units [dict get $rows $row]
        set y [dict get [lindex $units 0] y]
        zb::rail $y {*}$ring
        foreach i [dict get $dummies $row] {
            danmir::tie_dummy [lindex $units $i]
            danmir::via via2 [zb::at $units $i d] $y
        }
        for {set i 0} {$i < $columns} {incr i} {
            if {[list $row $i] ni $off_rail} {
                danmir::via via2 [zb::at $units $i s] $y
            }
        }
        dict for {pattern drain} $drains {
            lassign $drain offset reach
            set y_drain [expr {$y + $offset * $side}]
            set xs {}
            foreach unit $units {
                if {[string match $pattern [dict get $unit name]]} {
                    lappend xs [dict get $unit d]
                }
            }
            zb::track $y_drain $xs $reach
            dict set tracks $row $pattern $y_drain
        }
    }
    return [dict create upper [dict get $rows upper] lower [dict get $rows lower] gap $y_gap tracks $tracks]
}

# Cascode row: dummy, C, BC, C, dummy. The C units take their gates from the
# pads on the side given by side (1 for the top, -1 for the bottom), their
# sources 1.2 um from the middle on the other side and their drains 1.2 um
# out on the gate side, and the rail runs 3.0 um out on the source side. BC
# in the middle is a diode from its left strip to a track along the middle,
# and its right strip leaves on another track. reach is a dict of the x that
# the tracks source, drain, gate, diode and diode_source must reach.
proc zb::cascode_row {kind names w l x y pitch sizes side reach} {
    set units [zb::row $kind $names $w $l $x $y $pitch $sizes]
    set y_rail [expr {$y - 3.0 * $side}]
    set y_source [expr {$y - 1.2 * $side}]
    set y_drain [expr {$y + 1.2 * $side}]
    set pads [expr {$side > 0 ? "gate_top" : "gate_bottom"}]
    set pad [expr {$side > 0 ? "top" : "bottom"}]
    foreach i {0 4} {
        danmir::tie_dummy [lindex $units $i]
    }
    foreach i {0 4} {
        danmir::via via2 [zb::at $units $i d] $y_rail
        danmir::via via2 [zb::at $units $i s] $y_rail
    }
    zb::track $y_source [list [zb::at $units 1 s] [zb::at $units 3 s]] [dict get $reach source]
    zb::track $y_drain [list [zb::at $units 1 d] [zb::at $units 3 d]] [dict get $reach drain]
    zb::track [zb::at $units 1 $pads] [list [zb::at $units 1 x] [zb::at $units 3 x]] [dict get $reach gate]

    set diode [lindex $units 2]
    danmir::tie_drain_gate $diode $pad
    zb::track $y [list [dict get $diode d]] [dict get $reach diode]
    zb::track $y [list [dict get $diode s]] [dict get $reach diode_source]
    return [list $units $y_rail $y_source $y_drain]
}

# Miller capacitor of the given side centred on (x, y). The generator stops
# at 30 um unless told otherwise, while MIM.g allows 5625 um2. Returns the
# half side of the bottom plate, whose margin reaches 0.6 um past the MIM.
proc zb::cap {name side x y} {
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $side l $side wmax 75 lmax 75
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [format %.3f [expr {$x - ($x2 - $x1) / 2.0}]] [format %.3f [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
    return [expr {$side / 2.0 + 0.6}]
}

# Top plate of that cap out on TopMetal1 to a TopVia1 beside its right edge
# at y_exit, then on Metal4 across to x_column and along it to the via stack
# at y_column.
proc zb::top_plate {x half y_exit x_column y_column} {
    variable track
    set x_via [expr {$x + $half + 1.31}]
    set y $y_exit
    danmir::rect metal6 [expr {$x + $half - 1.6}] [expr {$y - 0.82}] [expr {$x_via + 0.82}] [expr {$y + 0.82}]
    danmir::rect via5 [expr {$x_via - 0.31}] [expr {$y - 0.31}] [expr {$x_via + 0.31}] [expr {$y + 0.31}]
    danmir::rect metal5 [expr {$x_via - 0.31}] [expr {$y - 0.31}] [expr {$x_via + 1.09}] [expr {$y + 0.31}]
    set x_drop [expr {$x_via + 0.79}]
    danmir::via via4 $x_drop $y
    danmir::hwire metal4 [expr {min($x_drop, $x_column) - 0.15}] [expr {max($x_drop, $x_column) + 0.15}] $y $track
    danmir::vwire metal4 $x_column [expr {min($y, $y_column) - 0.15}] [expr {max($y, $y_column) + 0.15}] $track
    danmir::rect metal3 [expr {$x_column - 0.25}] [expr {$y_column - 0.15}] [expr {$x_column + 0.25}] [expr {$y_column + 0.15}]
    danmir::via via2 $x_column $y_column
    danmir::via via3 $x_column $y_column
}

# Substrate ring round the cell with its inner edge at (x1, y1, x2, y2).
# The ring's ThickGateOx reaches 0.27 um past its Activ and sets the cell
# boundary, so the port tracks run out to there. Returns a dict of the
# ring's centre lines (left, bottom) and the cell's edges (edge_left,
# edge_right).
proc zb::outer_ring {x1 y1 x2 y2 width} {
    danmir::ptap_ring $x1 $y1 $x2 $y2 $width
    set overhang [expr {$width + 0.27}]
    return [dict create \
        left [expr {$x1 - $width / 2.0}] bottom [expr {$y1 - $width / 2.0}] \
        edge_left [expr {$x1 - $overhang}] edge_right [expr {$x2 + $overhang}]]
}

# Supply straps for the router, 2 um of Metal2 across the whole width: vss
# under the substrate ring, vdd above it, fed at each x of feeds from the
# centre line y_well of a well ring. The vss strap reaches the ring on tabs,
# since a via1 inside the strap would cut it into pieces and the LEF pin
# would be one piece alone. Returns the bottom edges of the vss and vdd
# straps.
proc zb::straps {edge_left edge_right ring width y_well feeds} {
    lassign $ring x1 y1 x2 y2
    set strap 2.0
    set vss_top [expr {$y1 - $width - 0.6}]
    set vss_bottom [expr {$vss_top - $strap}]
    set vdd_bottom [expr {$y2 + $width + 0.6}]
    set ring_bottom [expr {$y1 - $width / 2.0}]
    danmir::rect metal2 $edge_left $vss_bottom $edge_right $vss_top
    for {set x [expr {$x1 + 1.0}]} {$x < $x2} {set x [expr {$x + 5.0}]} {
        danmir::vwire metal2 $x [expr {$vss_top - 0.1}] [expr {$ring_bottom + 0.25}] 0.6
        danmir::via via1 $x $ring_bottom
    }
    danmir::rect metal2 $edge_left $vdd_bottom $edge_right [expr {$vdd_bottom + $strap}]
    foreach x $feeds {
        danmir::vwire metal2 $x [expr {$y_well - 0.3}] $vdd_bottom 0.6
        danmir::via via1 $x $y_well
    }
    return [list $vss_bottom $vdd_bottom]
}

# Port labels: sense and iref on their tracks at the left edge, fb and pdb
# at the right edge, vdd and vss in the middle of their straps at x_supply
proc zb::pins {edge_left edge_right y_sense y_iref y_fb y_pdb x_supply straps} {
    lassign $straps vss_bottom vdd_bottom
    danmir::port sense metal3 [expr {$edge_left + 0.15}] $y_sense
    danmir::port fb metal3 [expr {$edge_right - 0.15}] $y_fb
    danmir::port pdb metal3 [expr {$edge_right - 0.15}] $y_pdb
    danmir::port iref metal3 [expr {$edge_left + 0.15}] $y_iref
    danmir::port vdd metal2 $x_supply [expr {$vdd_bottom + 1.0}]
    danmir::port vss metal2 $x_supply [expr {$vss_bottom + 1.0}]
}
