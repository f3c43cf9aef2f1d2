* gain_zb: photodiode-referred gain and offset of the zero-bias connection
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/danmir.spice
.include ../build/leaves.spice
.include ../build/leaves3.spice
.include fixture_zb.spice
.include ../netlist/wires.spice

.param vdd=3.3 ipd=1u
Ipd pdj pd {ipd}
Xdut vdd 0 in out iref danmir
Xbuf in pdj pdj iref2 vdd 0 pdbias

.control
set num_threads=1
op
let ai = i(vout) / @ipd[dc]
let ai_pin = i(vout) / i(vpin)
let vin = v(in)
let offset_mv = 1000 * (v(pdj) - v(in))
let ishunt_na = 1e9 * (v(pdj) - v(pd)) / 100meg
print ai ai_pin vin offset_mv ishunt_na
.endc
.end
