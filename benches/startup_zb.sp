* startup_zb: supply ramp at 0, zero input until 60 us, then 1 uA, zero-bias connection
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/danmir.spice
.include ../build/leaves.spice
.include ../build/leaves3.spice
.include fixture_zb.spice
.include ../netlist/wires.spice

.param vdd=3.3
Ipd pdj pd pwl(0 0 60u 0 60.01u 1u)
Xdut vdd 0 in out iref danmir
Xbuf in pdj pdj iref2 vdd 0 pdbias

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vout) i(vdd)
tran 10n 92u 0 20n

* both references included
meas tran idd avg i(vdd) from=50u to=60u
let iq_ua = -idd * 1e6
print iq_ua

let iout = i(vout)
wrdata startup.txt iout
.endc
.end
