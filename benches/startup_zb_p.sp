* startup_zb_p: supply ramp at 0, both inputs at zero until 60 us, then 1 uA at inp, both photodiodes at zero bias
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
Ipd pdj pd 0
Ipdp pdp pdjp pwl(0 0 60u 0 60.01u 1u)
Xdut vdd 0 in out iref inp outn danmir2
Xbuf in pdj pdj iref2 vdd 0 pdbias
Xnbuf inp pdjp pdjp iref3 vdd 0 npdbias

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(voutn) i(vdd)
tran 10n 92u 0 20n

* supply current, all three references included
* A failed meas keeps the preset, which fails the check below.
let idd = 1
meas tran idd avg i(vdd) from=50u to=60u
if idd < 0
  let iq_ua = -idd * 1e6
  print iq_ua
else
  echo "iq_ua = failed"
  quit 1
end

let iout = i(voutn)
wrdata startup.txt iout
.endc
.end
