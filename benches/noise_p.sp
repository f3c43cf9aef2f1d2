* noise_p: input-referred noise of the second channel at 1 uA, 1 kHz to 1 MHz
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

.param vdd=3.3 ip=1u
Ipd 0 pd 1u
Ipdp pdp vdd dc {ip} ac 1
Xdut vdd 0 in out iref inp outn danmir2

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
