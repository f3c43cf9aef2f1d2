* saturation margins of Q2 and Q4 in nmirror: one bench-side unit each, held
* at the node voltages of the IP, reads its saturation voltage from the model.
* The replicas take the size of a Q unit, 39u/2.6u in three fingers.
Erq2g rq2g 0 xdut.xcore.xp 0 1
Erq2d rq2d 0 xdut.xcore.xnmirror.q2d 0 1
XRq2 rq2d rq2g 0 0 sg13_hv_nmos w=39u l=2.6u ng=3
Erq4g rq4g 0 xdut.xcore.vcn 0 1
Erq4d rq4d 0 outn 0 1
XRq4 rq4d rq4g rq2d 0 sg13_hv_nmos w=39u l=2.6u ng=3
