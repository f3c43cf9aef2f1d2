* gain: current gain at 1 uA from the operating point
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/danmir.spice
.include ../build/leaves.spice
.include fixture.spice
.include ../netlist/wires.spice

.param vdd=3.3 ipd=1u
Ipd 0 pd {ipd}
Xdut vdd 0 in out iref danmir

.control
set num_threads=1
op
let ai = i(vout) / @ipd[dc]
let ai_pin = i(vout) / i(vpin)
let vin = v(in)
print ai ai_pin vin

* VGS of N3 (node y) against VDS of N1 (node in)
let vy_err_mv = 1000 * (v(xdut.xcore.xdrccm.y) - v(in))
print vy_err_mv
.endc
.end
