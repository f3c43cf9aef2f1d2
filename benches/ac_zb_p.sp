* ac_zb_p: small-signal current gain Ioutn/Ipdp of the second channel at zero bias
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
Ipdp pdp pdjp dc {ip} ac 1
Xdut vdd 0 in out iref inp outn danmir2
Xbuf in pdj pdj iref2 vdd 0 pdbias
Xnbuf inp pdjp pdjp iref3 vdd 0 npdbias

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(voutn)
ac dec 40 1k 100meg
let gain = mag(i(voutn))
wrdata ac.txt gain

* peaking: the highest gain over the gain at 1 kHz
let gain_low = gain[0]
if gain_low > 0
  let peaking_db = db(vecmax(gain) / gain_low)
  echo "peaking_db = $&peaking_db"
else
  echo "peaking_db = failed"
  quit 1
end
.endc
.end
