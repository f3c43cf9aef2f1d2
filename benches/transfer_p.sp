* transfer_p: second channel from power-up through falling input levels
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
.include margins_p.spice

* the levels of transfer: 2 uA for 100 us, 1 uA and 200 nA for 50 us each,
* then 20 nA for 200 us
.param vdd=3.3
Ipd 0 pd 1u
Ipdp pdp vdd pwl(0 2u 100u 2u 100.01u 1u 150u 1u 150.01u 200n 200u 200n 200.01u 20n 400u 20n)
Xdut vdd 0 in out iref inp outn danmir2

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(voutn) i(vpinp) v(rq2d) v(rq4d) @n.xrq2.nsg13_hv_nmos[vdss] @n.xrq4.nsg13_hv_nmos[vdss]
tran 20n 400u 0 200n

meas tran iout_2u avg i(voutn) from=90u to=100u
meas tran ipin_2u avg i(vpinp) from=90u to=100u
meas tran iout_1u avg i(voutn) from=140u to=150u
meas tran ipin_1u avg i(vpinp) from=140u to=150u
meas tran iout_200n avg i(voutn) from=190u to=200u
meas tran ipin_200n avg i(vpinp) from=190u to=200u
meas tran iout_20n avg i(voutn) from=390u to=400u
meas tran ipin_20n avg i(vpinp) from=390u to=400u

let ai_pin_p = iout_2u / ipin_2u
let ai_p = iout_2u / 2u
print ai_pin_p ai_p
let ai_pin_p = iout_1u / ipin_1u
let ai_p = iout_1u / 1u
print ai_pin_p ai_p
let ai_pin_p = iout_200n / ipin_200n
let ai_p = iout_200n / 200n
print ai_pin_p ai_p
let ai_pin_p = iout_20n / ipin_20n
let ai_p = iout_20n / 20n
print ai_pin_p ai_p

* saturation margins of Q2 and Q4 at 2 uA, where outn sits lowest
let q2_margin = v(rq2d) - @n.xrq2.nsg13_hv_nmos[vdss]
let q4_margin = v(rq4d) - v(rq2d) - @n.xrq4.nsg13_hv_nmos[vdss]
meas tran q2_margin_v avg q2_margin from=90u to=100u
meas tran q4_margin_v avg q4_margin from=90u to=100u
let q2_margin_mv = 1000 * q2_margin_v
let q4_margin_mv = 1000 * q4_margin_v
print q2_margin_mv q4_margin_mv
.endc
.end
