* ibias_ratio: bias mirror ratio I(reg)/I(sense) at 2 uA, ibias alone
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/leaves.spice

.param vdd=3.3 isense=2u
Vdd vdd 0 {vdd}
Xdut sense reg vcp vdd ibias

* N5 of drccm as an ideal 2 uA sink, probe at the pin
Vsense sense sink 0
Isense sink 0 {isense}

* Cascode gate and regulator drain held at their closed-loop levels at tt and
* 1 uA. The loop moves reg from about 1.3 V (ff) to 1.7 V (ss), which the
* cascode output resistance makes negligible here.
Vcp vcp 0 {vdd - 1.25}
Vreg reg regs 0
Vregs regs 0 1.5

.control
set num_threads=1
op
let ratio = i(vreg) / i(vsense)
let isense_ua = 1e6 * i(vsense)
let vsense = v(sense)
print ratio isense_ua vsense

* VDS of PA against PC, which the cascodes keep equal
let vds_err_mv = 1000 * (v(xdut.pad) - v(xdut.pcd))
print vds_err_mv
.endc
.end
