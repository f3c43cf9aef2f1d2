* step_zb_p_load: settling of outn after a 0.1 uA to 1 uA step at inp, with an off-chip second photodiode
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

* 1 pF photodiode and 5 pF from the joint to vss, then a 2 pF photodiode
.param vdd=3.3 cpdp=1p cwirep=5p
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
set plot_1p = $curplot

* A transient that fails leaves the first plot current, so step_2p.txt is
* written only from a new plot, and the missing file fails the measurement.
alterparam cpdp=2p
reset
tran 10n 52u 0 20n
strcmp same_plot $curplot $plot_1p
if $same_plot ne 0
  let iout = i(voutn)
  wrdata step_2p.txt iout
end
.endc
.end
