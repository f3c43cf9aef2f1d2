* loop: gain of the drccm regulation loop, Tian's probe between reg and g4

.include ../netlist/danmir_core.spice
.include ../build/leaves.spice
.include fixture.spice
.include ../netlist/wires.spice

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=3.3
.param iin=1u

* danmir with its loop open. The inner nets keep the names that the track
* loads of wires.spice reach, and the loop track sits on the g4 side.
.subckt danmir_open vdd vss in out iref reg g4_port
Xcore vdd vss in out iref reg g4 danmir_core
Vg4 g4 g4_port 0
.ends

Ipd 0 pd {iin}
Xdut vdd 0 in out iref reg g4 danmir_open

* probe sources, both zero at DC so that the operating point is the closed loop
Vprobe g4 reg dc 0 ac 0
Iprobe 0 reg dc 0 ac 0

.control
set num_threads=1

* closed-loop operating point
op
let reg_v = v(reg)
let y_v = v(xdut.xcore.xdrccm.y)
echo "reg_v = $&reg_v"
echo "y_v = $&y_v"

* voltage injection
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 1 10g
let tv = -v(reg)/v(g4)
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
