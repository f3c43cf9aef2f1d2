# npdbias: zero-bias return of the second photodiode, pdbias mirrored
source [file join [file dirname [info script]] zb_return.tcl]

# unit sizes (w l, um) and counts, as in the schematic
set pair_size {24 3}           ;# NS, NF and their end dummies ND
set load_size {6 3}            ;# PS, PF and their end dummies PD
set output_size {10 1}         ;# PO
set output_count 2
set bias_size {2 4}            ;# NR, NT, NO and the dummies of their rows
set sink_count 15              ;# NO
set cascode_size {8 2}         ;# NC
set stack_size {4 2}           ;# NRC
set rz_length 60
set rz_count 6
set cap_side 60

danmir::start npdbias

set rz_pitch 2.0
zb::rz_block npdbias $rz_length $rz_count $rz_pitch

set track $zb::track

# Floor plan inside the substrate ring, whose inner corner is the origin.
# The NMOS bias rows and the cascode row fill the bottom in a substrate
# ring of their own, the RZ units lie across the middle, and the pair (left)
# and the PMOS load with the output stage (right) share the top. The cap
# covers nearly all of it, while the bias rows set the width of the cell
# and the pair its height.
set ring_width 0.62
set cap_half [expr {$cap_side / 2.0 + 0.6}]

# Bottom band. Two rows of bias units share the nr gates across the gap
# between them, with a dummy at each end. NR and NT cross over the two middle
# columns (NR_0 NT_0 below, NT_1 NR_1 above), so the tail and the reference
# share one centroid and each row holds one NT. Both NT in one row either
# side of NR would sit half a row off that centroid, and the odd column
# count would make the band 5.2 um wider. NO fills every other place, the
# lower row first, so the upper one ends on spare dummies where NO runs short.
# NC and the stacked diode NRC sit in a row below, under the middle. Rings
# clear the units by 1.06 um across the gate and 0.93 um along it.
set columns [expr {4 + 2 * (($sink_count + 3) / 4)}]
set middle [expr {$columns / 2}]
set bias_pitch [zb::pitch $bias_size]
set bias_first [expr {1.06 + [zb::half_across $bias_size]}]
set bias_x [expr {$bias_first + ($columns - 1) * $bias_pitch / 2.0}]
set cascode_y [expr {0.93 + [zb::half_along $cascode_size]}]
set lower_y [expr {$cascode_y + [zb::half_along $cascode_size] + 0.94 + [zb::half_along $bias_size]}]
set upper_y [expr {$lower_y + [lindex $bias_size 0] + 2.2}]
set bias_ring [list 0.0 0.0 [expr {2 * $bias_first + ($columns - 1) * $bias_pitch}] \
                   [expr {$upper_y + [zb::half_along $bias_size] + 0.93}]]
set cascode_x $bias_x

# RZ across the middle, 1 um clear of the bias ring. The block is turned so
# that its free heads face right, RZ_0 (o1) at the top and the last unit
# (nz) at the bottom.
set rz_y [expr {[lindex $bias_ring 3] + $ring_width + 1.0 + ($rz_count - 1) * $rz_pitch + 0.7}]
set nz_y [expr {$rz_y - ($rz_count - 1) * $rz_pitch}]

# Top band: the pair in its substrate ring against the left side, the load
# row 0.6 um lower so that o1 and d3 run straight across from the pair,
# and PO beside it, all in one well on vdd 1 um clear of the pair's ring.
set pair_pitch [zb::pitch $pair_size]
set pair_ring_bottom [expr {$rz_y + 0.7 + 1.0 + $ring_width}]
set pair_y [expr {$pair_ring_bottom + [lindex $pair_size 0] / 2.0 + 1.3}]
set pair_x [expr {[lindex $pair_size 1] / 2.0 + 1.4 + 2.5 * $pair_pitch}]
set load_y [expr {$pair_y - 0.6}]
set load_pitch [zb::pitch $load_size]
set well_x1 [expr {$pair_x + 2.5 * $pair_pitch + [lindex $pair_size 1] / 2.0 + 1.4 + $ring_width + 1.0 + 1.62}]
set load_x [expr {$well_x1 + 1.06 + [zb::half_across $load_size] + 2.5 * $load_pitch}]
set output_pitch [zb::pitch $output_size]
set output_first [expr {$load_x + 2.5 * $load_pitch + [zb::half_across $load_size] + 0.52 + [zb::half_across $output_size]}]
set output_x [expr {$output_first + ($output_count - 1) * $output_pitch / 2.0}]
set well_x2 [expr {$output_first + ($output_count - 1) * $output_pitch + [zb::half_across $output_size] + 1.06}]
set well_half [expr {max([zb::half_along $load_size], [zb::half_along $output_size]) + 0.93}]
set well_ring [list $well_x1 [expr {$load_y - $well_half}] $well_x2 [expr {$load_y + $well_half}]]

# Everything stays 1 um clear of the outer ring, and the top plate of the
# cap leaves on its right 2.4 um past the bottom plate.
set width [expr {max(2 * $cap_half + 2.4, $rz_length + 0.48 + 0.74 + 2.0, \
                     [lindex $bias_ring 2] + $ring_width + 1.0, $well_x2 + 1.62 + 1.0)}]
set height [expr {max(2 * $cap_half, $pair_ring_bottom + [lindex $pair_size 0] + 2.6 + $ring_width + 1.0, \
                      $load_y + $well_half + 1.62 + 1.0)}]
set rz_x [expr {($width + $rz_length + 0.48) / 2.0}]

# spines
set iref_spine [expr {$cascode_x - 2 * [zb::pitch $cascode_size] - 2.0}]
set ns_spine [expr {$iref_spine - 1.0}]
set nr_spine [expr {$cascode_x + [lindex $stack_size 1] / 2.0 + 0.19 + 0.41}]
set pdb_spine [expr {$well_x2 - 0.56}]

# devices and rings
set cap_x $cap_half
set cap_y $cap_half
zb::cap CC $cap_side $cap_x $cap_y
box values 0 0 0 0
getcell npdbias_rz 90h child 0 0 parent $rz_x $rz_y

set outline [zb::outer_ring 0.0 0.0 $width $height $ring_width]
set edge_left [dict get $outline edge_left]
set edge_right [dict get $outline edge_right]
zb::tie_ring nmos {*}$bias_ring
lassign $bias_ring bias_x1 bias_y1 bias_x2 bias_y2
danmir::ntap_ring {*}$well_ring
lassign $well_ring well_x1 well_y1 well_x2 well_y2

# Input pair in its substrate ring, which shares the left side of the outer
# ring and so reaches vss
set pair [zb::pair nmos {ND_0 NS_0 NF_0 NF_1 NS_1 ND_1} {*}$pair_size $pair_x $pair_y $pair_pitch]
lassign [zb::inputs $pair $edge_left $edge_right] y_sense y_fb

# mirror load PS and PF with PO beside it, o1 out to the RZ column
set output_names {}
for {set i 0} {$i < $output_count} {incr i} {
    lappend output_names PO_$i
}
set y_o1 [expr {$load_y + 1.2}]
lassign [zb::load_stage pmos {PD_0 PS_0 PF_0 PF_1 PS_1 PD_1} $load_size $load_x $load_pitch \
             $output_names $output_size $output_x $output_pitch $load_y \
             [list rail {} o1 [list [zb::at $pair 1 d] $rz_x] d3 [list [zb::at $pair 2 s]] out [list $pdb_spine]]] \
    load output
zb::rail [expr {$load_y - 1.2}] $well_x1 $well_x2
zb::spine [expr {([zb::at $load 1 x] + [zb::at $load 2 x]) / 2.0}] $load_y [zb::at $load 0 gate_top]

# o1 down to the head of RZ_0 on Metal4, over the fb and pdb tracks
danmir::vwire metal4 $rz_x [expr {$rz_y - 0.15}] [expr {$y_o1 + 0.15}] $track
danmir::via via3 $rz_x $y_o1
danmir::rect metal3 [expr {$rz_x - 0.25}] [expr {$rz_y - 0.15}] [expr {$rz_x + 0.25}] [expr {$rz_y + 0.15}]
danmir::via via2 $rz_x $rz_y
danmir::via via3 $rz_x $rz_y

# bias rows: nr on the gates, ns on the NO drains, vss on the sources, tail
# on the NT drains out to the tail spine
set names(lower) {}
set names(upper) {}
set sink 0
set dummy 0
foreach row {lower upper} quad {{NR_0 NT_0} {NT_1 NR_1}} {
    for {set i 0} {$i < $columns} {incr i} {
        if {$i == $middle - 1 || $i == $middle} {
            lappend names($row) [lindex $quad [expr {$i - $middle + 1}]]
        } elseif {$i > 0 && $i < $columns - 1 && $sink < $sink_count} {
            lappend names($row) NO_$sink
            incr sink
        } else {
            lappend names($row) Dbias_$dummy
            incr dummy
        }
    }
    dict set dummies $row [lsearch -all $names($row) Dbias_*]
}
set tail_spine [zb::at $pair 5 x]
set rows [zb::twin_rows [list kind nmos upper $names(upper) lower $names(lower) \
    size $bias_size x $bias_x y_upper $upper_y y_lower $lower_y pitch $bias_pitch \
    dummies $dummies off_rail {} ring [list $bias_x1 $bias_x2] \
    drains [list NO_* {0.6 {}} NT_* [list -0.6 [list $tail_spine]]]]]

# NR diodes, each tied to its gate on the side of the gap
danmir::tie_drain_gate [lindex [dict get $rows lower] [lsearch $names(lower) NR_0]] top
danmir::tie_drain_gate [lindex [dict get $rows upper] [lsearch $names(upper) NR_1]] bottom

# NC row: drains on pdb, sources on ns, gates on iref along the bottom pads
# and out to the left edge. NRC in the middle, a diode from its left strip
# (iref), source on nr.
lassign [zb::cascode_row nmos {Dcas_0 NC_0 NRC NC_1 Dcas_1} {*}$cascode_size $cascode_x $cascode_y \
             [zb::pitch $cascode_size] [list NRC $stack_size] -1 \
             [list source $ns_spine drain $pdb_spine gate [list [expr {$edge_left + 0.15}] $iref_spine] \
                  diode $iref_spine diode_source $nr_spine]] \
    cascode y_vss_cascode y_ns_cascode y_pdb_cascode
zb::rail $y_vss_cascode $bias_x1 $bias_x2
set y_iref [zb::at $cascode 1 gate_bottom]

# spines of the bottom band
zb::spine $nr_spine [dict get $rows gap] $cascode_y
zb::spine $ns_spine [dict get $rows tracks upper NO_*] $y_ns_cascode
danmir::via via3 $ns_spine [dict get $rows tracks lower NO_*]
zb::spine $tail_spine $pair_y [dict get $rows tracks lower NT_*]
danmir::via via3 $tail_spine [dict get $rows tracks upper NT_*]
zb::spine $iref_spine $y_iref $cascode_y

# CC: bottom plate (pdb) on the pdb spine through a via4 in the plate's
# margin under the MIM. The top plate (nz) leaves at the height of the last
# RZ unit and goes straight to its head.
set y_pdb_cap [expr {$cap_y - $cap_half + 0.3}]
danmir::via via4 $pdb_spine $y_pdb_cap
zb::top_plate $cap_x $cap_half $nz_y $rz_x $nz_y

# pdb: spine from the plate's margin up to PO, out at the right edge under fb
set y_pdb_output [expr {$load_y - 2.4}]
set y_pdb_port [expr {$y_fb - 1.0}]
danmir::vwire metal4 $pdb_spine [expr {$y_pdb_cap - 0.15}] [expr {$y_pdb_output + 0.15}] $track
danmir::via via3 $pdb_spine $y_pdb_cascode
danmir::via via3 $pdb_spine $y_pdb_port
danmir::via via3 $pdb_spine $y_pdb_output
danmir::hwire metal3 [expr {$pdb_spine - 0.15}] $edge_right $y_pdb_port $track

# supply straps, vdd fed from the top of the well ring
set feeds [list [zb::at $load 0 x] [zb::at $load 5 x] [zb::at $output end x]]
set straps [zb::straps $edge_left $edge_right [list 0.0 0.0 $width $height] $ring_width \
                [expr {$well_y2 + 0.5}] $feeds]

zb::pins $edge_left $edge_right $y_sense $y_iref $y_fb $y_pdb_port [expr {$width / 2.0}] $straps

danmir::finish npdbias
quit -noprompt
