* startup_p: supply ramp at 0, both inputs at zero until 60 us, then 1 uA at inp
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/danmir2.spice
.include ../build/leaves.spice
.include ../build/leaves2.spice
.include fixture.spice
.include fixture2.spice
.include load_outn.spice
.include ../netlist/wires2.spice

.param vdd=3.3
Ipd 0 pd 0
Ipdp pdp vdd pwl(0 0 60u 0 60.01u 1u)
Xdut vdd 0 in out iref inp outn danmir2

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(voutn) i(vdd)
tran 10n 92u 0 20n
meas tran idd avg i(vdd) from=50u to=60u
let iq_ua = -idd * 1e6
print iq_ua

let iout = i(voutn)
wrdata startup.txt iout
.endc
.end
