* thd_zb: 1 uA plus a 0.8 uA peak sine at 10 kHz in the zero-bias connection
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/danmir.spice
.include ../build/leaves.spice
.include ../build/leaves3.spice
.include fixture_zb.spice
.include ../netlist/wires.spice

.param vdd=3.3
Ipd pdj pd sin(1u 0.8u 10k)
Xdut vdd 0 in out iref danmir
Xbuf in pdj pdj iref2 vdd 0 pdbias

* the first two periods hold the power-up and are skipped by the FFT
.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vout)
tran 20n 600u 0 100n
let iout = i(vout)
wrdata thd.txt iout
.endc
.end
