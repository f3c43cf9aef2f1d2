* npdbias_offset: npdbias alone as a follower, sinking 2 uA
.include ../build/leaves3.spice

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=3.3

Vdd vdd 0 {vdd}
Iref3 vdd iref3 1u
Rref3 vdd iref3 100meg
Cref3 vdd iref3 1p

* fb on pdb, which sinks 2 uA from an ideal source, sense where inp sits
Vsense sense 0 {vdd - 0.6}
Xdut sense pdb pdb iref3 vdd 0 npdbias
Vsource source pdb 0
Isource vdd source 2u

.control
set num_threads=1
op
let offset_mv = 1000 * (v(pdb) - v(sense))
let isink_ua = 1e6 * i(vsource)
print offset_mv isink_ua
.endc
.end
