* open_zb_p: the second photodiode returned to vdd and pdb of npdbias driving
* only fb, against a second danmir2 alone with its own photodiodes, loads and
* reference
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/danmir2.spice
.include ../build/leaves.spice
.include ../build/leaves2.spice
.include ../build/leaves3.spice
.include fixture.spice
.include fixture2.spice
.include load_outn.spice
.include ../netlist/wires2.spice

.param vdd=3.3 ipd=1u ip=1u
Ipd 0 pd {ipd}
Ipdp pdp vdd {ip}
Xdut vdd 0 in out iref inp outn danmir2

* npdbias with its own reference, sense on inp, pdb on fb and nothing else
Iref3 vdd iref3 1u
Rref3 vdd iref3 100meg
Cref3 vdd iref3 1p
Xnbuf inp pdbp pdbp iref3 vdd 0 npdbias

* danmir2 alone
Ialone 0 pda {ipd}
Rpda pda 0 100meg
Cpda pda 0 1p
Vpina pda ina 0
Ialonep pdpa vdd {ip}
Rpdpa pdpa vdd 100meg
Cpdpa pdpa vdd 1p
Vpinpa inpa pdpa 0
Xalone vdd 0 ina outa irefa inpa outna danmir2
Irefa vdd irefa 1u
Rrefa vdd irefa 100meg
Crefa vdd irefa 1p
Vouta outa outpa 0
XRloada outpa loada 0 rppd w=1u l=7.51u b=0
Vloada loada 0 1.0
XCloada outpa 0 cap_cmim w=18.26u l=18.26u
Voutna outpna outna 0
XRloadna outpna loadna 0 rppd w=1u l=7.51u b=0
Vloadna loadna 0 1.0
XCloadna outpna 0 cap_cmim w=18.26u l=18.26u

.control
set num_threads=1
op
let ai_p = i(voutn) / @ipdp[dc]
let ai_alone = i(voutna) / @ialonep[dc]
let ai_diff_pct = 100 * (ai_p - ai_alone) / ai_alone
print ai_diff_pct

* the gain of the connection to vdd against the photodiode current, for the
* datasheet
set wr_singlescale
set wr_vecnames
save i(voutn) i(vpinp)
dc Ipdp 20n 2u 2n
wrdata dc.txt i(voutn) i(vpinp)
.endc
.end
