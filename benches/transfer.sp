* transfer: whole circuit from power-up through falling input levels
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/danmir.spice
.include ../build/leaves.spice
.include fixture.spice
.include ../netlist/wires.spice

* levels fall, so each one is reached from above: 2 uA for 100 us, 1 uA and
* 200 nA for 50 us each, then 20 nA for 200 us
.param vdd=3.3
Ipd 0 pd pwl(0 2u 100u 2u 100.01u 1u 150u 1u 150.01u 200n 200u 200n 200.01u 20n 400u 20n)
Xdut vdd 0 in out iref danmir

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vout) i(vpin)
tran 20n 400u 0 200n

meas tran iout_2u avg i(vout) from=90u to=100u
meas tran ipin_2u avg i(vpin) from=90u to=100u
meas tran iout_1u avg i(vout) from=140u to=150u
meas tran ipin_1u avg i(vpin) from=140u to=150u
meas tran iout_200n avg i(vout) from=190u to=200u
meas tran ipin_200n avg i(vpin) from=190u to=200u
meas tran iout_20n avg i(vout) from=390u to=400u
meas tran ipin_20n avg i(vpin) from=390u to=400u
meas tran iout_20n_early avg i(vout) from=370u to=380u

let ai_pin = iout_2u / ipin_2u
let ai = iout_2u / 2u
print ai_pin ai
let ai_pin = iout_1u / ipin_1u
let ai = iout_1u / 1u
print ai_pin ai
let ai_pin = iout_200n / ipin_200n
let ai = iout_200n / 200n
print ai_pin ai
let ai_pin = iout_20n / ipin_20n
let ai = iout_20n / 20n
print ai_pin ai

* how far the 20 nA level still moves over its last 30 us
let drift_20n_pct = 100 * (iout_20n - iout_20n_early) / iout_20n
print drift_20n_pct
.endc
.end
