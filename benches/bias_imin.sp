* bias_imin: standing current Imin of bias alone, sense held 0.95 V under vdd
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/leaves.spice

.param vdd=3.3
Vdd vdd 0 {vdd}

* reference current into iref, as in fixture.spice
Iref vdd iref 1u
Rref vdd iref 100meg
Cref vdd iref 1p

* sense node of the IP, 0 V probe into imin
Vsense sense 0 {vdd - 0.95}
Vimin sense imin 0

Xdut iref vcp imin vdd 0 bias

.control
set num_threads=1
op
let imin_na = 1e9 * i(vimin)
let vcp_drop_v = v(vdd) - v(vcp)
print imin_na vcp_drop_v
.endc
.end
