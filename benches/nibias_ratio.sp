* nibias_ratio: bias ratio I(regp)/I(sensep) at 2 uA, nibias alone, Iminp included
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/leaves2.spice

.param vdd=3.3 isense=2u
Vdd vdd 0 {vdd}
Xdut sensep regp vcp vcn vdd 0 nibias

* M5 of pdrccm as an ideal 2 uA source from vdd, probe at the pin
Isense vdd source {isense}
Vsense source sensep 0

* PMOS cascode gate at the level bias gives it, and the regulator drain held
* at its closed-loop level at tt and 1 uA
Vcp vcp 0 {vdd - 1.25}
Vreg regs regp 0
Vregs regs 0 1.3

.control
set num_threads=1
op
let ratio = i(vreg) / i(vsense)
let isense_ua = 1e6 * i(vsense)
let vsensep = v(sensep)
let vcn = v(vcn)
print ratio isense_ua vsensep vcn

* VDS of NA against NC, which the cascodes keep equal
let vds_err_mv = 1000 * (v(xdut.nad) - v(xdut.ncd))
print vds_err_mv
.endc
.end
