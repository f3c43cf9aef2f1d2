* crosstalk: change of each output at 1 uA when the other input steps from 0
* to 2 uA at 30 us, one transient from power-up for each direction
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

* The first run holds in at 1 uA and steps inp, the second the reverse.
* Transients, because the operating point with one input at zero does not
* always converge.
.param vdd=3.3 quiet=1u before=0 after=2u first=1
Ipd 0 pd pwl(0 {first ? quiet : before} 30u {first ? quiet : before} 30.01u {first ? quiet : after})
Ipdp pdp vdd pwl(0 {first ? before : quiet} 30u {first ? before : quiet} 30.01u {first ? after : quiet})
Xdut vdd 0 in out iref inp outn danmir2

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vout) i(voutn)

tran 20n 60u 0 100n
meas tran quiet_before avg i(vout) from=25u to=30u
meas tran quiet_after avg i(vout) from=55u to=60u
let xtalk_pct = 100 * abs(quiet_after - quiet_before) / quiet_before
echo "inp to out:"
print xtalk_pct

alterparam first = 0
reset
tran 20n 60u 0 100n
meas tran quiet_before avg i(voutn) from=25u to=30u
meas tran quiet_after avg i(voutn) from=55u to=60u
let xtalk_pct = 100 * abs(quiet_after - quiet_before) / quiet_before
echo "in to outn:"
print xtalk_pct
.endc
.end
