* nmirror_ratio: stage 2 current ratio of the second channel at 10 uA, nmirror alone
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/leaves2.spice

.param vdd=3.3 ix=10u
Vdd vdd 0 {vdd}
Xdut xp outn vcn 0 nmirror

* stage 1 output: 10 uA from vdd with 50 MOhm across it, well under the
* output resistance of the regulated M4 cascode, probe at the pin
Ix vdd xs {ix}
Rx vdd xs 50meg
Vx xs xp 0

* cascode bias: 1.02 V, vcn at tt, through 220 kOhm, the output resistance
* of the diode NV at 1 uA
Vcn cnb 0 1.02
XRcn cnb vcn 0 rppd w=0.5u l=431u b=0

* output load of the amplifier fixture
.include load_outn.spice

.control
set num_threads=1
op
let ratio = i(voutn) / i(vx)
let ix_ua = 1e6 * i(vx)
let vxp = v(xp)
let vcn = v(vcn)
print ratio ix_ua vxp vcn
.endc
.end
