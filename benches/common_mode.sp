* common_mode: both outputs joined on one load, 1 uA at both inputs
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/danmir2.spice
.include ../build/leaves.spice
.include ../build/leaves2.spice
.include fixture.spice
.include fixture2.spice
.include ../netlist/wires2.spice

.param vdd=3.3
Ipd 0 pd 1u
Ipdp pdp vdd 1u
Xdut vdd 0 in out iref inp outn danmir2

* outn takes its current from the load node of out
Voutn outp outn 0

.control
set num_threads=1
op
let iout_ua = 1e6 * (i(vout) - i(voutn))
print iout_ua
.endc
.end
