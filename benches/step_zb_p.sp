* step_zb_p: settling of outn after a 0.1 uA to 1 uA step at inp, second channel at zero bias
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
Ipdp pdp pdjp pwl(0 0.1u 40u 0.1u 40.01u 1u)
Xdut vdd 0 in out iref inp outn danmir2
Xbuf in pdj pdj iref2 vdd 0 pdbias
Xnbuf inp pdjp pdjp iref3 vdd 0 npdbias

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(voutn)
tran 10n 52u 0 20n
let iout = i(voutn)
wrdata step.txt iout
.endc
.end
