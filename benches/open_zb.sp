* open_zb: the photodiode returned to vss and pdb driving only fb, against a
* second danmir alone with its own photodiode, load and reference
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/danmir.spice
.include ../build/leaves.spice
.include ../build/leaves3.spice
.include fixture.spice
.include ../netlist/wires.spice

.param vdd=3.3 ipd=1u
Ipd 0 pd {ipd}
Xdut vdd 0 in out iref danmir

* pdbias with its own reference, sense on in, pdb on fb and nothing else
Iref2 vdd iref2 1u
Rref2 vdd iref2 100meg
Cref2 vdd iref2 1p
Xbuf in pdb pdb iref2 vdd 0 pdbias

* danmir alone
Ialone 0 pda {ipd}
Rpda pda 0 100meg
Cpda pda 0 1p
Vpina pda ina 0
Xalone vdd 0 ina outa irefa danmir
Irefa vdd irefa 1u
Rrefa vdd irefa 100meg
Crefa vdd irefa 1p
Vouta outa outpa 0
XRloada outpa loada 0 rppd w=1u l=7.51u b=0
Vloada loada 0 1.0
XCloada outpa 0 cap_cmim w=18.26u l=18.26u

.control
set num_threads=1
op
let ai = i(vout) / @ipd[dc]
let ai_alone = i(vouta) / @ialone[dc]
let ai_diff_pct = 100 * (ai - ai_alone) / ai_alone
print ai ai_alone ai_diff_pct
.endc
.end
