* crosstalk: change of each output at 1 uA when the other input goes from 0 to
* 2 uA, from the settled operating points
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/danmir2.spice
.include ../build/leaves.spice
.include ../build/leaves2.spice
.include fixture.spice
.include fixture2.spice
.include load_outn.spice
.include ../netlist/wires.spice

.param vdd=3.3 ipd=1u ip=0
Ipd 0 pd {ipd}
Ipdp pdp vdd {ip}
Xdut vdd 0 in out iref inp outn danmir2

.control
set num_threads=1

* out at 1 uA, inp from 0 to 2 uA
op
let out_quiet = i(vout)
set out_quiet = "$&out_quiet"
alterparam ip = 2u
reset
op
let xtalk_pct = 100 * abs(i(vout) - $out_quiet) / $out_quiet
echo "inp to out:"
print xtalk_pct

* outn at 1 uA, in from 0 to 2 uA
alterparam ipd = 0
alterparam ip = 1u
reset
op
let outn_quiet = i(voutn)
set outn_quiet = "$&outn_quiet"
alterparam ipd = 2u
reset
op
let xtalk_pct = 100 * abs(i(voutn) - $outn_quiet) / $outn_quiet
echo "in to outn:"
print xtalk_pct
.endc
.end
