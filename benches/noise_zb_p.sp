* noise_zb_p: input-referred noise of the second channel at zero bias, 1 uA, 1 kHz to 1 MHz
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

* .noise takes a voltage output, so the sunk current is read as a voltage
* across a noiseless 1 ohm transresistance
Hsense sense 0 Voutn 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(sense) Ipdp dec 20 1k 1meg
setplot noise1
wrdata noise.txt inoise_spectrum
setplot noise2
let in_rms_na = inoise_total * 1e9
print in_rms_na
.endc
.end
