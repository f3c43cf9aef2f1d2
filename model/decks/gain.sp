* model fit: transistor gain at 1 uA, a run of its own
.include corner.spice

Ipd 0 pd dc 1u
Xdut vdd 0 in out iref danmir

.control
set num_threads=1
op
let ai = i(vout) / 1u
print ai
.endc
.end
