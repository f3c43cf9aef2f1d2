* transfer_zb: zero-bias connection from power-up through falling input levels
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/danmir.spice
.include ../build/leaves.spice
.include ../build/leaves3.spice
.include fixture_zb.spice
.include ../netlist/wires.spice

* the levels of transfer: 2 uA for 100 us, 1 uA and 200 nA for 50 us each,
* then 20 nA for 200 us
.param vdd=3.3
Ipd pdj pd pwl(0 2u 100u 2u 100.01u 1u 150u 1u 150.01u 200n 200u 200n 200.01u 20n 400u 20n)
Xdut vdd 0 in out iref danmir
Xbuf in pdj pdj iref2 vdd 0 pdbias

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vout) i(vpin) v(pdj) v(in) v(pd)
tran 20n 400u 0 200n

* each level: the gain, the offset of the buffer and the current in the shunt
let offset = v(pdj) - v(in)
let shunt = (v(pdj) - v(pd)) / 100meg
meas tran iout_2u avg i(vout) from=90u to=100u
meas tran ipin_2u avg i(vpin) from=90u to=100u
meas tran offset_2u avg offset from=90u to=100u
meas tran shunt_2u avg shunt from=90u to=100u
meas tran iout_1u avg i(vout) from=140u to=150u
meas tran ipin_1u avg i(vpin) from=140u to=150u
meas tran offset_1u avg offset from=140u to=150u
meas tran shunt_1u avg shunt from=140u to=150u
meas tran iout_200n avg i(vout) from=190u to=200u
meas tran ipin_200n avg i(vpin) from=190u to=200u
meas tran offset_200n avg offset from=190u to=200u
meas tran shunt_200n avg shunt from=190u to=200u
meas tran iout_20n avg i(vout) from=390u to=400u
meas tran ipin_20n avg i(vpin) from=390u to=400u
meas tran offset_20n avg offset from=390u to=400u
meas tran shunt_20n avg shunt from=390u to=400u

let ai = iout_2u / 2u
let ai_pin = iout_2u / ipin_2u
let offset_mv = 1000 * offset_2u
let ishunt_na = 1e9 * shunt_2u
print ai ai_pin offset_mv ishunt_na
let ai = iout_1u / 1u
let ai_pin = iout_1u / ipin_1u
let offset_mv = 1000 * offset_1u
let ishunt_na = 1e9 * shunt_1u
print ai ai_pin offset_mv ishunt_na
let ai = iout_200n / 200n
let ai_pin = iout_200n / ipin_200n
let offset_mv = 1000 * offset_200n
let ishunt_na = 1e9 * shunt_200n
print ai ai_pin offset_mv ishunt_na
let ai = iout_20n / 20n
let ai_pin = iout_20n / ipin_20n
let offset_mv = 1000 * offset_20n
let ishunt_na = 1e9 * shunt_20n
print ai ai_pin offset_mv ishunt_na

* the gain against the photodiode current, swept from 20 nA
set wr_singlescale
set wr_vecnames
save i(vout) i(vpin)
dc Ipd 20n 2u 2n
wrdata dc.txt i(vout) i(vpin)
.endc
.end
