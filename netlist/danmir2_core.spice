* danmir2_core: the four leaves of danmir and the second channel, both loops brought out

.subckt danmir2_core vdd vss in out iref inp outn reg g4 regp g4p
Xdrccm in x reg g4 sense vss drccm
Xpmirror x out vcp vdd pmirror
Xibias sense reg vcp vdd ibias
Xbias iref vcp sense vdd vss bias

Xpdrccm inp xp regp g4p sensep vdd pdrccm
Xnmirror xp outn vcn vss nmirror
Xnibias sensep regp vcp vcn vdd vss nibias

.ends
