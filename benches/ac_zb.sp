* ac_zb: small-signal current gain Iout/Ipd of the zero-bias connection
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/danmir.spice
.include ../build/leaves.spice
.include ../build/leaves3.spice
.include fixture_zb.spice
.include ../netlist/wires.spice

.param vdd=3.3 ipd=1u
Ipd pdj pd dc {ipd} ac 1
Xdut vdd 0 in out iref danmir
Xbuf in pdj pdj iref2 vdd 0 pdbias

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vout)
ac dec 40 1k 100meg
let gain = mag(i(vout))
wrdata ac.txt gain

* peaking: the highest gain over the gain at 1 kHz
let gain_low = gain[0]
let gain_high = vecmax(gain)
let peaking_db = db(gain_high / gain_low)
print peaking_db
.endc
.end
