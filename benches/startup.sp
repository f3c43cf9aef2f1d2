* startup: supply ramp at 0, zero input until 60 us, then 1 uA
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/danmir.spice
.include ../build/leaves.spice
.include fixture.spice
.include ../netlist/wires.spice

.param vdd=3.3
Ipd 0 pd pwl(0 0 60u 0 60.01u 1u)
Xdut vdd 0 in out iref danmir

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vout) i(vdd)
tran 10n 92u 0 20n
meas tran idd avg i(vdd) from=50u to=60u
let iq_ua = -idd * 1e6
print iq_ua

* The load holds out at 1.0 V while vdd is still below it, so current flows
* back into out through the drain junctions of P4.
let iback = -i(vout)
meas tran iback_peak max iback from=0 to=1u
let out_backflow_ua = iback_peak * 1e6
print out_backflow_ua

let iout = i(vout)
wrdata startup.txt iout
.endc
.end
