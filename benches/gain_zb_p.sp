* gain_zb_p: photodiode-referred gain and offset of the second channel at zero bias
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

.param vdd=3.3 ipd=1u ip=1u
Ipd pdj pd {ipd}
Ipdp pdp pdjp {ip}
Xdut vdd 0 in out iref inp outn danmir2
Xbuf in pdj pdj iref2 vdd 0 pdbias
Xnbuf inp pdjp pdjp iref3 vdd 0 npdbias

.control
set num_threads=1
op
let ai_p = i(voutn) / @ipdp[dc]
let offset_mv = 1000 * (v(pdjp) - v(inp))
print ai_p offset_mv
.endc
.end
