* transfer_zb_p: second channel at zero bias from power-up through falling input levels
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

* the levels of transfer: 2 uA for 100 us, 1 uA and 200 nA for 50 us each,
* then 20 nA for 200 us
.param vdd=3.3
Ipd pdj pd 1u
Ipdp pdp pdjp pwl(0 2u 100u 2u 100.01u 1u 150u 1u 150.01u 200n 200u 200n 200.01u 20n 400u 20n)
Xdut vdd 0 in out iref inp outn danmir2
Xbuf in pdj pdj iref2 vdd 0 pdbias
Xnbuf inp pdjp pdjp iref3 vdd 0 npdbias

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(voutn)
tran 20n 400u 0 200n

* A failed meas keeps its preset, which fails the checks below.
let iout_2u = -1
let iout_1u = -1
let iout_200n = -1
let iout_20n = -1
meas tran iout_2u avg i(voutn) from=90u to=100u
meas tran iout_1u avg i(voutn) from=140u to=150u
meas tran iout_200n avg i(voutn) from=190u to=200u
meas tran iout_20n avg i(voutn) from=390u to=400u

if iout_2u > 0 & iout_1u > 0 & iout_200n > 0 & iout_20n > 0
  let ai_p = iout_2u / 2u
  print ai_p
  let ai_p = iout_1u / 1u
  print ai_p
  let ai_p = iout_200n / 200n
  print ai_p
  let ai_p = iout_20n / 20n
  print ai_p
else
  echo "ai_p = failed"
  quit 1
end

* the gain against the photodiode current, swept from 20 nA
set wr_singlescale
set wr_vecnames
save i(voutn) i(vpinp)
dc Ipdp 20n 2u 2n
wrdata dc.txt i(voutn) i(vpinp)
.endc
.end
