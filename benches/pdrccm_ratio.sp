* pdrccm_ratio: stage 1 current ratio of pdrccm alone at 1 uA
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/leaves2.spice

.param vdd=3.3 ip=1u
Vdd vdd 0 {vdd}

* photodiode: 1 uA pulled out of inp towards vdd, with its shunt and
* junction capacitance, 0 V probe from the pin
Ipdp pdp vdd {ip}
Rpdp pdp vdd 100meg
Cpdp pdp vdd 1p
Vpinp inp pdp 0

* NMOS mirror input diode as its Thevenin equivalent at 10 uA. The closed
* loop puts xp at 0.57 V to 0.78 V with 1/gm of Q1 near 8 kOhm, so the
* source sits 80 mV under 0.68 V behind an 8 kOhm rppd.
Vxdiode xdiode 0 0.6
XRx xr xdiode 0 rppd w=1u l=30.8u b=0
Vx xp xr 0

* regulator bias IB = 2 Ip + Iminp, sunk by the cascode of nibias
Ireg regp 0 2.005u
Rreg regp 0 100meg
Vjoin regp g4p 0

* bias mirror diode on sensep as its Thevenin equivalent: about 0.7 V at
* 2 uA, behind the 35 kOhm 1/gm of NA
Vsensediode sensediode 0 0.63
XRsense sensep sensediode 0 rppd w=1u l=134.6u b=0

Xdut inp xp regp g4p sensep vdd pdrccm

.control
set num_threads=1
op
let ratio = i(vx) / i(vpinp)
let vxp = v(xp)
print ratio vxp

* VSG of M3 against VSD of M1, for the record only: IB is fixed here and
* does not track 2 Ip as in the closed loop
let vyp_err_mv = 1000 * (v(xdut.yp) - v(inp))
print vyp_err_mv
.endc
.end
