# drccm: regulated cascode NMOS mirror
source [file join [file dirname [info script]] regulated_mirror.tcl]

danmir::start drccm

# Units of 6u/3u in the array and 3u/1.5u in the column and the cascode
# row. The grids leave 0.32 um of Activ space along x, and along y 0.46 um
# for the gate links of the array and room for a via2 between the facing
# pads of the column.
set grid {unit_size {6 3} small_size {3 1.5} pitch {4.0 7.2} small_pitch {2.5 4.2}}

# Tie ring, inner edge, about 1 um clear of the outer Activ. The cascode row
# is wider than the array and sets the width. The column keeps 1.27 um of
# Activ space to column 5 of the array.
set ring {-3.2 -4.4 28.6 44.8}
set place [list ring $ring ring_width 0.62 spine_x 22.6 column_x 24.2]

# N1a and N1c are the diodes of the two N1 stacks, N1b and N1d sit on vss
set names {prefix N stack {N1a N1b N1d N1c}}
dict set names regulator {Dsmall_0 vss N3_0 reg N5_0 sense N5_1 sense N3_1 reg Dsmall_1 vss}
dict set names nets {in in x x g4 g4 reg reg sense sense y y supply vss}
dict set names strips {d y s vss}

rmirror::draw [dict merge {kind nmos} $grid $place $names]
danmir::port vss metal1 [expr {[lindex $ring 0] - 0.12}] [expr {[lindex $ring 1] + 2.0}]

danmir::finish drccm
quit -noprompt
