* model fit: 1 uA plus a 0.8 uA peak sine at 10 kHz, for k2
.include corner.spice

Ipd 0 pd sin(1u 0.8u 10k)
Xdut vdd 0 in out iref danmir

* the first two periods hold the power-up and are left out of the fit
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vout)
tran 20n 600u 0 100n
let iout = i(vout)
wrdata sine.txt iout
.endc
.end
