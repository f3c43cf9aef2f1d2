* loop_p: gain of the pdrccm regulation loop, Tian's probe between regp and g4p
.include ../netlist/danmir2_core.spice
.include ../build/leaves.spice
.include ../build/leaves2.spice
.include fixture.spice
.include fixture2.spice
.include load_outn.spice
.include ../netlist/wires2.spice

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=3.3
.param iin=1u

* danmir2 with its second loop open; the first loop closes on g4 as in
* danmir2, so the track loads of wires2.spice reach their nodes
.subckt danmir2_open vdd vss in out iref inp outn regp g4p_port
Xcore vdd vss in out iref inp outn g4 g4 regp g4p danmir2_core
Vg4p g4p g4p_port 0
.ends

Ipd 0 pd 1u
Ipdp pdp vdd {iin}
Xdut vdd 0 in out iref inp outn regp g4p danmir2_open

* probe sources, both zero at DC so that the operating point is the closed loop
Vprobe g4p regp dc 0 ac 0
Iprobe 0 regp dc 0 ac 0

.control
set num_threads=1

* closed-loop operating point
op
let regp_v = v(regp)
let yp_v = v(xdut.xcore.xpdrccm.yp)
echo "regp_v = $&regp_v"
echo "yp_v = $&yp_v"

* voltage injection
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 1 10g
let tv = -v(regp)/v(g4p)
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
