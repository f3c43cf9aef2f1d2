# nibias: vcn and Iminp of the second channel, and its cascoded NMOS bias mirror
source [file join [file dirname [info script]] common.tcl]

# Two bands of sg13_hv_nmos in one substrate ring. The mirror row of
# 7.8u/2.6u units at the bottom runs dummy, NA, NC, NB, ND, dummy, as in
# ibias. Above it the 12u/2u row dummy, NI, dummy leaves a gap beside NI
# that holds NIm (0.3u/10u) at the bottom, NV (1u/8u) over it and PV and PI
# (1u/5u) stacked in their own well ring on top, between two PMOS dummies.
set mirror_pitch 3.6    ;# 3.28 um of Activ and 0.32 um of space
set reference_pitch 3.0
set gap_x 1.5           ;# centre of the gap, so both bands span the same width
set gap_half 6.3        ;# Activ of NI and of the right dummy to the gap centre
set band_y 11.5         ;# 0.86 um of poly space over the mirror row
set nim_y 7.0
set nv_x 3.0            ;# drain of NV under the drains of PV and PI
set nv_y 9.0
set pmos_pitch 2.0      ;# 0.27 um between facing gate pads
set pmos_y 13.62        ;# NWell 0.7 um over NV's Activ (NW.d1)

# substrate tie ring, inner edge 1 um clear of the mirror row's Activ
set ring_width 0.62
set ring_x1 -11.64
set ring_x2 11.64
set ring_y1 -5.3
set ring_y2 24.04
set ring_left [expr {$ring_x1 - $ring_width / 2.0}]
set ring_right [expr {$ring_x2 + $ring_width / 2.0}]

# The ring's ThickGateOx reaches 0.27 um past its Activ and sets the cell
# boundary, so the port tracks run out to there.
set overhang [expr {$ring_width + 0.27}]
set edge_left [expr {$ring_x1 - $overhang}]
set edge_right [expr {$ring_x2 + $overhang}]
set edge_top [expr {$ring_y2 + $overhang}]

set track 0.3

danmir::start nibias

# mirror row
set mirror_names {Dmirror_0 NA NC NB ND Dmirror_1}
for {set i 0} {$i < 6} {incr i} {
    set mirror($i) [danmir::mos nmos [lindex $mirror_names $i] 7.8 2.6 [expr {($i - 2.5) * $mirror_pitch}] 0]
}
set na $mirror(1)
set nc $mirror(2)
set nb $mirror(3)
set nd $mirror(4)
set mirror_top [dict get $na gate_top]
set mirror_bottom [dict get $na gate_bottom]

# reference row and the gap
set ni_x [expr {$gap_x - $gap_half - 1.34}]
set d0  [danmir::mos nmos Dref_0 12 2 [expr {$ni_x - $reference_pitch}] $band_y]
set ni  [danmir::mos nmos NI 12 2 $ni_x $band_y]
set d1  [danmir::mos nmos Dref_1 12 2 [expr {$gap_x + $gap_half + 1.34}] $band_y]
set nim [danmir::mos nmos NIm 0.3 10 $gap_x $nim_y]
set nv  [danmir::mos nmos NV 1 8 $nv_x $nv_y]

# PMOS column from the bottom: dummy, PI, PV, dummy
set pmos_names {Pdummy_0 PI PV Pdummy_1}
for {set i 0} {$i < 4} {incr i} {
    set pmos($i) [danmir::mos pmos [lindex $pmos_names $i] 1 5 $gap_x [expr {$pmos_y + $i * $pmos_pitch}]]
}
set pi $pmos(1)
set pv $pmos(2)

# mirror row tracks
set y_sense_tap -1.5
set y_nad -0.9
set y_vss -0.3
set y_ncd 0.3
set y_regp 0.9

foreach i {0 5} {
    danmir::tie_dummy $mirror($i)
}

# vss: NA and NC sources and the dummies, to both sides of the ring
danmir::hwire metal3 [expr {$ring_left - 0.15}] [expr {$ring_right + 0.15}] $y_vss $track
danmir::drop_to_metal1 $ring_left $y_vss
danmir::drop_to_metal1 $ring_right $y_vss
foreach x [list [dict get $mirror(0) d] [dict get $mirror(0) s] [dict get $na s] [dict get $nc s] \
               [dict get $mirror(5) d] [dict get $mirror(5) s]] {
    danmir::via via2 $x $y_vss
}

# nad: NA drain to NB source
danmir::hwire metal3 [expr {[dict get $na d] - 0.15}] [expr {[dict get $nb s] + 0.15}] $y_nad $track
danmir::via via2 [dict get $na d] $y_nad
danmir::via via2 [dict get $nb s] $y_nad

# ncd: NC drain to ND source
danmir::hwire metal3 [expr {[dict get $nc d] - 0.15}] [expr {[dict get $nd s] + 0.15}] $y_ncd $track
danmir::via via2 [dict get $nc d] $y_ncd
danmir::via via2 [dict get $nd s] $y_ncd

# sensep: bottom gate pads of NA and NC from the left edge, NB drain joins
# from above on a short metal3 riser
set nb_drain [dict get $nb d]
danmir::hwire metal3 $edge_left [expr {$nb_drain + 0.15}] $mirror_bottom $track
danmir::via via2 [dict get $na x] $mirror_bottom
danmir::via via2 [dict get $nc x] $mirror_bottom
danmir::vwire metal3 $nb_drain [expr {$mirror_bottom - 0.15}] [expr {$y_sense_tap + 0.15}] $track
danmir::via via2 $nb_drain $y_sense_tap

# regp: ND drain to the left edge
danmir::hwire metal3 $edge_left [expr {[dict get $nd d] + 0.15}] $y_regp $track
danmir::via via2 [dict get $nd d] $y_regp

# vcn: top gate pads of NB and ND to the right edge. The track reaches left
# to the vcn spine from NV and PV.
set vcn_x [dict get $pv d]
danmir::hwire metal3 [expr {$vcn_x - 0.15}] $edge_right $mirror_top $track
danmir::via via2 [dict get $nb x] $mirror_top
danmir::via via2 [dict get $nd x] $mirror_top

# reference row: dummies and NI source to the ring, one track on each side
foreach unit [list $d0 $d1] {
    danmir::tie_dummy $unit
}
danmir::hwire metal3 [expr {$ring_left - 0.15}] [expr {[dict get $ni s] + 0.15}] $band_y $track
danmir::drop_to_metal1 $ring_left $band_y
foreach x [list [dict get $d0 d] [dict get $d0 s] [dict get $ni s]] {
    danmir::via via2 $x $band_y
}
danmir::hwire metal3 [expr {[dict get $d1 d] - 0.15}] [expr {$ring_right + 0.15}] $band_y $track
danmir::drop_to_metal1 $ring_right $band_y
foreach x [list [dict get $d1 d] [dict get $d1 s]] {
    danmir::via via2 $x $band_y
}

# NIm strips are 0.29 um tall, under the metal1 and metal2 minimum areas.
# Both are widened outwards. The source joins the drain strip of Dref_1 on
# metal2, and the drain turns down to its regp landing.
set nim_d [dict get $nim d]
set nim_s [dict get $nim s]
set y_regp_tap [expr {$nim_y - 0.9}]
danmir::rect metal1 [expr {$nim_d - 0.45}] [expr {$nim_y - 0.105}] [expr {$nim_d + 0.15}] [expr {$nim_y + 0.105}]
danmir::rect metal1 [expr {$nim_s - 0.15}] [expr {$nim_y - 0.105}] [expr {$nim_s + 0.45}] [expr {$nim_y + 0.105}]
danmir::rect metal2 [expr {$nim_d - 0.5}] [expr {$nim_y - 0.145}] [expr {$nim_d + 0.1}] [expr {$nim_y + 0.145}]
danmir::rect metal2 [expr {$nim_d - 0.5}] [expr {$y_regp_tap - 0.15}] [expr {$nim_d - 0.1}] [expr {$nim_y + 0.145}]
danmir::rect metal2 [expr {$nim_s - 0.1}] [expr {$nim_y - 0.145}] [expr {[dict get $d1 d] + 0.1}] [expr {$nim_y + 0.145}]

# regp: NIm drain down to the ND track on a metal4 jumper
set regp_x [expr {$nim_d - 0.3}]
danmir::via via2 $regp_x $y_regp_tap
danmir::rect metal3 [expr {$regp_x - 0.25}] [expr {$y_regp_tap - 0.15}] [expr {$regp_x + 0.25}] [expr {$y_regp_tap + 0.15}]
danmir::via via3 $regp_x $y_regp_tap
danmir::via via3 $regp_x $y_regp
danmir::vwire metal4 $regp_x [expr {$y_regp - 0.15}] [expr {$y_regp_tap + 0.15}] $track

# nim: NI diode on its top pads, NIm top gate pad, and PI drain
danmir::tie_drain_gate $ni top
set ni_drain [dict get $ni d]
set y_nim_gate [dict get $nim gate_top]
danmir::hwire metal3 [expr {$ni_drain - 0.15}] [expr {$gap_x + 0.15}] $y_nim_gate $track
danmir::via via2 $ni_drain $y_nim_gate
danmir::via via2 $gap_x $y_nim_gate
set y_pi [dict get $pi y]
danmir::hwire metal3 [expr {$ni_drain - 0.15}] [expr {[dict get $pi d] + 0.15}] $y_pi $track
danmir::via via2 $ni_drain $y_pi
danmir::via via2 [dict get $pi d] $y_pi

# NV source to the drain strip of Dref_1 on metal2
danmir::hwire metal2 [expr {[dict get $nv s] - 0.1}] [expr {[dict get $d1 d] + 0.1}] $nv_y $track

# vcn: PV drain and the NV diode on a metal4 spine down to the mirror's vcn
# track. The spine passes over the drain landing of PI without a via.
danmir::tie_drain_gate $nv top
set y_pv [dict get $pv y]
foreach y [list $y_pv $nv_y] {
    danmir::via via2 $vcn_x $y
    danmir::rect metal3 [expr {$vcn_x - 0.25}] [expr {$y - 0.15}] [expr {$vcn_x + 0.25}] [expr {$y + 0.15}]
    danmir::via via3 $vcn_x $y
}
danmir::via via3 $vcn_x $mirror_top
danmir::vwire metal4 $vcn_x [expr {$mirror_top - 0.15}] [expr {$y_pv + 0.15}] $track

# NWell tie ring, inner edge about 1 um clear of the PMOS Activ and gate pads
set well_x1 [expr {$gap_x - 3.9}]
set well_x2 [expr {$gap_x + 3.9}]
set well_y1 [expr {$pmos_y - 1.8}]
set well_y2 [expr {$pmos_y + 3 * $pmos_pitch + 1.8}]
danmir::ntap_ring $well_x1 $well_y1 $well_x2 $well_y2

# vdd: every PMOS source to the right side of the well ring. On a 1 um unit
# the gate fill of tie_dummy stops 0.12 um above its strap, so the notch
# between them is filled (M2.b).
foreach i {0 3} {
    set unit $pmos($i)
    danmir::tie_dummy $unit
    danmir::rect metal2 [expr {[dict get $unit x] + [dict get $unit pad] - 0.2}] [dict get $unit y] \
        [expr {[dict get $unit s] + 0.1}] [expr {[dict get $unit y] + [dict get $unit half]}]
}
set drop_x [expr {$well_x2 + 0.2}]
for {set i 0} {$i < 4} {incr i} {
    set y [dict get $pmos($i) y]
    danmir::hwire metal3 [expr {[dict get $pmos($i) s] - 0.15}] $drop_x $y $track
    danmir::via via2 [dict get $pmos($i) s] $y
    danmir::drop_to_metal1 $drop_x $y
}

# vdd leaves on a metal2 strap from the top of the well ring
set vdd_y [expr {$well_y2 + 0.5}]
danmir::via via1 $gap_x $vdd_y
danmir::vwire metal2 $gap_x [expr {$vdd_y - 0.15}] $edge_top 0.6

# vcp: facing gate pads of PI and PV joined, out at the right edge
set y_vcp [expr {($y_pi + $y_pv) / 2.0}]
danmir::rect metal2 [expr {$gap_x - 0.5}] [expr {[dict get $pi gate_top] - 0.145}] \
    [expr {$gap_x + 0.5}] [expr {[dict get $pv gate_bottom] + 0.145}]
danmir::via via2 $gap_x $y_vcp
danmir::hwire metal3 [expr {$gap_x - 0.15}] $edge_right $y_vcp $track

danmir::ptap_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_width

# ports
danmir::port sensep metal3 [expr {$edge_left + 0.15}] $mirror_bottom
danmir::port regp metal3 [expr {$edge_left + 0.15}] $y_regp
danmir::port vcp metal3 [expr {$edge_right - 0.15}] $y_vcp
danmir::port vcn metal3 [expr {$edge_right - 0.15}] $mirror_top
danmir::port vdd metal2 $gap_x [expr {$edge_top - 0.15}]
danmir::port vss metal1 $ring_left 0

danmir::finish nibias
quit -noprompt
