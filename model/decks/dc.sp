* model fit: DC gain from 20 nA to 2 uA
.include corner.spice

Ipd 0 pd dc 1u
Xdut vdd 0 in out iref danmir

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vout) i(vpin)
dc Ipd 20n 2u 2n
wrdata dc.txt i(vout) i(vpin)
.endc
.end
