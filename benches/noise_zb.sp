* noise_zb: input-referred noise of the zero-bias connection at 1 uA, 1 kHz to 1 MHz
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/danmir.spice
.include ../build/leaves.spice
.include ../build/leaves3.spice
.include fixture_zb.spice
.include ../netlist/wires.spice

.param vdd=3.3 ipd=1u
Ipd pdj pd dc {ipd} ac 1
Xdut vdd 0 in out iref danmir
Xbuf in pdj pdj iref2 vdd 0 pdbias

* .noise takes a voltage output, so the output current is read as a voltage
* across a noiseless 1 ohm transresistance
Hsense sense 0 Vout 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(sense) Ipd dec 20 1k 1meg
setplot noise1
wrdata noise.txt inoise_spectrum
setplot noise2
let in_rms_na = inoise_total * 1e9
print in_rms_na
.endc
.end
