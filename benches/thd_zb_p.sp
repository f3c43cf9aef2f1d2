* thd_zb_p: 1 uA plus a 0.8 uA peak sine at 10 kHz into the second channel at zero bias
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/danmir2.spice
.include ../build/leaves.spice
.include ../build/leaves2.spice
.include ../build/leaves3.spice
.include fixture_zb.spice
.include fixture_zb2.spice
.include load_outn.spice
.include ../netlist/wires2.spice

.param vdd=3.3
Ipd pdj pd 1u
Ipdp pdp pdjp sin(1u 0.8u 10k)
Xdut vdd 0 in out iref inp outn danmir2
Xbuf in pdj pdj iref2 vdd 0 pdbias
Xnbuf inp pdjp pdjp iref3 vdd 0 npdbias

* the first two periods hold the power-up and are skipped by the FFT
.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(voutn)
tran 20n 600u 0 100n
let iout = i(voutn)
wrdata thd.txt iout
.endc
.end
