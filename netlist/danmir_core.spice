* danmir_core: the four leaves with the regulation loop brought out

.subckt danmir_core vdd vss in out iref reg g4
Xdrccm in x reg g4 sense vss drccm
Xpmirror x out vcp vdd pmirror
Xibias sense reg vcp vdd ibias
Xbias iref vcp sense vdd vss bias
.ends
