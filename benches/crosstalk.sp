* crosstalk: change of each output at 1 uA when the other input steps from 0
* to 2 uA at 30 us, with both channels fed through one supply impedance
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/danmir2.spice
.include ../build/leaves.spice
.include ../build/leaves2.spice
.include fixture.spice
.include load_outn.spice
.include ../netlist/wires2.spice

* The first run holds in at 1 uA and steps inp, the second the reverse.
* Transients, because the operating point with one input at zero does not
* always converge.
.param vdd=3.3 quiet=1u before=0 after=2u first=1
Ipd 0 pd pwl(0 {first ? quiet : before} 30u {first ? quiet : before} 30.01u {first ? quiet : after})
Ipdp pdp vdd_ip pwl(0 {first ? before : quiet} 30u {first ? before : quiet} 30.01u {first ? after : quiet})

* Both channels share 10 Ohm from the supply source to the IP's vdd pin. The
* second photodiode returns to the pin, the mirror of the first on vss, since
* on the source side the drop would reach inp through its 1 pF.
Rsupply vdd vdd_ip 10
Rpdp pdp vdd_ip 100meg
Cpdp pdp vdd_ip 1p
Vpinp inp pdp 0
Xdut vdd_ip 0 in out iref inp outn danmir2

* The corners of this pulse are breakpoints, so they hold the step under 5 ns
* for 3 us after the edge, where the peak sits. A 5 ns maximum step over the
* whole run takes about ten times as long.
Vgrid grid 0 pulse(0 1 30u 5n 5n 5n 20n 150)
Rgrid grid 0 1k

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vout) i(voutn)

foreach first 1 0
  alterparam first = $first
  reset
  tran 20n 60u 0 100n
  if $first = 1
    echo "inp to out:"
    let iout = i(vout)
    set part = out
  else
    echo "in to outn:"
    let iout = i(voutn)
    set part = outn
  end

  * meas keeps only seven digits, too few for the settled change, so it
  * averages the deviation from the last sample before the edge.
  let before_edge = time lt 30e-6
  let reference = iout[mean(before_edge) * length(before_edge) - 1]
  let deviation = iout - reference

  * A failed meas keeps the preset value, which fails the check below.
  let level_before = 1
  let level_after = 1
  meas tran level_before avg deviation from=25u to=30u
  meas tran level_after avg deviation from=55u to=60u

  let quiet = reference + level_before
  let after_edge = time ge 30e-6
  let peak = vecmax(after_edge * abs(deviation - level_before))

  if abs(level_before) < 1e-3 & abs(level_after) < 1e-3 & quiet > 0
    let settled_pct = 100 * abs(level_after - level_before) / quiet
    let peak_pct = 100 * peak / quiet
    let xtalk_pct = max(settled_pct, peak_pct)
    echo "settled_pct_$part = $&settled_pct"
    echo "peak_pct_$part = $&peak_pct"
    echo "xtalk_pct = $&xtalk_pct"
  else
    echo "settled_pct_$part = failed"
    echo "peak_pct_$part = failed"
    echo "xtalk_pct = failed"
  end
end
.endc
.end
