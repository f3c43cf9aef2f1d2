* pdbias_offset: pdbias alone as a follower, sourcing 2 uA
.include ../build/leaves3.spice

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=3.3

Vdd vdd 0 {vdd}
Iref2 vdd iref2 1u
Rref2 vdd iref2 100meg
Cref2 vdd iref2 1p

* fb on pdb, which sources 2 uA into an ideal sink
Vsense sense 0 0.5
Xdut sense pdb pdb iref2 vdd 0 pdbias
Vsink pdb sink 0
Isink sink 0 2u

.control
set num_threads=1
op
let offset_mv = 1000 * (v(pdb) - v(sense))
let isource_ua = 1e6 * i(vsink)
print offset_mv isource_ua
.endc
.end
