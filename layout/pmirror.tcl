# pmirror: wide-swing PMOS cascode mirror, 1:10, two rows of sg13_hv_pmos 20u/2u
source [file join [file dirname [info script]] common.tcl]

danmir::start pmirror

# unit size as in the schematic
set w 20
set l 2

# Unit pitch 3.2 um leaves 0.52 um between diffusions and 0.62 um between
# metal2 strips of neighbouring units; all units share one well.
set pitch 3.2

# Row pitch 22.4 um leaves room between the rows for the x and vcp gate
# tracks and for a well tie strip.
set mirror_y 0.0
set cascode_y 22.4

# Columns 0 and 12 are dummies, column 6 holds P1 and P3 at the centroid of
# the ten P2 (P4) units, which take columns 1-5 and 7-11.
set mirror_names   {Pdummy P2_0 P2_1 P2_2 P2_3 P2_4 P1 P2_5 P2_6 P2_7 P2_8 P2_9 Pdummy_1}
set cascode_names  {Pdummy_2 P4_0 P4_1 P4_2 P4_3 P4_4 P3 P4_5 P4_6 P4_7 P4_8 P4_9 Pdummy_3}
set centre 6
set outputs {1 2 3 4 5 7 8 9 10 11}
set dummies {0 12}

# units
for {set i 0} {$i <= 12} {incr i} {
    set x [expr {($i - $centre) * $pitch}]
    set column($i) $x
    set mirror($i)  [danmir::mos pmos [lindex $mirror_names $i]  $w $l $x $mirror_y]
    set cascode($i) [danmir::mos pmos [lindex $cascode_names $i] $w $l $x $cascode_y]
}

set drain_offset  [expr {-$l / 2.0 - 0.19}]
set source_offset [expr {$l / 2.0 + 0.19}]
set mirror_top     [dict get $mirror(0) gate_top]
set mirror_bottom  [dict get $mirror(0) gate_bottom]
set cascode_top    [dict get $cascode(0) gate_top]
set cascode_bottom [dict get $cascode(0) gate_bottom]

# NWell tie ring, inner edge 0.9 um outside the units' pSD
set ring_x1 [expr {$column(0) - 2.4}]
set ring_x2 [expr {$column(12) + 2.4}]
set ring_y1 [expr {$mirror_y - 11.3}]
set ring_y2 [expr {$cascode_y + 11.3}]
danmir::ntap_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2
set edge_x1 [expr {$ring_x1 - 1.62}]
set edge_x2 [expr {$ring_x2 + 1.62}]

# Well tie strip between the rows. Without it the middle of the array lies
# more than 20 um from the ring (LU.a).
set strip_y1 [expr {($mirror_y + $cascode_y) / 2.0 - 0.25}]
set strip_y2 [expr {($mirror_y + $cascode_y) / 2.0 + 0.25}]
danmir::rect hvnsubdiff $ring_x1 $strip_y1 $ring_x2 $strip_y2
danmir::rect hvnsc $ring_x1 [expr {$strip_y1 + 0.09}] $ring_x2 [expr {$strip_y2 - 0.09}]
danmir::rect metal1 [expr {$ring_x1 - 0.1}] [expr {$strip_y1 + 0.05}] [expr {$ring_x2 + 0.1}] [expr {$strip_y2 - 0.05}]

# landing points on the left and right ring metal1
set drop_x1 [expr {$ring_x1 - 0.2}]
set drop_x2 [expr {$ring_x2 + 0.2}]

# metal3 track heights, mirrored about the middle of the array
set track 0.3
set mirror_vdd   [list [expr {$mirror_y - 4.0}] [expr {$mirror_y - 6.0}]]
set mirror_p1d   [expr {$mirror_y + 4.0}]
set mirror_p2d   [expr {$mirror_y + 6.0}]
set p3_tap       [expr {$cascode_y - 8.0}]
set cascode_p1d  [expr {$cascode_y - 6.0}]
set cascode_p2d  [expr {$cascode_y - 4.0}]
set out_tracks   [list [expr {$cascode_y + 4.0}] [expr {$cascode_y + 6.0}]]
set cascode_vdd  [expr {$cascode_y + 8.0}]
set first $column(1)
set last  $column(11)

# vdd, mirror row: sources of P1 and P2, every terminal of the dummies
foreach y $mirror_vdd {
    danmir::hwire metal3 $drop_x1 $drop_x2 $y $track
    danmir::drop_to_metal1 $drop_x1 $y
    danmir::drop_to_metal1 $drop_x2 $y
    for {set i 0} {$i <= 12} {incr i} {
        danmir::via via2 [expr {$column($i) + $source_offset}] $y
    }
    foreach i $dummies {
        danmir::via via2 [expr {$column($i) + $drain_offset}] $y
    }
}

# vdd, dummy gates of the mirror row from their bottom pads
danmir::hwire metal3 $drop_x1 [expr {$column(0) + 0.9}] $mirror_bottom $track
danmir::hwire metal3 [expr {$column(12) - 0.9}] $drop_x2 $mirror_bottom $track
danmir::drop_to_metal1 $drop_x1 $mirror_bottom
danmir::drop_to_metal1 $drop_x2 $mirror_bottom
foreach i $dummies {
    danmir::via via2 $column($i) $mirror_bottom
}

# vdd, dummies of the cascode row: drains, sources and top gate pads. Short
# stubs from the ring keep vdd metal off the out strips.
foreach y [list $cascode_vdd $cascode_top] {
    danmir::hwire metal3 $drop_x1 [expr {$column(0) + $source_offset + 0.2}] $y $track
    danmir::hwire metal3 [expr {$column(12) + $drain_offset - 0.2}] $drop_x2 $y $track
    danmir::drop_to_metal1 $drop_x1 $y
    danmir::drop_to_metal1 $drop_x2 $y
}
foreach i $dummies {
    danmir::via via2 [expr {$column($i) + $drain_offset}] $cascode_vdd
    danmir::via via2 [expr {$column($i) + $source_offset}] $cascode_vdd
    danmir::via via2 $column($i) $cascode_top
}

# x: top gate pads of P1 and P2, from the left edge; P3 drain joins from
# above on a metal4 jumper in the P1 column
danmir::hwire metal3 $edge_x1 [expr {$last + 0.89}] $mirror_top $track
foreach i [concat $outputs $centre] {
    danmir::via via2 $column($i) $mirror_top
}
set p3_drain [expr {$column($centre) + $drain_offset}]
danmir::via via3 $p3_drain $mirror_top
danmir::vwire metal4 $p3_drain [expr {$mirror_top - 0.2}] [expr {$p3_tap + 0.2}] $track
danmir::vwire metal3 $p3_drain [expr {$p3_tap - 0.2}] [expr {$p3_tap + 0.7}] $track
danmir::via via3 $p3_drain $p3_tap
danmir::via via2 $p3_drain [expr {$p3_tap + 0.5}]

# vcp: bottom gate pads of P3 and P4, from the left edge
danmir::hwire metal3 $edge_x1 [expr {$last + 0.89}] $cascode_bottom $track
foreach i [concat $outputs $centre] {
    danmir::via via2 $column($i) $cascode_bottom
}

# p1d: P1 drain to P3 source on a metal4 jumper at the column centre
set p1_drain  [expr {$column($centre) + $drain_offset}]
set p3_source [expr {$column($centre) + $source_offset}]
danmir::hwire metal3 [expr {$p1_drain - 0.2}] [expr {$column($centre) + 0.2}] $mirror_p1d $track
danmir::via via2 $p1_drain $mirror_p1d
danmir::via via3 $column($centre) $mirror_p1d
danmir::hwire metal3 [expr {$column($centre) - 0.2}] [expr {$p3_source + 0.2}] $cascode_p1d $track
danmir::via via2 $p3_source $cascode_p1d
danmir::via via3 $column($centre) $cascode_p1d
danmir::vwire metal4 $column($centre) [expr {$mirror_p1d - 0.2}] [expr {$cascode_p1d + 0.2}] $track

# p2d: one track in each row, joined by a metal4 jumper in every P2 column
danmir::hwire metal3 [expr {$first + $drain_offset - 0.2}] [expr {$last + 0.2}] $mirror_p2d $track
danmir::hwire metal3 [expr {$first - 0.2}] [expr {$last + $source_offset + 0.2}] $cascode_p2d $track
foreach i $outputs {
    danmir::via via2 [expr {$column($i) + $drain_offset}] $mirror_p2d
    danmir::via via2 [expr {$column($i) + $source_offset}] $cascode_p2d
    danmir::via via3 $column($i) $mirror_p2d
    danmir::via via3 $column($i) $cascode_p2d
    danmir::vwire metal4 $column($i) [expr {$mirror_p2d - 0.2}] [expr {$cascode_p2d + 0.2}] $track
}

# out: two tracks over the P4 drains for the 200 uA peak, joined at the
# right edge
foreach y $out_tracks {
    danmir::hwire metal3 [expr {$first + $drain_offset - 0.2}] $edge_x2 $y $track
    foreach i $outputs {
        danmir::via via2 [expr {$column($i) + $drain_offset}] $y
    }
}
danmir::vwire metal3 [expr {$edge_x2 - 0.15}] [expr {[lindex $out_tracks 0] - 0.15}] [expr {[lindex $out_tracks 1] + 0.15}] $track

# ports
danmir::port x metal3 [expr {$edge_x1 + 0.15}] $mirror_top
danmir::port vcp metal3 [expr {$edge_x1 + 0.15}] $cascode_bottom
danmir::port out metal3 [expr {$edge_x2 - 0.15}] [expr {$cascode_y + 5.0}]
danmir::port vdd metal1 0 [expr {$ring_y2 + 0.85}]

danmir::finish pmirror
quit -noprompt
