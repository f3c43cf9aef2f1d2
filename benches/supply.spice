* supply, reference and output load, shared by the fixtures of both photodiode connections

* supply from power-up: DC for .op, .ac and .noise, a 1 us ramp in transient
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})

* reference current into iref
Iref vdd iref 1u
Rref vdd iref 100meg
Cref vdd iref 1p

* output load: 2 kOhm rppd to 1.0 V and 0.5 pF cap_cmim, probe in series
Vout out outp 0
XRload outp load 0 rppd w=1u l=7.51u b=0
Vload load 0 1.0
XCload outp 0 cap_cmim w=18.26u l=18.26u
