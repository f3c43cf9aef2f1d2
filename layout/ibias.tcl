# ibias: cascoded PMOS mirror, 1:1, one row of sg13_hv_pmos 4u/2u
source [file join [file dirname [info script]] common.tcl]

danmir::start ibias

# unit size as in the schematic
set w 4
set l 2

# same unit pitch as pmirror: 0.52 um between diffusions
set pitch 3.2

# The diode side (PA, PB) and the output side (PC, PD) alternate, so each
# mirror pair and each cascode pair sit side by side. A dummy closes each end.
set names {Pdummy PA PC PB PD Pdummy_1}
set dummies {0 5}
for {set i 0} {$i < 6} {incr i} {
    set column($i) [expr {($i - 2.5) * $pitch}]
    set unit($i) [danmir::mos pmos [lindex $names $i] $w $l $column($i) 0.0]
}

set drain_offset  [expr {-$l / 2.0 - 0.19}]
set source_offset [expr {$l / 2.0 + 0.19}]
set gate_top    [dict get $unit(0) gate_top]
set gate_bottom [dict get $unit(0) gate_bottom]
foreach i {0 1 2 3 4 5} {
    set drain($i)  [expr {$column($i) + $drain_offset}]
    set source($i) [expr {$column($i) + $source_offset}]
}

# NWell tie ring, inner edge 0.9 um outside the units' pSD
set ring_x1 [expr {$column(0) - 2.4}]
set ring_x2 [expr {$column(5) + 2.4}]
set ring_y1 -3.3
set ring_y2 3.3
danmir::ntap_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2
set edge_x1 [expr {$ring_x1 - 1.62}]
set edge_x2 [expr {$ring_x2 + 1.62}]
set drop_x1 [expr {$ring_x1 - 0.2}]
set drop_x2 [expr {$ring_x2 + 0.2}]

# metal3 track heights over the strips
set track 0.3
set sense_tap -1.5
set pad_y     -0.9
set vdd_y     -0.3
set pcd_y      0.3
set reg_y      0.9

# dummies: gate to source at the top pad, drain and source joined in metal2
foreach i $dummies {
    set x $column($i)
    set half [dict get $unit($i) half]
    danmir::rect metal2 [expr {$x + [dict get $unit($i) pad] - 0.2}] [expr {$half - 0.2}] \
        [expr {$source($i) + 0.1}] [expr {$gate_top + 0.145}]
    danmir::hwire metal2 [expr {$drain($i) - 0.1}] [expr {$source($i) + 0.1}] 0.0 $track
}

# vdd: sources of PA and PC, both strips of each dummy
danmir::hwire metal3 $drop_x1 $drop_x2 $vdd_y $track
danmir::drop_to_metal1 $drop_x1 $vdd_y
danmir::drop_to_metal1 $drop_x2 $vdd_y
foreach i {1 2} {
    danmir::via via2 $source($i) $vdd_y
}
foreach i $dummies {
    danmir::via via2 $drain($i) $vdd_y
    danmir::via via2 $source($i) $vdd_y
}

# pad: PA drain to PB source
danmir::hwire metal3 [expr {$drain(1) - 0.15}] [expr {$source(3) + 0.15}] $pad_y $track
danmir::via via2 $drain(1) $pad_y
danmir::via via2 $source(3) $pad_y

# pcd: PC drain to PD source
danmir::hwire metal3 [expr {$drain(2) - 0.15}] [expr {$source(4) + 0.15}] $pcd_y $track
danmir::via via2 $drain(2) $pcd_y
danmir::via via2 $source(4) $pcd_y

# sense: bottom gate pads of PA and PC from the left edge, PB drain joins
# from above on a short metal3 riser
danmir::hwire metal3 $edge_x1 [expr {$drain(3) + 0.15}] $gate_bottom $track
foreach i {1 2} {
    danmir::via via2 $column($i) $gate_bottom
}
danmir::vwire metal3 $drain(3) [expr {$gate_bottom - 0.15}] [expr {$sense_tap + 0.15}] $track
danmir::via via2 $drain(3) $sense_tap

# reg: PD drain to the left edge
danmir::hwire metal3 $edge_x1 [expr {$drain(4) + 0.15}] $reg_y $track
danmir::via via2 $drain(4) $reg_y

# vcp: top gate pads of PB and PD to the right edge
danmir::hwire metal3 [expr {$column(3) - 0.89}] $edge_x2 $gate_top $track
foreach i {3 4} {
    danmir::via via2 $column($i) $gate_top
}

# ports
danmir::port sense metal3 [expr {$edge_x1 + 0.15}] $gate_bottom
danmir::port reg metal3 [expr {$edge_x1 + 0.15}] $reg_y
danmir::port vcp metal3 [expr {$edge_x2 - 0.15}] $gate_top
danmir::port vdd metal1 0 [expr {$ring_y2 + 0.85}]

danmir::finish ibias
quit -noprompt
