* pmirror_ratio: stage 2 current ratio at 10 uA, pmirror alone
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/leaves.spice

.param vdd=3.3 ix=10u
Vdd vdd 0 {vdd}
Xdut x out vcp vdd pmirror

* stage 1 output: 10 uA sink with 50 MOhm across it, well under the output
* resistance of the regulated N4 cascode, probe at the pin
Vx x xs 0
Ix xs 0 {ix}
Rx xs 0 50meg

* cascode bias: vdd - 1.25 V through 300 kOhm, the output resistance of the
* bias diode PB1 at 1 uA
Vcp cpb 0 {vdd - 1.25}
XRcp cpb vcp 0 rppd w=0.5u l=588u b=0

* output load of the amplifier fixture
Vout out outp 0
XRload outp load 0 rppd w=1u l=7.51u b=0
Vload load 0 1.0
XCload outp 0 cap_cmim w=18.26u l=18.26u

.control
set num_threads=1
op
let ratio = i(vout) / i(vx)
let ix_ua = 1e6 * i(vx)
let vx = v(x)
let vcp = v(vcp)
print ratio ix_ua vx vcp
.endc
.end
