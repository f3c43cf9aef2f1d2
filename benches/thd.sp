* thd: 1 uA plus a 0.8 uA peak sine at 10 kHz
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/danmir.spice
.include ../build/leaves.spice
.include fixture.spice
.include ../netlist/wires.spice

.param vdd=3.3
Ipd 0 pd sin(1u 0.8u 10k)
Xdut vdd 0 in out iref danmir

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
