* step_ip: settling of the whole extracted IP after a 0.1 uA to 1 uA input step
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/danmir_top.spice
.include fixture.spice

.param vdd=3.3
Ipd 0 pd pwl(0 0.1u 40u 0.1u 40.01u 1u)
Xdut vdd 0 in out iref danmir

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vout)
tran 10n 52u 0 20n
let iout = i(vout)
wrdata step.txt iout
.endc
.end
