* danmir_core: the four leaves with the regulation loop brought out

.subckt danmir_core vdd vss in out iref reg g4
Xdrccm in x reg g4 sense vss drccm
Xpmirror x out vcp vdd pmirror
Xibias sense reg vcp vdd ibias
Xbias iref vcp sense vdd vss bias

* wire loads of drccm, dropped once it is drawn
Cw_in in vss 20f
Cw_x x vss 15f
Cw_reg reg vss 5f
Cw_g4 g4 vss 5f
Cw_sense sense vss 10f

* wire loads of pmirror, dropped once it is drawn
Cw_xp x vss 15f
Cw_out out vss 20f
Cw_vcp vcp vss 20f
.ends
