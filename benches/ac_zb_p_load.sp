* ac_zb_p_load: peaking of Ioutn/Ipdp at zero bias with an off-chip second photodiode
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

.param vdd=3.3 ipd=1u ip=1u cpdp=1p cwirep=5p
Ipd pdj pd {ipd}
Ipdp pdp pdjp dc {ip} ac 1
Xdut vdd 0 in out iref inp outn danmir2
Xbuf in pdj pdj iref2 vdd 0 pdbias
Xnbuf inp pdjp pdjp iref3 vdd 0 npdbias

.control
set num_threads=1
save i(voutn)

* peaking: the highest gain over the gain at 1 kHz
ac dec 40 1k 100meg
let gain = mag(i(voutn))
let gain_low = gain[0]
if gain_low > 0
  let peaking_db = db(vecmax(gain) / gain_low)
  echo "peaking_db = $&peaking_db"
else
  echo "peaking_db = failed"
  quit 1
end

* 2 pF photodiode at the same ip and cwirep, run only where the own one is
* 1 pF, so each combination of the load range is simulated once
if abs(@cpdp[capacitance] - 1p) < 1f
  set plot_1p = $curplot
  alterparam cpdp=2p
  reset
  ac dec 40 1k 100meg
  strcmp same_plot $curplot $plot_1p
  let gain_low = 0
  if $same_plot ne 0
    let gain = mag(i(voutn))
    let gain_low = gain[0]
  end
  if gain_low > 0
    let peaking_2p_db = db(vecmax(gain) / gain_low)
    echo "peaking_2p_db = $&peaking_2p_db"
  else
    echo "peaking_2p_db = failed"
  end
end
.endc
.end
