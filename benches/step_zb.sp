* step_zb: output settling after a 0.1 uA to 1 uA input step, zero-bias connection
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/danmir.spice
.include ../build/leaves.spice
.include ../build/leaves3.spice
.include fixture_zb.spice
.include ../netlist/wires.spice

.param vdd=3.3
Ipd pdj pd pwl(0 0.1u 40u 0.1u 40.01u 1u)
Xdut vdd 0 in out iref danmir
Xbuf in pdj pdj iref2 vdd 0 pdbias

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
