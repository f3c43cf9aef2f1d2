# nmirror: wide-swing NMOS cascode mirror, 1:10, two rows of sg13_hv_nmos 39u/2.6u in three fingers
source [file join [file dirname [info script]] common.tcl]

namespace eval nmirror {}

# One unit of three 13 um fingers, centred on (x, y), gates along y. The
# generator puts the strips in the order drain, source, drain, source from
# the left, and gives each finger its own gate pads, which are joined on
# metal3 by the tracks below. The offsets are those of its 13u/2.6u fingers.
proc nmirror::unit {name x y} {
    box values -1000 -1000 -1000 -1000
    magic::gencell sg13g2::sg13_hv_nmos $name w 13 l 2.6 nf 3 guard 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [format %.3f [expr {$x - ($x2 - $x1) / 2.0}]] [format %.3f [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
    return [dict create x $x y $y \
        drains [list [expr {$x - 4.47}] [expr {$x + 1.49}]] \
        sources [list [expr {$x - 1.49}] [expr {$x + 4.47}]] \
        gates [list [expr {$x - 2.98}] $x [expr {$x + 2.98}]] \
        gate_top [expr {$y + 6.72}] gate_bottom [expr {$y - 6.72}]]
}

# via2 on each listed x along one track
proc nmirror::vias {xs y} {
    foreach x $xs {
        danmir::via via2 $x $y
    }
}

danmir::start nmirror

# Unit pitch 9.6 um leaves 0.36 um between diffusions and 0.46 um between
# metal2 strips of neighbouring units.
set pitch 9.6

# Row pitch 15 um leaves 2 um of space between the rows' diffusions for the
# xp and vcn gate tracks.
set mirror_y 0.0
set cascode_y 15.0

# Columns 0 and 12 are dummies, column 6 holds Q1 and Q3 at the centroid of
# the ten Q2 (Q4) units, which take columns 1-5 and 7-11.
set mirror_names  {Qdummy Q2_0 Q2_1 Q2_2 Q2_3 Q2_4 Q1 Q2_5 Q2_6 Q2_7 Q2_8 Q2_9 Qdummy_1}
set cascode_names {Qdummy_2 Q4_0 Q4_1 Q4_2 Q4_3 Q4_4 Q3 Q4_5 Q4_6 Q4_7 Q4_8 Q4_9 Qdummy_3}
set centre 6
set outputs {1 2 3 4 5 7 8 9 10 11}
set dummies {0 12}

# units
for {set i 0} {$i <= 12} {incr i} {
    set x [expr {($i - $centre) * $pitch}]
    set column($i) $x
    set mirror($i)  [nmirror::unit [lindex $mirror_names $i] $x $mirror_y]
    set cascode($i) [nmirror::unit [lindex $cascode_names $i] $x $cascode_y]
}

# Substrate tie ring, inner edge 1 um clear of the outer diffusion at the
# sides and 1.4 um at the top and bottom, which keeps 1 um from the gate pads.
set ring_width 0.62
set ring_x1 [expr {$column(0) - 5.62}]
set ring_x2 [expr {$column(12) + 5.62}]
set ring_y1 [expr {$mirror_y - 7.9}]
set ring_y2 [expr {$cascode_y + 7.9}]
danmir::ptap_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_width
set ring_left [expr {$ring_x1 - $ring_width / 2.0}]
set ring_right [expr {$ring_x2 + $ring_width / 2.0}]

# The ring's ThickGateOx reaches 0.27 um past its diffusion and sets the
# cell boundary, so the port tracks run out to there.
set overhang [expr {$ring_width + 0.27}]
set edge_x1 [expr {$ring_x1 - $overhang}]
set edge_x2 [expr {$ring_x2 + $overhang}]

# metal3 track heights
set track 0.3
set mirror_vss  [list [expr {$mirror_y - 5.0}] [expr {$mirror_y - 3.0}]]
set mirror_q1d  [expr {$mirror_y + 1.0}]
set mirror_q2d  [list [expr {$mirror_y + 3.0}] [expr {$mirror_y + 5.0}]]
set cascode_q2d [list [expr {$cascode_y - 5.0}] [expr {$cascode_y - 3.0}]]
set cascode_q1d [expr {$cascode_y - 1.0}]
set xp_tap      [expr {$cascode_y + 1.0}]
set out_tracks  [list [expr {$cascode_y + 3.0}] [expr {$cascode_y + 5.0}]]
set mirror_top     [dict get $mirror(0) gate_top]
set mirror_bottom  [dict get $mirror(0) gate_bottom]
set cascode_top    [dict get $cascode(0) gate_top]
set cascode_bottom [dict get $cascode(0) gate_bottom]
set first $column(1)
set last  $column(11)

# vss, mirror row: sources of Q1 and Q2, every strip of the dummies
foreach y $mirror_vss {
    danmir::hwire metal3 $ring_left $ring_right $y $track
    danmir::drop_to_metal1 $ring_left $y
    danmir::drop_to_metal1 $ring_right $y
    for {set i 0} {$i <= 12} {incr i} {
        nmirror::vias [dict get $mirror($i) sources] $y
    }
    foreach i $dummies {
        nmirror::vias [dict get $mirror($i) drains] $y
    }
}

# vss, dummy gates of the mirror row from their bottom pads
danmir::hwire metal3 $ring_left [expr {$column(0) + 3.13}] $mirror_bottom $track
danmir::hwire metal3 [expr {$column(12) - 3.13}] $ring_right $mirror_bottom $track
danmir::drop_to_metal1 $ring_left $mirror_bottom
danmir::drop_to_metal1 $ring_right $mirror_bottom
foreach i $dummies {
    nmirror::vias [dict get $mirror($i) gates] $mirror_bottom
}

# vss, dummies of the cascode row: every strip and the top gate pads, on
# short stubs from the ring that keep clear of the outn tracks
foreach y [list $xp_tap $cascode_top] {
    danmir::hwire metal3 $ring_left [expr {$column(0) + 4.62}] $y $track
    danmir::hwire metal3 [expr {$column(12) - 4.62}] $ring_right $y $track
    danmir::drop_to_metal1 $ring_left $y
    danmir::drop_to_metal1 $ring_right $y
}
foreach i $dummies {
    nmirror::vias [concat [dict get $cascode($i) drains] [dict get $cascode($i) sources]] $xp_tap
    nmirror::vias [dict get $cascode($i) gates] $cascode_top
}

# xp: top gate pads of Q1 and Q2, from the left edge. Q3 drains join from
# above on a metal4 jumper in the Q1 column, clear of the via2 on the pads.
danmir::hwire metal3 $edge_x1 [expr {$last + 3.13}] $mirror_top $track
foreach i [concat $outputs $centre] {
    nmirror::vias [dict get $mirror($i) gates] $mirror_top
}
set xp_jumper [expr {$column($centre) - 4.0}]
danmir::hwire metal3 [expr {$column($centre) - 4.62}] [expr {$column($centre) + 1.64}] $xp_tap $track
nmirror::vias [dict get $cascode($centre) drains] $xp_tap
danmir::via via3 $xp_jumper $mirror_top
danmir::via via3 $xp_jumper $xp_tap
danmir::vwire metal4 $xp_jumper [expr {$mirror_top - 0.2}] [expr {$xp_tap + 0.2}] $track

# vcn: bottom gate pads of Q3 and Q4, from the left edge
danmir::hwire metal3 $edge_x1 [expr {$last + 3.13}] $cascode_bottom $track
foreach i [concat $outputs $centre] {
    nmirror::vias [dict get $cascode($i) gates] $cascode_bottom
}

# q1d: Q1 drains to Q3 sources on a metal4 jumper
set q1d_jumper [expr {$column($centre) + 3.0}]
danmir::hwire metal3 [expr {$column($centre) - 4.62}] [expr {$q1d_jumper + 0.15}] $mirror_q1d $track
nmirror::vias [dict get $mirror($centre) drains] $mirror_q1d
danmir::hwire metal3 [expr {$column($centre) - 1.64}] [expr {$column($centre) + 4.62}] $cascode_q1d $track
nmirror::vias [dict get $cascode($centre) sources] $cascode_q1d
danmir::via via3 $q1d_jumper $mirror_q1d
danmir::via via3 $q1d_jumper $cascode_q1d
danmir::vwire metal4 $q1d_jumper [expr {$mirror_q1d - 0.2}] [expr {$cascode_q1d + 0.2}] $track

# q2d: two tracks in each row, joined by a metal4 jumper in every Q2 column
foreach y $mirror_q2d {
    danmir::hwire metal3 [expr {$first - 4.62}] [expr {$last + 1.64}] $y $track
}
foreach y $cascode_q2d {
    danmir::hwire metal3 [expr {$first - 1.64}] [expr {$last + 4.62}] $y $track
}
foreach i $outputs {
    foreach y $mirror_q2d {
        nmirror::vias [dict get $mirror($i) drains] $y
        danmir::via via3 $column($i) $y
    }
    foreach y $cascode_q2d {
        nmirror::vias [dict get $cascode($i) sources] $y
        danmir::via via3 $column($i) $y
    }
    danmir::vwire metal4 $column($i) [expr {[lindex $mirror_q2d 0] - 0.2}] [expr {[lindex $cascode_q2d 1] + 0.2}] $track
}

# outn: two tracks over the Q4 drains, joined at the right edge
foreach y $out_tracks {
    danmir::hwire metal3 [expr {$first - 4.62}] $edge_x2 $y $track
    foreach i $outputs {
        nmirror::vias [dict get $cascode($i) drains] $y
    }
}
danmir::vwire metal3 [expr {$edge_x2 - 0.15}] [expr {[lindex $out_tracks 0] - 0.15}] [expr {[lindex $out_tracks 1] + 0.15}] $track

# ports
danmir::port xp metal3 [expr {$edge_x1 + 0.15}] $mirror_top
danmir::port vcn metal3 [expr {$edge_x1 + 0.15}] $cascode_bottom
danmir::port outn metal3 [expr {$edge_x2 - 0.15}] [expr {$cascode_y + 4.0}]
danmir::port vss metal1 0 [expr {$ring_y1 - 0.5}]

danmir::finish nmirror
quit -noprompt
