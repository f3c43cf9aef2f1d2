* RC stand-in for the amplifier, which generated rc_step.dat and rc_ac.dat (ngspice -b rc_bench.cir)
* Gain 100 and a single pole, tau = 1k x 300p = 0.3 us (fp = 530.5 kHz)

Ipd 0 pd pwl(0 100n 5u 100n 5.001u 1u) ac 1
Rpd pd sense 1k
Vsense sense 0 0
Cpd pd 0 300p

* output current 100 i(Vsense) into a 0 V probe
Fout 0 out Vsense 100
Vout out 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 15u 0 20n
let iout = i(vout)
wrdata rc_step.dat iout
ac dec 20 1k 100meg
wrdata rc_ac.dat mag(i(vout))
.endc
.end
