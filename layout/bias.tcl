# bias: cascoded NMOS reference diode, the vcp diode and the Imin copy
source [file join [file dirname [info script]] common.tcl]

# One row of sg13_hv_nmos 12u/2u units in the order
#   D_0 NB1 NB4 NB5 D_1 NB2 NB3 D_2
# with the cascodes after the mirror group, so the cell stays one unit tall.
# NB5 (0.3u/10u) is a thin strip, so PB1 and its well sit above it.
set w 12
set l 2
set pitch 3.0           ;# 2.68 um of Activ and 0.32 um of space
set nb5_gap 0.72        ;# Activ space beside NB5, room for its metal extensions
set nb5_y -3.0
set pb1_y 0.7           ;# NWell 0.73 um over NB5's Activ (NW.d1)

set x_nb1 $pitch
set x_nb4 [expr {2 * $pitch}]
set x_nb5 [expr {$x_nb4 + 1.34 + $nb5_gap + 5.34}]
set x_d1 [expr {$x_nb5 + 5.34 + $nb5_gap + 1.34}]
set x_nb2 [expr {$x_d1 + $pitch}]
set x_nb3 [expr {$x_d1 + 2 * $pitch}]
set x_d2 [expr {$x_d1 + 3 * $pitch}]

# substrate tie ring, inner edge 1 um clear of the row's Activ
set ring_width 0.62
set ring_x1 -2.4
set ring_y1 -7.0
set ring_x2 [expr {$x_d2 + 1.34 + 1.06}]
set ring_y2 7.0
set ring_left [expr {$ring_x1 - $ring_width / 2.0}]
set ring_right [expr {$ring_x2 + $ring_width / 2.0}]

# The ring's ThickGateOx reaches 0.27 um past its Activ and sets the cell
# boundary, so the port tracks run out to there.
set overhang [expr {$ring_width + 0.27}]
set edge_left [expr {$ring_x1 - $overhang}]
set edge_right [expr {$ring_x2 + $overhang}]
set edge_bottom [expr {$ring_y1 - $overhang}]

# metal3 track heights
set track 0.3
set y_gate [expr {$w / 2.0 + 0.22}]
set y_nb [expr {$nb5_y + 0.37}]         ;# on NB5's top gate pad
set y_nc [expr {$y_nb + 0.6}]
set y_imin [expr {$nb5_y - 0.9}]
set y_vss -5.0
set y_vcp [expr {$pb1_y + 0.72}]        ;# on PB1's top gate pad

danmir::start bias

# devices
set d0  [danmir::mos nmos D_0 $w $l 0 0]
set nb1 [danmir::mos nmos NB1 $w $l $x_nb1 0]
set nb4 [danmir::mos nmos NB4 $w $l $x_nb4 0]
set nb5 [danmir::mos nmos NB5 0.3 10 $x_nb5 $nb5_y]
set d1  [danmir::mos nmos D_1 $w $l $x_d1 0]
set nb2 [danmir::mos nmos NB2 $w $l $x_nb2 0]
set nb3 [danmir::mos nmos NB3 $w $l $x_nb3 0]
set d2  [danmir::mos nmos D_2 $w $l $x_d2 0]
set pb1 [danmir::mos pmos PB1 1 5 $x_nb5 $pb1_y]

# vss: dummies, NB1 and NB4 sources, one track to each side of the ring
foreach unit [list $d0 $d1 $d2] {
    danmir::tie_dummy $unit
}
danmir::hwire metal3 [expr {$ring_left - 0.15}] [expr {[dict get $nb4 s] + 0.15}] $y_vss $track
danmir::drop_to_metal1 $ring_left $y_vss
foreach x [list [dict get $d0 d] [dict get $d0 s] [dict get $nb1 s] [dict get $nb4 s]] {
    danmir::via via2 $x $y_vss
}
danmir::hwire metal3 [expr {[dict get $d1 d] - 0.15}] [expr {$ring_right + 0.15}] $y_vss $track
danmir::drop_to_metal1 $ring_right $y_vss
foreach x [list [dict get $d1 d] [dict get $d2 d] [dict get $d2 s]] {
    danmir::via via2 $x $y_vss
}

# NB5 strips are 0.29 um tall, under the metal1 and metal2 minimum areas.
# Both are widened outwards. The source joins the drain strip of D_1 on
# metal2, and the drain turns down to the imin track.
set nb5_d [dict get $nb5 d]
set nb5_s [dict get $nb5 s]
danmir::rect metal1 [expr {$nb5_d - 0.45}] [expr {$nb5_y - 0.105}] [expr {$nb5_d + 0.15}] [expr {$nb5_y + 0.105}]
danmir::rect metal1 [expr {$nb5_s - 0.15}] [expr {$nb5_y - 0.105}] [expr {$nb5_s + 0.45}] [expr {$nb5_y + 0.105}]
danmir::rect metal2 [expr {$nb5_d - 0.5}] [expr {$nb5_y - 0.145}] [expr {$nb5_d + 0.1}] [expr {$nb5_y + 0.145}]
danmir::rect metal2 [expr {$nb5_d - 0.5}] [expr {$y_imin - 0.15}] [expr {$nb5_d - 0.1}] [expr {$nb5_y + 0.145}]
danmir::rect metal2 [expr {$nb5_s - 0.1}] [expr {$nb5_y - 0.145}] [expr {[dict get $d1 d] + 0.1}] [expr {$nb5_y + 0.145}]

# imin leaves on the left edge
set x_imin [expr {$nb5_d - 0.3}]
danmir::via via2 $x_imin $y_imin
danmir::hwire metal3 $edge_left [expr {$x_imin + 0.15}] $y_imin $track

# nb: NB1 diode, NB4 and NB5 gates, NB2 source
danmir::tie_drain_gate $nb1 top
danmir::hwire metal3 [expr {$x_nb1 - 0.15}] [expr {$x_nb4 + 0.15}] $y_gate $track
danmir::via via2 $x_nb1 $y_gate
danmir::via via2 $x_nb4 $y_gate
danmir::hwire metal3 [expr {[dict get $nb1 d] - 0.15}] [expr {[dict get $nb2 s] + 0.15}] $y_nb $track
danmir::via via2 [dict get $nb1 d] $y_nb
danmir::via via2 $x_nb5 $y_nb
danmir::via via2 [dict get $nb2 s] $y_nb

# nc: NB4 drain to NB3 source
danmir::hwire metal3 [expr {[dict get $nb4 d] - 0.15}] [expr {[dict get $nb3 s] + 0.15}] $y_nc $track
danmir::via via2 [dict get $nb4 d] $y_nc
danmir::via via2 [dict get $nb3 s] $y_nc

# iref: NB2 diode on the bottom pads, joined to NB3, out at the bottom edge
danmir::tie_drain_gate $nb2 bottom
set y_iref [expr {-$y_gate}]
set x_iref [expr {($x_nb2 + $x_nb3) / 2.0}]
danmir::hwire metal3 [expr {$x_nb2 - 0.15}] [expr {$x_nb3 + 0.15}] $y_iref $track
danmir::via via2 $x_nb2 $y_iref
danmir::via via2 $x_nb3 $y_iref
danmir::vwire metal3 $x_iref $edge_bottom [expr {$y_iref + 0.15}] $track

# PB1 in its own well ring, inner edge about 0.7 um clear of its Activ
set well_x1 [expr {$x_nb5 - 3.6}]
set well_x2 [expr {$x_nb5 + 3.6}]
set well_y1 [expr {$pb1_y - 1.2}]
set well_y2 [expr {$pb1_y + 1.2}]
danmir::ntap_ring $well_x1 $well_y1 $well_x2 $well_y2

# vdd: PB1 source to the well ring on metal1
danmir::rect metal1 [expr {[dict get $pb1 s] - 0.15}] [expr {$pb1_y - 0.2}] [expr {$well_x2 + 0.3}] [expr {$pb1_y + 0.2}]

# vcp: PB1 diode, NB3 drain, out at the right edge
danmir::tie_drain_gate $pb1 top
danmir::via via2 $x_nb5 $y_vcp
danmir::via via2 [dict get $nb3 d] $y_vcp
danmir::hwire metal3 [expr {$x_nb5 - 0.15}] $edge_right $y_vcp $track

danmir::ptap_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_width

# ports
danmir::port imin metal3 [expr {$edge_left + 0.15}] $y_imin
danmir::port vcp metal3 [expr {$edge_right - 0.15}] $y_vcp
danmir::port iref metal3 $x_iref [expr {$edge_bottom + 0.15}]
danmir::port vss metal1 $ring_left 0
danmir::port vdd metal1 $x_nb5 [expr {$well_y2 + 0.5}]

danmir::finish bias
quit -noprompt
