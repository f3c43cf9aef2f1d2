* danmir2: danmir and its complementary channel, both regulation loops closed
.include danmir2_core.spice

.subckt danmir2 vdd vss in out iref inp outn
Xcore vdd vss in out iref inp outn g4 g4 g4p g4p danmir2_core
.ends
