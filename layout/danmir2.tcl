# danmir2: the drawn danmir as it is, with the three leaves of the second
# channel placed beside and under it and joined by straight tracks
source [file join [file dirname [info script]] common.tcl]

# As in danmir.tcl: quit does nothing while the other scripts run, and each
# runs in a scope of its own. danmir.tcl draws its own four leaves.
proc danmir2_draw {path} {
    source $path
}
rename quit danmir2_quit
proc quit {args} {}
foreach script {danmir pdrccm nmirror nibias} {
    danmir2_draw [file join [file dirname [info script]] $script.tcl]
}
rename quit {}
rename danmir2_quit quit

danmir::start danmir2

# Placement. danmir sits at the origin. nmirror, mirrored left to right so
# that xp and vcn face the other leaves, runs under danmir with a 2.45 um
# channel for iref and vcn. nibias (mirrored) and pdrccm (turned by 180
# degrees) stand right of danmir, so that vcp, sensep and regp cross short
# channels and xp drops straight onto the end of nmirror.
set nmirror_x 57.16
set nmirror_y -36.29
set nibias_x 89.18
set nibias_y -2.5
set pdrccm_x 129.73
set pdrccm_y 37.63

proc danmir2_place {cell orientation x y} {
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent $x $y
}
danmir2_place danmir 0 0.0 0.0
danmir2_place nmirror h $nmirror_x $nmirror_y
danmir2_place nibias h $nibias_x $nibias_y
danmir2_place pdrccm 180 $pdrccm_x $pdrccm_y

set track 0.3

# leaf ports, from each leaf's own script, turned with its placement
set danmir_right 73.02
set danmir_vcp_column 70.2
set danmir_out 88.82
set danmir_in 18.0
set danmir_iref_x 61.08
set danmir_bottom -10.05
set nmirror_end [expr {$nmirror_x + 63.96}]
set nmirror_xp [expr {$nmirror_y + 6.72}]
set nmirror_vcn [expr {$nmirror_y + 8.28}]
set nmirror_outn [list [expr {$nmirror_x - 63.96}] [expr {$nmirror_y + 19.0}]]
set nmirror_ring_bottom [expr {$nmirror_y - 8.21}]
set nibias_left [expr {$nibias_x - 12.38}]
set nibias_right [expr {$nibias_x + 12.38}]
set nibias_vcp [expr {$nibias_y + 16.62}]
set nibias_vcn [expr {$nibias_y + 4.12}]
set nibias_sensep [expr {$nibias_y - 4.12}]
set nibias_regp [expr {$nibias_y + 0.90}]
set nibias_vdd [list [expr {$nibias_x - 1.5}] [expr {$nibias_y + 24.93}]]
set nibias_ring_bottom [expr {$nibias_y - 5.61}]
set nibias_ring_corner [expr {$nibias_x - 11.64}]
set pdrccm_left [expr {$pdrccm_x - 24.37}]
set pdrccm_xp [list [expr {$pdrccm_x - 8.21}] [expr {$pdrccm_y - 46.17}]]
set pdrccm_regp [expr {$pdrccm_y - 12.30}]
set pdrccm_g4p [expr {$pdrccm_y - 43.56}]
set pdrccm_sensep [expr {$pdrccm_y - 22.2}]
set pdrccm_inp [list [expr {$pdrccm_x + 4.57}] [expr {$pdrccm_y - 18.0}]]
set pdrccm_ring_top [expr {$pdrccm_y + 4.8}]

# channel tracks: a row under danmir and the right-hand leaves, columns in
# the gaps beside nibias and past the end of nmirror
set channel_row -11.0
set vcn_left_column 75.05
set vcn_right_column 122.6
set sensep_column 102.5
set regp_column 103.9

# vcp: a tap on the Metal4 vcp column of danmir, across to nibias
danmir::via via3 $danmir_vcp_column $nibias_vcp
danmir::hwire metal3 [expr {$danmir_vcp_column - 0.15}] [expr {$nibias_left + 0.15}] $nibias_vcp $track

# vcn: nibias down the left gap, along the channel row and down past the end
# of nmirror
danmir::hwire metal3 [expr {$vcn_left_column - 0.15}] [expr {$nibias_left + 0.15}] $nibias_vcn $track
danmir::via via3 $vcn_left_column $nibias_vcn
danmir::vwire metal4 $vcn_left_column [expr {$channel_row - 0.15}] [expr {$nibias_vcn + 0.15}] $track
danmir::via via3 $vcn_left_column $channel_row
danmir::hwire metal3 [expr {$vcn_left_column - 0.15}] [expr {$vcn_right_column + 0.15}] $channel_row $track
danmir::via via3 $vcn_right_column $channel_row
danmir::vwire metal4 $vcn_right_column [expr {$nmirror_vcn - 0.15}] [expr {$channel_row + 0.15}] $track
danmir::via via3 $vcn_right_column $nmirror_vcn
danmir::hwire metal3 [expr {$nmirror_end - 0.15}] [expr {$vcn_right_column + 0.15}] $nmirror_vcn $track

# xp: straight down from pdrccm onto the end of nmirror
lassign $pdrccm_xp xp_x xp_y
danmir::vwire metal4 $xp_x [expr {$nmirror_xp - 0.15}] [expr {$xp_y + 0.15}] $track
danmir::via via3 $xp_x $nmirror_xp
danmir::hwire metal3 [expr {$nmirror_end - 0.15}] [expr {$xp_x + 0.15}] $nmirror_xp $track

# sensep: nibias to pdrccm across the gap between them
danmir::hwire metal3 [expr {$nibias_right - 0.15}] [expr {$sensep_column + 0.15}] $nibias_sensep $track
danmir::via via3 $sensep_column $nibias_sensep
danmir::vwire metal4 $sensep_column [expr {$nibias_sensep - 0.15}] [expr {$pdrccm_sensep + 0.15}] $track
danmir::via via3 $sensep_column $pdrccm_sensep
danmir::hwire metal3 [expr {$sensep_column - 0.15}] [expr {$pdrccm_left + 0.15}] $pdrccm_sensep $track

# regp with g4p: the second loop node, from nibias to both pdrccm ports
danmir::hwire metal3 [expr {$nibias_right - 0.15}] [expr {$regp_column + 0.15}] $nibias_regp $track
danmir::via via3 $regp_column $nibias_regp
danmir::vwire metal4 $regp_column [expr {$pdrccm_g4p - 0.15}] [expr {$pdrccm_regp + 0.15}] $track
danmir::hwire metal3 [expr {$regp_column - 0.15}] [expr {$pdrccm_left + 0.15}] $pdrccm_g4p $track
danmir::via via3 $regp_column $pdrccm_g4p
danmir::hwire metal4 [expr {$regp_column - 0.15}] [expr {$pdrccm_left + 0.15}] $pdrccm_regp $track

# Tie ring round the IP, vss, about 2 um clear of the leaves and the tracks
set ring_width 0.62
set ring_x1 -8.95
set ring_y1 -47.1
set ring_x2 136.5
set ring_y2 104.42
danmir::ptap_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_width
set ring_left [expr {$ring_x1 - $ring_width / 2.0}]
set ring_bottom [expr {$ring_y1 - $ring_width / 2.0}]
set ring_top [expr {$ring_y2 + $ring_width / 2.0}]
set edge_left [expr {$ring_x1 - $ring_width}]
set edge_right [expr {$ring_x2 + $ring_width}]
set edge_top [expr {$ring_y2 + $ring_width}]

# Supply straps for the router, 2 um of Metal2 across the whole width: vss
# over the bottom of the tie ring with a via1 row onto it, vdd above the top
set strap 2.0
set vss_strap_bottom [expr {$ring_y1 - 0.05 - $strap}]
set vdd_strap_bottom [expr {$edge_top + 0.6}]
danmir::rect metal2 $edge_left $vss_strap_bottom $edge_right [expr {$ring_y1 - 0.05}]
for {set x [expr {$ring_x1 + 1.0}]} {$x < $ring_x2} {set x [expr {$x + 5.0}]} {
    danmir::via via1 $x $ring_bottom
}
danmir::rect metal2 $edge_left $vdd_strap_bottom $edge_right [expr {$vdd_strap_bottom + $strap}]

# vss: the ring of nmirror down to the ring of the IP, the vss strap of
# danmir across to the ring and to the ring of nibias
for {set x 5.0} {$x < 120.0} {set x [expr {$x + 20.0}]} {
    danmir::vwire metal2 $x [expr {$ring_bottom - 0.15}] [expr {$nmirror_ring_bottom + 0.15}] $track
    danmir::via via1 $x $ring_bottom
    danmir::via via1 $x $nmirror_ring_bottom
}
set vss_link -9.05
danmir::hwire metal2 [expr {$ring_left - 0.15}] -6.7 $vss_link $track
danmir::via via1 $ring_left $vss_link
danmir::rect metal2 [expr {$danmir_right - 0.2}] [expr {$vss_link - 0.15}] \
    [expr {$nibias_ring_corner - 0.2}] [expr {$vss_link + 0.15}]
danmir::vwire metal2 [expr {$nibias_ring_corner - 0.35}] [expr {$vss_link - 0.15}] \
    [expr {$nibias_ring_bottom + 0.15}] $track
danmir::via via1 [expr {$nibias_ring_corner - 0.35}] $nibias_ring_bottom

# vdd: the strap of danmir, nibias and the well ring of pdrccm up to the strap
foreach x {0.0 35.0 70.0} {
    danmir::vwire metal2 $x 102.27 [expr {$vdd_strap_bottom + 0.15}] $track
}
lassign $nibias_vdd vdd_x vdd_y
danmir::vwire metal2 $vdd_x [expr {$vdd_y - 0.15}] [expr {$vdd_strap_bottom + 0.15}] 0.6
danmir::via via1 $pdrccm_x $pdrccm_ring_top
danmir::vwire metal2 $pdrccm_x [expr {$pdrccm_ring_top - 0.15}] [expr {$vdd_strap_bottom + 0.15}] $track

# pins: a track from each leaf port to the outer edge of the IP
danmir::hwire metal3 $edge_left -6.67 $danmir_in $track
danmir::hwire metal3 [expr {$danmir_right - 0.15}] $edge_right $danmir_out $track
danmir::vwire metal3 $danmir_iref_x [expr {$channel_row - 0.15}] [expr {$danmir_bottom + 0.15}] $track
danmir::hwire metal3 $edge_left [expr {$danmir_iref_x + 0.15}] $channel_row $track
lassign $pdrccm_inp inp_x inp_y
danmir::hwire metal3 [expr {$inp_x - 0.15}] $edge_right $inp_y $track
lassign $nmirror_outn outn_x outn_y
danmir::hwire metal3 $edge_left [expr {$outn_x + 0.15}] $outn_y $track

danmir::port in metal3 [expr {$edge_left + 0.15}] $danmir_in
danmir::port out metal3 [expr {$edge_right - 0.15}] $danmir_out
danmir::port iref metal3 [expr {$edge_left + 0.15}] $channel_row
danmir::port inp metal3 [expr {$edge_right - 0.15}] $inp_y
danmir::port outn metal3 [expr {$edge_left + 0.15}] $outn_y
danmir::port vdd metal2 0.0 [expr {$vdd_strap_bottom + $strap / 2.0}]
danmir::port vss metal2 $ring_left [expr {$vss_strap_bottom + $strap / 2.0}]

danmir::finish danmir2
quit -noprompt
