* common_mode_zb: both photodiodes at zero bias, both outputs joined on one
* load, the same light icm on both
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/danmir2.spice
.include ../build/leaves.spice
.include ../build/leaves2.spice
.include ../build/leaves3.spice
.include fixture_zb.spice
.include fixture_zb2.spice
.include ../netlist/wires2.spice

.param vdd=3.3 icm=1u
Ipd pdj pd {icm}
Ipdp pdp pdjp {icm}
Xdut vdd 0 in out iref inp outn danmir2
Xbuf in pdj pdj iref2 vdd 0 pdbias
Xnbuf inp pdjp pdjp iref3 vdd 0 npdbias

* outn takes its current from the load node of out
Voutn outp outn 0

.control
set num_threads=1
op
let iout_ua = 1e6 * (i(vout) - i(voutn))
let iout_na = 1e9 * (i(vout) - i(voutn))
print iout_ua iout_na
.endc
.end
