* danmir_core: the four leaves with the regulation loop brought out

.subckt danmir_core vdd vss in out iref reg g4
Xdrccm in x reg g4 sense vss drccm
Xpmirror x out vcp vdd pmirror
Xibias sense reg vcp vdd ibias
Xbias iref vcp sense vdd vss bias

* Wire loads of the nets that reach the undrawn ibias and bias. drccm and
* pmirror bring their own wiring from extraction, and the inner nodes of ibias
* and bias carry theirs in the leaf schematics.
Cw_sense sense vss 10f
Cw_reg reg vss 5f
Cw_vcp vcp vss 20f
Cw_iref iref vss 5f
.ends
