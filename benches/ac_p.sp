* ac_p: small-signal current gain Ioutn/Ipdp of the second channel at 1 uA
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

.param vdd=3.3 ip=1u
Ipd 0 pd 1u
Ipdp pdp vdd dc {ip} ac 1
Xdut vdd 0 in out iref inp outn danmir2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(voutn) v(inp)
ac dec 40 1k 100meg
let gain = mag(i(voutn))
wrdata ac.txt gain

* input capacitance, photodiode included, from the admittance at 10 kHz
let yin_im = imag(1 / v(inp))
meas ac yin_10k find yin_im at=10k
let cin_pf = abs(yin_10k) / (2 * pi * 10k) * 1e12
print cin_pf
.endc
.end
