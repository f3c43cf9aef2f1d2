* danmir: the IP, regulation loop closed
.include danmir_core.spice

.subckt danmir vdd vss in out iref
Xcore vdd vss in out iref g4 g4 danmir_core
.ends
