* model fit: AC response Iout/Ipd at log-spaced currents, for the pole
.include corner.spice

Ipd 0 pd dc 1u ac 1
Xdut vdd 0 in out iref danmir

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vout)
foreach current 20n 30n 50n 70n 100n 150n 200n 300n 500n 700n 1u 1.5u 2u
  alter ipd dc = $current
  ac dec 40 1k 100meg
  let gain = mag(i(vout))
  wrdata ac_{$current}.txt gain
end
.endc
.end
