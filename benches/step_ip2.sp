* step_ip2: settling of outn of the whole extracted danmir2 after a 0.1 uA to 1 uA step at inp
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/danmir2_top.spice
.include fixture.spice
.include fixture2.spice
.include load_outn.spice

* the first channel at 1 uA, as in use
.param vdd=3.3
Ipd 0 pd 1u
Ipdp pdp vdd pwl(0 0.1u 40u 0.1u 40.01u 1u)
Xdut vdd 0 in out iref inp outn danmir2

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(voutn)
tran 10n 52u 0 20n
let iout = i(voutn)
wrdata step.txt iout
.endc
.end
