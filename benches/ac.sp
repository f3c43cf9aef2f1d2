* ac: small-signal current gain Iout/Ipd at 1 uA
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/danmir.spice
.include ../build/leaves.spice
.include fixture.spice
.include ../netlist/wires.spice

.param vdd=3.3 ipd=1u
Ipd 0 pd dc {ipd} ac 1
Xdut vdd 0 in out iref danmir

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vout) v(in)
ac dec 40 1k 100meg
let gain = mag(i(vout))
wrdata ac.txt gain

* input capacitance, photodiode included, from the admittance at 10 kHz
let yin_im = imag(1 / v(in))
meas ac yin_10k find yin_im at=10k
let cin_pf = yin_10k / (2 * pi * 10k) * 1e12
print cin_pf
.endc
.end
