# pdrccm: regulated cascode PMOS mirror, the complement of drccm
source [file join [file dirname [info script]] regulated_mirror.tcl]

danmir::start pdrccm

# Units of 6u/2u (2.68 um of Activ along x) in the array and 3u/1u (1.68 um)
# in the column and the cascode row. The grids leave 0.32 um of Activ space
# along x, and along y room for the gate links and for a via2 between the
# facing pads of the column.
set grid {unit_size {6 2} small_size {3 1} pitch {3.0 7.2} small_pitch {2.0 4.2}}

# NWell tie ring, inner edge about 0.9 um outside the pSD of the units. The
# cascode row is wider than the array and sets the width. The column keeps
# 1.37 um of Activ space to column 5 of the array.
set ring {-3.1 -4.3 22.9 44.7}
set ring_width 1.0
set place [list ring $ring ring_width $ring_width spine_x 17.2 column_x 18.55]

# The M1 stacks sit on the diagonals, the diodes M1b and M1d on inp and
# M1a and M1c on vdd
set names {prefix M stack {M1b M1a M1c M1d}}
dict set names regulator {Dsmall_0 vdd M3_0 regp M5_0 sensep M5_1 sensep M3_1 regp Dsmall_1 vdd}
dict set names nets {in inp x xp reg regp g4 g4p sense sensep y yp supply vdd}
dict set names strips {d yp s vdd}

rmirror::draw [dict merge {kind pmos} $grid $place $names]
danmir::port vdd metal1 [expr {[lindex $ring 0] - $ring_width / 2.0}] [expr {[lindex $ring 1] + 2.0}]

danmir::finish pdrccm
quit -noprompt
