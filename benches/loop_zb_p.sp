* loop_zb_p: gain of the npdbias follower loop, Tian's probe between pdb and the second photodiode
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
.param iin=1u

* first channel at zero bias and 1 uA, as in use
Ipd pdj pd 1u
Xdut vdd 0 in out iref inp outn danmir2
Xbuf in pdj pdj iref2 vdd 0 pdbias

* second photodiode from inp into the joint pdjp, where fb meets pdb only
* through the probe
Ipdp pdp pdjp {iin}
Xnbuf inp pdjp pdb iref3 vdd 0 npdbias

* probe sources, both zero at DC so that the operating point is the closed loop
Vprobe pdjp pdb dc 0 ac 0
Iprobe 0 pdb dc 0 ac 0

.control
set num_threads=1

* closed-loop operating point
op
let offset_mv = 1000 * (v(pdb) - v(inp))
let inp_v = v(inp)
echo "offset_mv = $&offset_mv"
echo "inp_v = $&inp_v"

* voltage injection
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 1 10g
let tv = -v(pdb)/v(pdjp)
set voltage_plot = $curplot

* current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1 10g
let ti = -(1 + i(vprobe))/i(vprobe)

* loop gain from both runs (Tian's result, written in Middlebrook's form)
let tv = {$voltage_plot}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let tdc_db = tdb[0]
let tdc_real = real(t[0])

* A failed meas keeps the preset value, so the presets are chosen to fail
* the checks below.
let ugf_hz = 0
let phase_ugf = 1e9
meas ac ugf_hz when tdb=0 fall=1
if ugf_hz > 0
  meas ac phase_ugf find tph at=$&ugf_hz
end

* highest gain above the crossing, which must stay below unity
let above = real(frequency) gt ugf_hz
let late_db = vecmax(above*(tdb + 1000)) - 1000

if tdc_real > 0 & ugf_hz > 0 & phase_ugf < 1e8 & late_db < 0
  let pm_deg = 180 + phase_ugf
  let ugf_khz = ugf_hz/1e3
  echo "pm_deg = $&pm_deg"
  echo "ugf_khz = $&ugf_khz"
  echo "tdc_db = $&tdc_db"
else
  echo "pm_deg = failed"
  echo "ugf_khz = failed"
  echo "tdc_db = failed"
  quit 1
end
.endc

.end
