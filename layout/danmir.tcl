# danmir: the four drawn leaves placed and joined by straight tracks
source [file join [file dirname [info script]] common.tcl]

# Each leaf script ends with quit, so quit does nothing while they run, and
# each runs in a scope of its own, since they share variable names. The
# leaves are drawn in this session and also write their own GDS beside ours.
proc draw_leaf {path} {
    source $path
}
rename quit danmir_quit
proc quit {args} {}
foreach leaf {drccm pmirror ibias bias} {
    draw_leaf [file join [file dirname [info script]] $leaf.tcl]
}
rename quit {}
rename danmir_quit quit

danmir::start danmir

# Leaf origins. drccm sits at the origin, ibias and bias in a column to its
# right, and pmirror above them. Port coordinates below are each leaf's own,
# read from its script, plus its origin.
set drccm_x 0.0
set drccm_y 0.0
set ibias_x 44.51
set ibias_y 24.42       ;# sense port of ibias level with that of drccm
set bias_x 35.78
set bias_y 10.1         ;# 1.5 um under ibias
set pmirror_x 37.72
set pmirror_y 61.42     ;# NWell 2.8 um above the top of drccm

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x $y
}
place drccm $drccm_x $drccm_y
place ibias $ibias_x $ibias_y
place bias $bias_x $bias_y
place pmirror $pmirror_x $pmirror_y

set track 0.3

# leaf ports
set drccm_in    [list [expr {$drccm_x - 3.82}] [expr {$drccm_y + 18.0}]]
set drccm_xport [list [expr {$drccm_x + 10.51}] [expr {$drccm_y + 45.42}]]
set drccm_edge  [expr {$drccm_x + 29.22}]
set drccm_reg   [expr {$drccm_y + 12.3}]
set drccm_sense [expr {$drccm_y + 22.2}]
set drccm_g4    [expr {$drccm_y + 43.56}]
set ibias_left  [expr {$ibias_x - 12.02}]
set ibias_right [expr {$ibias_x + 12.02}]
set ibias_sense [expr {$ibias_y - 2.22}]
set ibias_reg   [expr {$ibias_y + 0.90}]
set ibias_vcp   [expr {$ibias_y + 2.22}]
set bias_left   [expr {$bias_x - 3.02}]
set bias_right  [expr {$bias_x + 32.82}]
set bias_imin   [expr {$bias_y - 3.9}]
set bias_vcp    [expr {$bias_y + 1.42}]
set bias_iref   [list [expr {$bias_x + 25.3}] [expr {$bias_y - 7.62}]]
set bias_vss    [expr {$bias_x - 2.71}]
set bias_vdd    [list [expr {$bias_x + 13.4}] [expr {$bias_y + 2.4}]]
set pmirror_left [expr {$pmirror_x - 23.22}]
set pmirror_right [expr {$pmirror_x + 23.22}]
set pmirror_xport [expr {$pmirror_y + 10.22}]
set pmirror_vcp [expr {$pmirror_y + 12.18}]
set pmirror_out [expr {$pmirror_y + 27.4}]

# channels between the cells: columns for reg, sense and vcp, a row for vcp
set reg_column 30.5
set sense_column 31.6
set vcp_column 70.2
set vcp_left_column 12.5
set vcp_row 47.0

# x: drccm top to the left edge of pmirror
set x_column [lindex $drccm_xport 0]
danmir::vwire metal4 $x_column [expr {[lindex $drccm_xport 1] - 0.15}] [expr {$pmirror_xport + 0.15}] $track
danmir::hwire metal3 [expr {$x_column - 0.15}] $pmirror_left $pmirror_xport $track
danmir::via via3 $x_column $pmirror_xport

# reg with g4: the loop node, from both drccm ports to ibias
danmir::hwire metal4 [expr {$drccm_edge - 0.15}] [expr {$reg_column + 0.15}] $drccm_reg $track
danmir::vwire metal4 $reg_column [expr {$drccm_reg - 0.15}] [expr {$drccm_g4 + 0.15}] $track
danmir::hwire metal3 [expr {$drccm_edge - 0.15}] [expr {$reg_column + 0.15}] $drccm_g4 $track
danmir::via via3 $reg_column $drccm_g4
danmir::hwire metal3 [expr {$reg_column - 0.15}] $ibias_left $ibias_reg $track
danmir::via via3 $reg_column $ibias_reg

# sense: drccm to ibias, with a branch down to the Imin output of bias
danmir::hwire metal3 [expr {$drccm_edge - 0.15}] $ibias_left $drccm_sense $track
danmir::via via3 $sense_column $drccm_sense
danmir::vwire metal4 $sense_column [expr {$bias_imin - 0.15}] [expr {$drccm_sense + 0.15}] $track
danmir::via via3 $sense_column $bias_imin
danmir::hwire metal3 [expr {$sense_column - 0.15}] $bias_left $bias_imin $track

# vcp: bias and ibias on the right, up and over to the left edge of pmirror
danmir::hwire metal3 $bias_right [expr {$vcp_column + 0.15}] $bias_vcp $track
danmir::via via3 $vcp_column $bias_vcp
danmir::hwire metal3 $ibias_right [expr {$vcp_column + 0.15}] $ibias_vcp $track
danmir::via via3 $vcp_column $ibias_vcp
danmir::vwire metal4 $vcp_column [expr {$bias_vcp - 0.15}] [expr {$vcp_row + 0.15}] $track
danmir::via via3 $vcp_column $vcp_row
danmir::hwire metal3 [expr {$vcp_left_column - 0.15}] [expr {$vcp_column + 0.15}] $vcp_row $track
danmir::via via3 $vcp_left_column $vcp_row
danmir::vwire metal4 $vcp_left_column [expr {$vcp_row - 0.15}] [expr {$pmirror_vcp + 0.15}] $track
danmir::hwire metal3 [expr {$vcp_left_column - 0.15}] $pmirror_left $pmirror_vcp $track
danmir::via via3 $vcp_left_column $pmirror_vcp

# vdd: the well ring of bias up to ibias, ibias up to pmirror, pmirror to the pin
set ibias_ring_bottom [expr {$ibias_y - 3.8}]
set ibias_ring_top [expr {$ibias_y + 3.8}]
set pmirror_ring_bottom [expr {$pmirror_y - 11.8}]
set pmirror_ring_top [expr {$pmirror_y + 34.2}]
lassign $bias_vdd bias_vdd_x bias_vdd_y
danmir::vwire metal2 $bias_vdd_x [expr {$bias_vdd_y - 0.15}] [expr {$ibias_ring_bottom + 0.15}] $track
danmir::via via1 $bias_vdd_x $bias_vdd_y
danmir::via via1 $bias_vdd_x $ibias_ring_bottom
danmir::vwire metal2 $ibias_x [expr {$ibias_ring_top - 0.15}] [expr {$pmirror_ring_bottom + 0.15}] $track
danmir::via via1 $ibias_x $ibias_ring_top
danmir::via via1 $ibias_x $pmirror_ring_bottom

# Tie ring round the IP, vss, about 2 um clear of the leaves and the tracks
set ring_width 0.62
set ring_x1 -6.2
set ring_y1 -8.0
set ring_x2 72.4
set ring_y2 99.2
danmir::ptap_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_width
set ring_left [expr {$ring_x1 - $ring_width / 2.0}]
set edge_left [expr {$ring_x1 - $ring_width}]
set edge_right [expr {$ring_x2 + $ring_width}]
set edge_bottom [expr {$ring_y1 - $ring_width}]
set edge_top [expr {$ring_y2 + $ring_width}]

# vss: drccm to the ring and bias to drccm, at vss drops of drccm
set drccm_ring_left [expr {$drccm_x - 3.51}]
set drccm_ring_right [expr {$drccm_x + 28.91}]
set vss_left [expr {$drccm_y + 5.4}]
set vss_right [expr {$drccm_y + 6.9}]
danmir::hwire metal2 [expr {$ring_left - 0.15}] [expr {$drccm_ring_left + 0.15}] $vss_left $track
danmir::via via1 $ring_left $vss_left
danmir::hwire metal2 [expr {$drccm_ring_right - 0.15}] [expr {$bias_vss + 0.15}] $vss_right $track
danmir::via via1 $bias_vss $vss_right

# Supply straps for the router, 2 um of Metal2 across the whole width: vss
# over the bottom of the tie ring with a via1 row onto it, vdd above the top
set strap 2.0
set ring_bottom [expr {$ring_y1 - $ring_width / 2.0}]
set vss_strap_bottom [expr {$ring_y1 - 0.05 - $strap}]
set vdd_strap_bottom [expr {$edge_top + 0.6}]
set vdd_strap_top [expr {$vdd_strap_bottom + $strap}]
danmir::rect metal2 $edge_left $vss_strap_bottom $edge_right [expr {$ring_y1 - 0.05}]
for {set x [expr {$ring_x1 + 1.0}]} {$x < $ring_x2} {set x [expr {$x + 5.0}]} {
    danmir::via via1 $x $ring_bottom
}
danmir::rect metal2 $edge_left $vdd_strap_bottom $edge_right $vdd_strap_top

# pins: a track from each leaf port to the outer edge of the IP
lassign $drccm_in in_x in_y
danmir::hwire metal3 $edge_left [expr {$in_x + 0.15}] $in_y $track
danmir::hwire metal3 [expr {$pmirror_right - 0.15}] $edge_right $pmirror_out $track
lassign $bias_iref iref_x iref_y
danmir::vwire metal3 $iref_x $vss_strap_bottom [expr {$iref_y + 0.15}] $track
danmir::vwire metal2 $pmirror_x [expr {$pmirror_ring_top - 0.15}] $vdd_strap_bottom $track
danmir::via via1 $pmirror_x $pmirror_ring_top

danmir::port in metal3 [expr {$edge_left + 0.15}] $in_y
danmir::port out metal3 [expr {$edge_right - 0.15}] $pmirror_out
danmir::port iref metal3 $iref_x [expr {$vss_strap_bottom + 0.15}]
danmir::port vdd metal2 $pmirror_x [expr {$vdd_strap_bottom + $strap / 2.0}]
danmir::port vss metal2 $ring_left [expr {$vss_strap_bottom + $strap / 2.0}]

danmir::finish danmir
quit -noprompt
