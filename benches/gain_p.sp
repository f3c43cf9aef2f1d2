* gain_p: current gain of the second channel at 1 uA from the operating point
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

* The first channel runs at 1 uA, as in use. With in idle, the DC solution of
* some mismatch samples fails, and ngspice falls back to a transient one.
.param vdd=3.3 ipd=1u ip=1u
Ipd 0 pd {ipd}
Ipdp pdp vdd {ip}
Xdut vdd 0 in out iref inp outn danmir2

.control
set num_threads=1
op
let ai_p = i(voutn) / @ipdp[dc]
let ai_pin_p = i(voutn) / i(vpinp)
let vinp = v(inp)
let ishunt_na = 1e9 * (v(vdd) - v(pdp)) / 100meg
print ai_p ai_pin_p vinp ishunt_na

* VSG of M3 (node yp) against VSD of M1 (node inp)
let vyp_err_mv = 1000 * (v(xdut.xcore.xpdrccm.yp) - v(inp))
print vyp_err_mv

let q2_margin_mv = 1000 * (v(rq2d) - @n.xrq2.nsg13_hv_nmos[vdss])
let q4_margin_mv = 1000 * (v(rq4d) - v(rq2d) - @n.xrq4.nsg13_hv_nmos[vdss])
print q2_margin_mv q4_margin_mv
.endc
.end
