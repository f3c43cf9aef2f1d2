* drccm_ratio: stage 1 current ratio of drccm alone at 1 uA
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/leaves.spice

.param vdd=3.3 ipd=1u
Vdd vdd 0 {vdd}

* photodiode: 1 uA with its shunt and junction capacitance, 0 V probe into in
Ipd 0 pd {ipd}
Rpd pd 0 100meg
Cpd pd 0 1p
Vpin pd in 0

* PMOS mirror input diode as its Thevenin equivalent at 10 uA. The closed
* loop puts x at vdd - 0.8 V to vdd - 1.0 V with 1/gm near 15 kOhm, so the
* source sits 150 mV above vdd - 1.0 V behind a 15 kOhm rppd.
Vxdiode xdiode 0 {vdd - 0.85}
XRx xdiode xr 0 rppd w=1u l=57.5u b=0
Vx xr x 0

* regulator bias IB = 2 Iin + Imin from the PMOS cascode of ibias
Ireg vdd reg 2.005u
Rreg vdd reg 100meg
Vjoin reg g4 0

* bias mirror diode on sense as its Thevenin equivalent: about 0.9 V under
* vdd at 2 uA, behind the 33 kOhm 1/gm of PA
Vsensediode sensediode 0 {vdd - 0.83}
XRsense sensediode sense 0 rppd w=1u l=127u b=0

Xdut in x reg g4 sense 0 drccm

.control
set num_threads=1
op
let ratio = i(vx) / i(vpin)
let vx = v(x)
print ratio vx

* VGS of N3 against VDS of N1, for the record only: IB is fixed here and
* does not track 2 Iin as in the closed loop
let vy_err_mv = 1000 * (v(xdut.y) - v(in))
print vy_err_mv
.endc
.end
