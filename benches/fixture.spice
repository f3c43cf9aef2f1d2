* bench models shared by every deck: supply, reference, photodiode and load
* The deck adds the photodiode current source Ipd from 0 into node pd.

* supply from power-up: DC for .op, .ac and .noise, a 1 us ramp in transient
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})

* reference current into iref
Iref vdd iref 1u
Rref vdd iref 100meg
Cref vdd iref 1p

* photodiode: shunt and junction capacitance, 0 V probe into the pin
Rpd pd 0 100meg
Cpd pd 0 1p
Vpin pd in 0

* output load: 2 kOhm rppd to 1.0 V and 0.5 pF cap_cmim, probe in series
Vout out outp 0
XRload outp load 0 rppd w=1u l=7.51u b=0
Vload load 0 1.0
XCload outp 0 cap_cmim w=18.26u l=18.26u
