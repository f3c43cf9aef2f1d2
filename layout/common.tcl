# Drawing procedures shared by the Danmir layout scripts (coordinates in um)

namespace eval danmir {}

proc danmir::start {cell} {
    drc off
    snap internal
    units microns
    load $cell -silent
}

proc danmir::rect {layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}

# One sg13_hv unit of one finger, centred on (x, y), gate along x, width along y.
# Returns its terminal geometry: drain strip x, source strip x, strip half
# length, gate pad y (above and below), pad half width.
proc danmir::mos {kind name w l x y} {
    box values -1000 -1000 -1000 -1000
    magic::gencell sg13g2::sg13_hv_$kind $name w $w l $l nf 1 guard 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [format %.3f [expr {$x - ($x2 - $x1) / 2.0}]] [format %.3f [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
    return [dict create \
        x $x y $y w $w l $l \
        d [expr {$x - $l / 2.0 - 0.19}] s [expr {$x + $l / 2.0 + 0.19}] \
        half [expr {$w / 2.0 - 0.03}] \
        gate_top [expr {$y + $w / 2.0 + 0.22}] gate_bottom [expr {$y - $w / 2.0 - 0.22}] \
        pad [expr {$l / 2.0 - 0.11}]]
}

# vias as 0.2 um squares, which Magic writes as 0.19 um cuts
proc danmir::via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal3 down to Metal1 through a via stack. The landings give each via its
# end caps whichever way the wires leave.
proc danmir::drop_to_metal1 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via via1 $x $y
    via via2 $x $y
}

# horizontal and vertical wires of a given width
proc danmir::hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc danmir::vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# A dummy has its gate tied to its source strip by a metal2 fill at the top
# pad corner, and both strips joined across the gate.
proc danmir::tie_dummy {unit} {
    set x [dict get $unit x]
    set y [dict get $unit y]
    set s [dict get $unit s]
    set d [dict get $unit d]
    set top [dict get $unit gate_top]
    set half [dict get $unit half]
    danmir::rect metal2 [expr {$x + [dict get $unit pad] - 0.2}] [expr {$y + $half - 0.2}] \
        [expr {$s + 0.1}] [expr {$top + 0.145}]
    danmir::hwire metal2 [expr {$d - 0.1}] [expr {$s + 0.1}] $y 0.3
}

# metal2 fill joining a drain strip to the gate pad on the same side (a diode)
proc danmir::tie_drain_gate {unit side} {
    set x [dict get $unit x]
    set y [dict get $unit y]
    set d [dict get $unit d]
    set half [dict get $unit half]
    set pad_edge [expr {$x - [dict get $unit pad] + 0.2}]
    if {$side eq "top"} {
        set pad [dict get $unit gate_top]
        danmir::rect metal2 [expr {$d - 0.1}] [expr {$y + $half - 0.2}] $pad_edge [expr {$pad + 0.145}]
    } else {
        set pad [dict get $unit gate_bottom]
        danmir::rect metal2 [expr {$d - 0.1}] [expr {$pad - 0.145}] $pad_edge [expr {$y - $half + 0.2}]
    }
}

# port label on metal, at a point inside a drawn shape of the top cell
proc danmir::port {name layer x y} {
    box values [format %.3f $x] [format %.3f $y] [format %.3f $x] [format %.3f $y]
    label $name c $layer
}

# Substrate tie ring: P+ diffusion with a contact row, under metal1. The inner
# edge lies at (x1, y1, x2, y2).
proc danmir::ptap_ring {x1 y1 x2 y2 {width 0.62}} {
    tie_ring hvpsubdiff hvpsc $x1 $y1 $x2 $y2 $width
}

# NWell tie ring for the PMOS arrays, with the well drawn over all inside
proc danmir::ntap_ring {x1 y1 x2 y2 {width 1.0} {well 0.62}} {
    set outer [expr {$width + $well}]
    rect nwell [expr {$x1 - $outer}] [expr {$y1 - $outer}] [expr {$x2 + $outer}] [expr {$y2 + $outer}]
    tie_ring hvnsubdiff hvnsc $x1 $y1 $x2 $y2 $width
}

proc danmir::tie_ring {diffusion contact x1 y1 x2 y2 width} {
    set X1 [expr {$x1 - $width}]
    set Y1 [expr {$y1 - $width}]
    set X2 [expr {$x2 + $width}]
    set Y2 [expr {$y2 + $width}]
    foreach {a b c d} [list $X1 $Y1 $X2 $y1  $X1 $y2 $X2 $Y2  $X1 $y1 $x1 $y2  $x2 $y1 $X2 $y2] {
        rect $diffusion $a $b $c $d
    }

    # contact strip 0.16 um wide along the middle of the ring
    set mid [expr {$width / 2.0}]
    set cx1 [expr {$x1 - $mid}]
    set cy1 [expr {$y1 - $mid}]
    set cx2 [expr {$x2 + $mid}]
    set cy2 [expr {$y2 + $mid}]
    foreach {a b c d} [list $cx1 $cy1 $cx2 $cy1  $cx1 $cy2 $cx2 $cy2  $cx1 $cy1 $cx1 $cy2  $cx2 $cy1 $cx2 $cy2] {
        rect $contact [expr {$a - 0.08}] [expr {$b - 0.08}] [expr {$c + 0.08}] [expr {$d + 0.08}]
    }
    set inset 0.05
    set m1 [expr {$X1 + $inset}]
    set m2 [expr {$Y1 + $inset}]
    set m3 [expr {$X2 - $inset}]
    set m4 [expr {$Y2 - $inset}]
    foreach {a b c d} [list $m1 $m2 $m3 [expr {$y1 - $inset}]  $m1 [expr {$y2 + $inset}] $m3 $m4 \
                           $m1 $m2 [expr {$x1 - $inset}] $m4  [expr {$x2 + $inset}] $m2 $m3 $m4] {
        rect metal1 $a $b $c $d
    }
}

# Magic runs in the output folder, so the GDS goes there
proc danmir::finish {cell} {
    select top cell
    gds write $cell.gds
    puts "wrote [file join [pwd] $cell.gds]"
}
