* difference: both outputs joined on one load, 1.5 uA at in and 0.5 uA at inp,
* then the reverse
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/danmir2.spice
.include ../build/leaves.spice
.include ../build/leaves2.spice
.include fixture.spice
.include fixture2.spice
.include ../netlist/wires2.spice

.param vdd=3.3 ipd=1.5u ip=0.5u
Ipd 0 pd {ipd}
Ipdp pdp vdd {ip}
Xdut vdd 0 in out iref inp outn danmir2

* outn takes its current from the load node of out, so the load carries
* I(vout) - I(voutn)
Voutn outp outn 0

.control
set num_threads=1
op
let idiff = @ipd[dc] - @ipdp[dc]
let ai_diff = (i(vout) - i(voutn)) / idiff
let iout_ua = 1e6 * (i(vout) - i(voutn))
print ai_diff iout_ua

alterparam ipd = 0.5u
alterparam ip = 1.5u
reset
op
let idiff = @ipd[dc] - @ipdp[dc]
let ai_diff = (i(vout) - i(voutn)) / idiff
let iout_ua = 1e6 * (i(vout) - i(voutn))
print ai_diff iout_ua
.endc
.end
