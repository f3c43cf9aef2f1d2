* difference_zb: both photodiodes at zero bias, both outputs joined on one
* load, 1.5 uA against 0.5 uA and 30 nA against 10 nA, each both ways round
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/danmir2.spice
.include ../build/leaves.spice
.include ../build/leaves2.spice
.include ../build/leaves3.spice
.include fixture_zb.spice
.include fixture_zb2.spice
.include ../netlist/wires2.spice

.param vdd=3.3 ipd=1.5u ip=0.5u
Ipd pdj pd {ipd}
Ipdp pdp pdjp {ip}
Xdut vdd 0 in out iref inp outn danmir2
Xbuf in pdj pdj iref2 vdd 0 pdbias
Xnbuf inp pdjp pdjp iref3 vdd 0 npdbias

* outn takes its current from the load node of out, so the load carries
* I(vout) - I(voutn)
Voutn outp outn 0

.control
set num_threads=1
op
let ai_diff = (i(vout) - i(voutn)) / (@ipd[dc] - @ipdp[dc])
print ai_diff

alterparam ipd=0.5u
alterparam ip=1.5u
reset
op
let ai_diff = (i(vout) - i(voutn)) / (@ipd[dc] - @ipdp[dc])
print ai_diff

alterparam ipd=30n
alterparam ip=10n
reset
op
let ai_diff = (i(vout) - i(voutn)) / (@ipd[dc] - @ipdp[dc])
print ai_diff

alterparam ipd=10n
alterparam ip=30n
reset
op
let ai_diff = (i(vout) - i(voutn)) / (@ipd[dc] - @ipdp[dc])
print ai_diff
.endc
.end
