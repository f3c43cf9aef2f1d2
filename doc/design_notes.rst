Design notes
============

Each failure we met on the way, with its cause and fix. The first part is
the first cut, and its figures are from the schematic (leaves with estimated
wire loads). The parts after it, the drawn core, the model and the whole IP
drawn, name the view of each figure. Where no bench is named, a figure comes from a scratch
operating-point or .ac deck around the same netlists, run once outside CI and
not kept.

First cut
---------

Imin 25 times too large
~~~~~~~~~~~~~~~~~~~~~~~

The first ``bias`` sank about 85 nA of Imin instead of 5 nA. At 20 nA the
regulator bias IB was then about five times the photodiode current, N3 ran
far above the current density of N1, and ``cf-sweep`` found its worst CF at
20 nA for every wN and picked wN = 0.

Cause: NB5 (0.5u/10u) was sized as 1/200 of a W/L 10 diode, but the diode
NB1 was 2u/4u (W/L 0.5), so the ratio was 1/10.

Fix: the cascoded diode NB1/NB2 and the vcp branch NB3/NB4 are 12u/2u (W/L 6)
and NB5 is 0.3u/10u, a ratio of 1/200. Imin is 3.5 nA at ss and -40 C, and
V(y) follows V(in) within 8 mV at 20 nA there (scratch operating point).

Photodiode current of the wrong sign
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first operating-point deck drove ``Ipd`` from the pin to ground, so it
pulled current out of ``in``. V(in) went to -0.6 V and the output carried
only the standing currents.

Cause: an ngspice current source pushes its current out of its second node.
The photodiode must source current into ``in``.

Fix: every bench writes ``Ipd 0 pd ...``, from ground into the photodiode
node. ``ai_pin`` is taken as ``i(Vout) / i(Vpin)`` with ``Vpin`` from ``pd``
to ``in``, so both currents are positive in normal operation.

cf-sweep pulled to the lowest wN
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With epsilon taken against 10 Iin, the tt sweep picked wN = 0, where N3 runs
at half the density of N1 and V(y) sits 36 mV under V(in) at 1 uA (the
``gain`` deck with one N5 unit, at tt).

Cause: the series N1 against single N2 units leaves a construction error
of +0.1 % to +0.7 % at tt (the forced reference of ``make cf-sweep
CORNER=tt``), also when VDS of N2 equals VDS of N1. That offset
enters CF at every wN, and 2 IB / Iin grows with wN, so CF kept falling
towards the low end.

Fix: ``scripts/cf_sweep.py`` also simulates N1 and N2 of the same netlist
with the cascode node held at V(in), and epsilon is taken against that
ratio. The tt sweep (``records/cf-sweep-tt.txt``) now picks wN = 0.75, which rounds to two N5 units
(wN = 1). The ``regulation`` row holds V(y) - V(in) within 10 mV at 1 uA.

A plain loop break gives the wrong margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Breaking the loop between ``reg`` and ``g4`` with nothing on the open
``reg`` node gave a unity-gain frequency of 7.3 MHz and 58.5 degrees at tt
and 20 nA, against 1.24 MHz and 83.5 degrees with Tian's probe.

Cause: the ten N4 gates are most of the capacitance of the dominant node.
An open break takes that load off ``reg``.

Fix: ``loop`` uses Tian's probe in the joint, which keeps both sides loaded.
A break terminated in a second, identical core agrees within 0.5 degrees.

Open observations
~~~~~~~~~~~~~~~~~

These miss no row yet, but they take margin and are carried into the work on
corners and mismatch.

* The series N1 against single N2 units gives +2.6 % at ss, -40 C and
  200 nA (``ai_pin`` 102.57 from ``transfer`` at ss, in
  ``records/transfer-ss.txt``), against +0.7 % at tt and 1 uA. In weak inversion
  the bottom device of the N1 stack runs at a VDS of a few tens of mV, where
  DIBL raises its threshold, and the exponential makes a fraction of a mV
  show as percent.
* N5 is built from 3u/1.5u units, and in weak inversion they carry less than
  the 6u/3u units of N1 at the same gate voltage (about 9 nA each at ss,
  -40 C and 20 nA, instead of 20 nA). IB then runs below (1 + wN) Iin at
  low currents, which the 3.5 nA of Imin partly makes up.
* The kit's rppd makes thermal noise in ``.noise``: a 2 kOhm rppd across
  1 kOhm gave 3.324 nV/rtHz against 3.323 nV/rtHz expected at 27 C. The
  junction capacitances of the sg13_hv devices are computed from their
  widths when the netlist gives no areas (N2 unit: cjd 1.7 fF, cjs 2.0 fF).
  Both were checked once in a scratch deck.

Drawn core
----------

The core is drawn by ``make layout`` (``layout/drccm.tcl`` and
``layout/pmirror.tcl``) and signed off by ``signoff/drccm.toml`` and
``signoff/pmirror.toml``. The figures of the whole circuit come from
``signoff run signoff/danmir.toml`` with both cells extracted and ``ibias``
and ``bias`` still schematic.

Notches at the corners of the tie ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first tie ring, on a one-device trial cell, failed M1.b (Metal1 space or
notch) at its four corners.

Cause: the Metal1 of the ring was drawn as four pieces, each inset by
0.05 um at both ends, so every corner kept a 0.05 um notch.

Fix: ``danmir::tie_ring`` draws the top and bottom bars over the full width
and the sides between them, all with the same inset.

Vias without end caps at the ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both cells failed the via end-cap rules where a track drops to the tie ring:
M2.c1 and M3.c1 at 14 places in ``drccm`` and M3.c1 at 10 places in
``pmirror``.

Cause: the Metal3 tracks, and in ``drccm`` the Metal2 bars of the N4 end
dummies, stopped exactly at the centre of the via stack, so the via had
metal on one side only.

Fix: every wire runs 0.15 um past the centre of its via, and the drops of
``pmirror`` paint a 0.5 um by 0.3 um Metal3 landing around the via.

P+ too far from the well tie in the middle of pmirror
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ``pmirror`` failed LU.a at the centre of the array, where the P+
diffusion lay more than 20 um from the NWell tie ring.

Cause: the two rows of 20 um tall units are over 40 um high, so their middle
can't lie within 20 um of a ring around them.

Fix: an N+ tie strip runs between the rows and joins the ring on both sides.
The row pitch grew from 22.0 um to 22.4 um to make room.

Gain spread after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the core extracted, the 30-sample sigma of ``ai`` at tt went from 1.32
to 1.60, and mean + 3 sigma at ff_cold from 105.1 to 105.6.

Cause: none in the layout. The extracted netlist lists the devices in another
order, so the fixed seeds give each device other draws, and a sigma from 30
samples has a spread of about 13 %. With 300 samples at tt
(``signoff sim signoff/danmir.toml gain --corner tt --samples 300``) the
schematic gives 1.46 and the extracted core 1.50, so the first 30-sample
figure was a low draw.

Fix: none needed. The row keeps its 30 samples, and mean + 3 sigma stays
within 94.5 to 105.6 at every corner.

Phase margin after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lowest phase margin of the regulation loop fell from 69.8 degrees on the
schematic to 67.0 degrees on the extracted core (ff_cold, 2 uA, ``loop``).

Cause: the loop's inner nodes carry more wiring than the schematic assumed.
The extraction puts 43 fF on y (the spine from the N2 rows to the N4 row),
which had no estimate on the schematic, and 16 fF on g4 (the track over the
N4 gates) against an estimate of 5 fF.

Fix: none needed, 22 degrees of margin remain.


Model
-----

``danmir_model`` is fitted at each corner by the ``model`` bench from the
extracted core (``ibias`` and ``bias`` from their schematics). Its figures
below come from ``signoff sim signoff/danmir.toml model --corner tt``.

k2 fitted as zero
~~~~~~~~~~~~~~~~~

The first fit gave k2 = 8e-22 per ampere at tt, and the model's THD at 1 uA
was -49.3 dB against -48.5 dB for the transistors.

Cause: the least-squares basis held a column of ones beside a column of
(i - Idc)^2, which is about 1e-13 A^2. numpy's ``lstsq`` cut the small
singular value as rank deficiency and returned zero for k2.

Fix: the basis is taken in units of the sine's peak squared and k2 is scaled
back after the solve. k2 is now 16194 per ampere at tt. The tests recover a
known k2 to 1e-6 from a record with a known residual.

Model THD differs by 0.6 dB
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With k2 fitted, the model gives -49.1 dB at tt against -48.5 dB for the
transistors.

Cause: the gain and pole tables alone already give 3.19e-3 of second
harmonic against 3.33e-3 for the transistors. The difference between the two
phasors is 0.22e-3 and lies 72 degrees away from the axis of a static
(i - Idc)^2 term, so the least-squares k2 can take up only a third of it. The
third harmonic, 1.35e-3 in the model against 1.55e-3, has no term of its
own.

Fix: none. The row that holds the model is its gain, and THD is printed
beside the transistors for the record. A scratch ngspice run of the extracted
core at tt with 100 nA plus an 80 nA peak at 10 kHz, not kept, gave -31.2 dB,
against -31.8 dB for the model in ``records/long-thd-tt.txt``, so the
current-dependent pole carries the distortion of the input node well away
from the fitting point too.

Model bandwidth 1.2 % low
~~~~~~~~~~~~~~~~~~~~~~~~~

The first tables gave a model bandwidth of 1286 kHz at tt against 1302 kHz
for the transistors.

Cause: the AC runs were at 20 nA, 50 nA, 100 nA, 200 nA, 500 nA, 1 uA and
2 uA. The pole rows near 1 uA were interpolated in log-log between 500 nA and
1 uA, and the pole rises more slowly than that line near 1 uA, so the table
sat low there.

Fix: AC runs at 13 currents, about 1-2-3-5-7 per decade, which gives
1296 kHz.


Whole IP drawn
--------------

``ibias`` and ``bias`` are drawn by ``layout/ibias.tcl`` and
``layout/bias.tcl`` and signed off by ``signoff/ibias.toml`` and
``signoff/bias.toml``. ``layout/danmir.tcl`` places the four leaves and joins
them. The figures of the whole circuit come from ``signoff run
signoff/danmir.toml`` with every leaf extracted and the track loads of
``netlist/wires.spice`` in the benches.

Extraction of bias never finished
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ``signoff sim signoff/bias.toml bias_imin --corner tt`` stopped
with "magic had not finished after 3 minutes", and the netlist that Magic
wrote was empty.

Cause: the Metal1 link from the source of PB1 ended exactly at the inner edge
of the diffusion of its NWell ring, but ``danmir::tie_ring`` draws its Metal1
0.05 um inside that edge. The source of PB1 was left floating as a node of
its own, with no path but its capacitance to the well.

Fix: the link runs 0.3 um into the ring. Extraction now takes about a
second.

Leaf scripts that share variable names
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first assembly of the IP stopped in Magic with ``can't set "column(0)":
variable isn't array``.

Cause: ``layout/danmir.tcl`` draws every leaf in its own session by sourcing
the leaf scripts one after another at global scope. ``drccm.tcl`` leaves
``column`` behind as a loop variable, and ``pmirror.tcl`` then uses the same
name as an array.

Fix: each leaf script is sourced inside a procedure, so its variables live
and die with that call. The procedures it defines stay global.

Track loads against the estimates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The estimated wire loads of the nets between the leaves were 10 fF on
``sense``, 5 fF on ``reg``, 20 fF on ``vcp`` and 5 fF on ``iref``. The
extraction of the assembled IP, less the same nets in the extracted leaves
(``make wires``), gives 1.7 fF, 2.0 fF, 9.1 fF and 0.7 fF, and 2.2 fF on
``x``, which had no estimate. The tracks are short because ``ibias`` and
``bias`` sit in a column right beside the ports of ``drccm`` that they serve.

With every leaf extracted and these loads in, the figures of ``signoff run
signoff/danmir.toml`` hardly moved from those of the drawn core alone: the
lowest phase margin went from 67.0 to 66.7 degrees (ff_cold, 2 uA), the
lowest bandwidth from 1113 kHz to 1112 kHz (ss_hot), and the gain at ff_cold
from 94.54 to 105.64 to 94.54 to 105.65 as mean -3 and +3 sigma.

Second channel
--------------

The figures of this part are from ``signoff sim signoff/danmir2.toml`` and
``signoff run signoff/danmir2.toml``, with the leaves of ``danmir`` extracted
and ``pdrccm``, ``nmirror`` and ``nibias`` on the schematic, unless a scratch
deck is named.

No 1/200 copy of the vcn diode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan took Iminp as a 1/200 copy of the NMOS diode that makes ``vcn``.
That diode must sit about one VGS of Q1 at 20 uA plus a saturation voltage
above vss, so it runs at about 8 uA per square (1u/8u at 1 uA). A copy at
1/200 of that W/L would be 1/1600, and the longest and narrowest single
device, 0.3u/10u, still carries about 150 nA at that gate voltage. Stacking
a W/L 6 diode under the ``vcn`` device, so that Iminp could copy the lower
one, put ``vcn`` at 1.37 V at tt and pushed Q3 out of saturation (scratch
operating-point deck of ``nmirror`` with an ideal 0.2 uA to 20 uA input).

Cause: one diode cannot set both a high gate voltage for the cascodes and a
low current density for a 1/200 copy.

Fix: ``nibias`` copies PB1 twice. PV feeds NV, which makes ``vcn``. PI feeds
NI, a W/L 6 diode like NB1 of ``bias``, and NIm (0.3u/10u) is its 1/200 copy
that sinks Iminp from ``regp``. The second branch costs about 1 uA, and the
quiescent current of ``danmir2`` is 4.10 uA at tt (``quiescent_2``).

Q2 out of saturation at 2 uA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With NV at 1u/6u, ``vcn`` sat at 0.965 V at tt, and Q2 ran 12 mV under its
saturation voltage at 2 uA (18 mV at ss_hot), while Q4 kept 156 mV at
ss_hot (``gain_p`` with ``--at ip=2u``). The gain held, because Q1 runs at
the same VDS, but the headroom of ``outn`` was all on Q4.

Cause: ``vcn`` was too low for the VGS of Q1 at 20 uA.

Fix: NV is 1u/8u, which puts ``vcn`` at 1.02 V at tt. The margins at 2 uA
are now 34 mV to 40 mV for Q2 and 101 mV (ss_hot, wcs load) to 291 mV for
Q4 (``transfer_p``), and 110 mV and 298 mV or more at 1 uA (``gain_p``).
Below 2 uA, Q3 runs near the edge of saturation at the hot corners, which
costs up to about 0.7 % of stage 2 ratio at 0.2 uA into ``xp`` (the scratch
deck above, with Q units of three fingers); ``function_p`` reads 99.37 to 99.94 at every level.

Operating point of danmir2 at 0 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first full run failed ``gain_p`` at ff_cold with -16.9 as mean -3 sigma:
four of the 30 mismatch samples read a gain near zero, with ``inp`` at
-0.78 V. Their logs show that the DC operating point did not converge and
that ngspice fell back to a transient one, which takes the supply at the
time-zero value of the power-up ramp of the fixture, 0 V.

The first two fixes did not hold. ``itl1=1000`` cleared ff_cold, but five
samples still failed at ss, 3.6 V, -40 C in ``make crossings``. With a
``.nodeset`` of the nodes of the second channel near their working point as
well, three failed there and one at ss.

Cause: the first channel, not the second. These benches held ``in`` at zero
input, where N1 carries nothing but leakage and the first loop runs on Imin
alone. ``common_mode``, with both inputs at 1 uA, never fell back at any
corner or crossing.

Fix: the benches of the second channel hold ``in`` at 1 uA, as in use, with
the default options. No sample of ``gain_p`` falls back at the five corners
and the four crossings. ``startup_p`` keeps both inputs at zero, since it
measures the quiescent current, and is a transient. The quiet state of
``outn`` in ``crosstalk`` had ``in`` at zero too, without mismatch, and
converged at every corner with the new leaves on the schematic, but not once
they were drawn (below). A sample that fell back would still fail its row,
because every node sits near 0 V.

Second channel drawn
~~~~~~~~~~~~~~~~~~~~

The figures here are from ``signoff run`` on ``signoff/danmir2.toml``,
``signoff/danmir2_top.toml`` and the configurations of the three new leaves,
on their extracted layouts.

* A single 39 um finger in ``nmirror`` put the middle of its diffusion more
  than 20 um from any tie. Each Q unit is now three fingers of 13 um
  (``ng`` 3 in the device table, the same W and L), which keeps every N+
  within 14.4 um of the ring. The replicas of ``benches/margins_p.spice``
  take the same fingers. The ratio of ``nmirror`` alone is 10.000 to 10.001
  at tt, ss and ff.
* The first ``vss`` label of ``nmirror`` sat on the centre line of its tie
  ring, where Magic moved it from Metal1 onto the contact strip. It now sits
  on the Metal1 of the ring beside the strip.
* On a 1 um wide PMOS dummy in ``nibias``, the gate-to-source fill of
  ``danmir::tie_dummy`` stops 0.12 um short of the drain-to-source strap and
  leaves a Metal2 notch that fails M2.b. ``layout/nibias.tcl`` closes the
  notch with one more rectangle per dummy.
* The planted fault ``pdrccm_sense_unit_on_regp`` edited only the schematic
  at first. Once ``pdrccm`` was drawn, its LVS failed in the patched copy and
  the regulation row had no value, a check that cannot run (finding 13 of
  the design review again). The patch now also drops the via of that M5 unit
  on the regp spine of ``layout/pdrccm.tcl``, and the row reads 265 mV.
* With the extracted leaves, the operating point of the quiet state of
  ``crosstalk``, with ``in`` at zero, fell back to a transient one at ff_cold
  and the row read -191 %. The bench is now two transients from power-up,
  one for each direction, with the other input stepped at 30 us.
* The Metal2 and Metal3 pins of ``danmir`` were a 0.3 um track and a piece
  of the tie ring. Both IPs now bring ``vdd`` and ``vss`` out on 2 um Metal2
  straps across their width, which grew ``danmir`` from 8760 um2 to
  9040 um2. The track loads of ``danmir`` moved by less than 0.3 fF on every
  net (``iref`` from 0.75 fF to 0.97 fF), and no figure of
  ``signoff/danmir.toml`` moved in its fourth digit.

Open observations of the second channel
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

* The series M1 against single M2 units leaves a construction error of
  -0.55 % at tt (``eps_raw`` of ``records/cf-sweep-pdrccm-tt.txt``), of the
  opposite sign to that of ``drccm``. The pin ratio of the second channel
  is 99.49 at tt, against 100.75 for the first (``gain_p`` and ``gain``), so the joined output at
  1 uA on both inputs sits about 1.4 uA above zero at tt before mismatch.
* The crosstalk reads 0 at every corner. The channels share only the gate
  voltage ``vcp``, which carries no current into ``nibias``, and the ideal
  supply of the benches, so the row shows that no other path was drawn, not
  what a real supply impedance would add.

Zero-bias return
----------------

The figures of the first cut of ``pdbias`` come from ``signoff sim`` of the
zero-bias benches with the leaves of ``danmir`` extracted and ``pdbias`` on
the schematic, at the five corners, from scratch copies of the benches that
were not kept.

Phase margin of 25 to 33 degrees at 2 uA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut sourced 3 uA into the second stage and nulled the Miller zero
with 26 kOhm. At 2 uA the loop of the follower had only 25 to 33 degrees.

Cause: the NMOS output stage keeps only the current that the photodiode does
not take, 1 uA at 2 uA, so its gm and the second pole fall, and a resistor
near 1/gm leaves the zero close to the right half plane.

Fix: a 4 uA source (PO, eight units) and a 93 kOhm nulling resistor (six
rppd units of 1u/60u). The lowest margin is 65 degrees (ff, 2 uA). The source
is why ``pdbias`` draws about 7.5 uA instead of the 6 uA of the plan; with
``danmir`` the quiescent current is 9.5 uA at tt.

Nulling resistor too large
~~~~~~~~~~~~~~~~~~~~~~~~~~

With 500 to 600 squares of rppd the loop gain flattened just under 0 dB, and
at ss and 200 nA the crossover jumped to 13 MHz to 15 MHz.

Cause: the zero moved far below the crossover and cancelled the falling slope.

Fix: 360 squares, about 93 kOhm.

Slow follower, more peaking
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A Miller capacitor of 22 um a side kept 61 degrees, but the peaking of
Iout/Ipd at ss_hot and 2 uA rose to 0.92 dB.

Cause: a slower follower bootstraps the photodiode capacitance over a smaller
band, so the input node of ``danmir`` is less damped.

Fix: CC stays at 18 um a side (0.49 pF). The highest peaking is 0.43 dB
(ss_hot, 2 uA). This CC was later grown to 5.4 pF for the load range of the
photodiode (Ringing with an off-chip photodiode, below).

Mirror load against its pole
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A mirror load of 4u/8u units cut the offset sigma to 1.58 mV, but its pole
fell to about 5 MHz and took 11 degrees of margin.

Cause: the gate capacitance of the longer mirror devices.

Fix: the mirror keeps 6u/3u units, and the input pair grows to 30 um2 a side.
The sigma of the offset went from 2.0 mV to 1.7 mV with the margin unchanged.

A smaller tail
~~~~~~~~~~~~~~

A tail of 1.5 uA with a 3.5 uA second stage (6.8 uA in all) gave 57 degrees
and 0.69 dB of peaking, so it was not kept. Building NB and PB from two units
in series saved 0.33 uA instead.

Parameter names in the decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A scratch deck with ``.param`` names such as ``wp`` and ``ln`` broke the
kit's model expressions with "Undefined parameter [l]". Names with a prefix
of their own work.

pdbias drawn
~~~~~~~~~~~~

* The LEF pin of ``vss`` was a 4.8 um piece of its strap. A row of via1
  inside the strap broke it into pieces, and Magic's LEF pin takes only the
  piece that its label sits on. The strap now lies under the substrate ring
  and reaches it on Metal2 tabs that carry the vias.
* Magic writes no EXTBlock for rppd, even on a flattened cell, although its
  GDS rules hold the layer. The six RZ units and their links are drawn as a
  block of their own, written to a GDS of its own, given the EXTBlock over
  their pSD (as the kit's resistor generator draws it) and read back as a
  read-only cell, so every GDS written in that session carries it.
* With the drawn ``pdbias`` the lowest phase margin went from 65.1 to
  64.4 degrees (ff, 2 uA) and the highest peaking from 0.43 dB to 0.44 dB
  (ss_hot, 2 uA), and the bandwidth at ss_hot from 2570 kHz to 2582 kHz
  (``signoff run signoff/danmir_zb.toml``, before and after).
* The offset row reads a sigma of about 2.4 mV in the zero-bias benches
  with the drawn cell, where the schematic run read 1.3 mV and ``pdbias``
  alone 1.9 mV over other samples (``signoff sim signoff/pdbias.toml
  pdbias_offset --samples 30``, tt). With 30 samples the sigma is known to
  about 13 %, and the draws differ between configurations, since each run
  draws for every device in its netlist. The row holds with 2.5 mV to spare.

Ringing with an off-chip photodiode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 5 pF from the joint to vss, as the pad, protection and trace of an
off-chip photodiode give, the drawn ``pdbias`` of 8 PO units and an 18 um
Miller capacitor kept only 6.4 degrees of phase margin (ff, 2 pF photodiode,
2 uA), and 40 of the 120 points of the load range fell under 45 degrees. The
peaking of Iout/Ipd reached 5.6 dB (ff, 1 pF with 5 pF, 2 uA), and a 0.1 to
1 uA step overshot by 52 % (tt, 1 pF with 5 pF).

Cause: the output pole, gm of NO over the load on ``pdb``, falls under the
crossing of the follower once the load passes a few pF. NO keeps only what
the photodiode leaves of the 4 uA source.

The figures of this section come from ``signoff sim`` of ``loop_zb``,
``ac_zb`` and ``step_zb`` with the load range as parameters, the leaves of
``danmir`` extracted and ``pdbias`` on its schematic, at the five corners,
from scratch copies of the benches that were not kept.

* More output current with a small CC. 12 PO units (6 uA) with CC of 25 um
  gave 38.5 degrees; with 28 um, 46.1 degrees and 0.90 dB, but 18 % to 29 %
  overshoot at 1 pF with 5 pF; with 33 um, 57.4 degrees, 0.78 dB and still
  16 % to 26 % overshoot. Even 32 PO units with six NO (16 uA, far over the
  quiescent budget) and a 22 um CC overshot by 14.5 % at ff. The overshoot at
  that load is set by how far the follower bootstraps the photodiode, not by
  the output gm alone, so this direction was dropped.
* Indirect compensation through a split-length NMOS mirror gave a negative
  margin at the heavy load and was dropped.
* A smaller tail (two to three PT units) raised the peaking and was dropped.
* A longer RZ (66 to 100 um units) put the zero too low and broke the loop
  at ss with 0.5 pF and no wiring.

Fix: a slow follower. CC grows to 60 um a side (5.4 pF), so the follower
crosses at about 1.7 MHz, under the input pole of ``danmir``, and its own
second pole stays clear with 5 pF on ``pdb``. PO grows to 11 units (5.5 uA),
so NO keeps 3.5 uA at Ipd = 2 uA. On the schematic the lowest margin over the
load range became 64.1 degrees (ss, 0.5 pF without wiring, 1 uA), the
highest peaking at 0.5 pF and 1 pF 0.50 dB (ff, 1 pF with 5 pF, 200 nA), the
overshoot at 1 pF with 5 pF 8.6 % (ss) to 13.1 % (ff), and the settling at
most 1.96 us. A 63 um CC cut the worst overshoot to 12.1 % for a little
bandwidth and area, and was not needed.

The price is bandwidth and settling time. ``settling_zb`` grows from 0.58 us
to 2.02 us (ss_hot, limit 3 us), and ``bandwidth_zb`` at 1 uA falls from
2582 kHz to about 1750 kHz at its worst corner, still well above the row's 700 kHz but under
the 2 MHz that the plan set as a goal. Every faster follower above missed the
overshoot row at 1 pF with 5 pF of wiring within the current budget.

With ``pdbias`` drawn and extracted, ``signoff run signoff/danmir_zb.toml``
gives at least 55.7 degrees over the load range (ss, 0.5 pF without wiring,
1 uA), at most 0.51 dB of peaking at 0.5 pF and 1 pF (ff, 1 pF with 5 pF,
200 nA), 9.0 % (ss) to 13.3 % (ff) overshoot and 1.96 us settling (ss_hot)
at 1 pF with 5 pF, and a lowest ``bandwidth_zb`` of 1751 kHz (ff). The cell
grew from 4724 um2 to 5448 um2.

Capacitor generator capped at 30 um
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Asked for a 60 um Miller capacitor, Magic's generator drew one 30 um a side
and gave no message.

Cause: the kit's ``cap_cmim`` generator clamps width and length to its
default maximum of 30 um, while the kit's rules allow larger plates.

Fix: ``layout/pdbias.tcl`` passes ``wmax 75 lmax 75`` to the generator, and
the capacitor, 60 um a side, is drawn over the devices of the cell.

Return of the second photodiode
-------------------------------

``npdbias`` began as the mirror image of ``pdbias``: an NMOS pair of
18u/2u units on a 2 uA tail, its end dummies on ``tail``, 11 units in the
output sink and the same 5.4 pF CC and 93 kOhm RZ.

Light load at the cold corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

That first cut kept only 29.9 degrees at ss with a 0.5 pF photodiode
without wiring at 200 nA, crossing at 22.8 MHz, and with the drawn cell
the loop gain came back over unity near 10 MHz, so the loop bench read no
margin at all.

Cause: the cold NMOS pair has a high gm, and with the zero of RZ far under
the crossing the loop gain at light load sits 2 dB to 6 dB above unity from
1 MHz to 20 MHz, so the crossing lands on the poles near 20 MHz. The gate
capacitance of the end dummies on ``tail`` alone took the margin from 74
to 30 degrees.

Fix: the dummies of the pair go to ``vss`` and the tail is halved to 1 uA.

Overshoot with an off-chip photodiode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With those changes the step at 1 pF with 5 pF of wiring still overshot by
15.2 % to 20.2 %.

Cause: the gate load at ``inp`` is smaller than at ``in`` (about 0.42 pF
against 0.6 pF), so the photodiode, bootstrapped in part by a follower near
the input pole, damps the input node less than in the first channel. Ideal
one-pole followers on a scratch copy of the bench gave 19 % to 26 % from
0.5 MHz to 4 MHz, 13.8 % at 8 MHz and 7 % at 0.1 MHz, the last with 3.8 us
of settling.

These were tried and dropped:

* RZ of 46 kOhm: 47 degrees (ff, 2 pF with 5 pF, 200 nA) and 23 %.
* A faster follower, with a smaller CC or a 4 uA tail: 25 % to 31 %.
* A pair degenerated by one rppd unit each: the spread of gm over the
  corners went, but ff still overshot by 16 %, and a larger RZ then lifted
  the loop gain back over unity above the crossing.
* A faster mirror load of 4u/1.5u units: 31 degrees at ss with light load.
* CC of 55 um or 80 um: 14.4 % either way, with 2.40 us or 2.53 us of
  settling, so 60 um stays.

Fix: the sink grows to 15 units (7.5 uA), so PO keeps 5.5 uA at 2 uA and
the output pole stays clear with 5 pF on ``pdb``, and the pair grows to
24u/3u, whose gate load damps ``inp``. ``npdbias`` then draws 9.5 uA, over
the 7 uA of the plan, and the pair at zero bias 22.8 uA against 24 uA. These
figures come from ``signoff sim`` of the benches of
``signoff/danmir2_zb.toml`` with ``npdbias`` on its schematic and the other
leaves extracted, and from scratch scripts that were not kept. With the
drawn cell, ``signoff run signoff/danmir2_zb.toml`` gives 8.1 % (ss) to
12.7 % (ff) at 1 pF with 5 pF, at least 62.5 degrees over the load range,
and 2.73 us for ``settling_zb_p`` at ss_hot, the row closest to its limit.

Dummies that the shared layout could not draw
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pair procedure of ``layout/zb_return.tcl`` always tied the end dummies
to the tail, as ``pdbias`` has them, so the dummies on ``vss`` of the second
cut could not be drawn without a copy of the procedure.

Fix: the procedure takes the rail of the dummies as an argument, and an
NMOS pair joins them to its substrate ring. ``pdbias`` keeps its default and
came out with the same GDS.

One layout procedure for each complementary pair
------------------------------------------------

``layout/pdrccm.tcl`` began as a copy of ``layout/drccm.tcl`` with the
device types exchanged, so a fix to one could miss the other. Both now call
``rmirror::draw`` in ``layout/regulated_mirror.tcl`` with the device type,
unit sizes, ring, net names and the nets of each column as arguments, the
way ``pdbias`` and ``npdbias`` share ``layout/zb_return.tcl``. The planted
faults of both cells stay slips in one cell, made through its own argument
list.

The first build stopped in Magic with ``wrong # args`` from ``danmir::mos``:
an option named ``unit`` was overwritten by a loop variable of the same
name. The options became ``unit_size`` and ``small_size``.

The GDS of ``drccm``, ``pdrccm``, ``danmir`` and ``danmir2`` written before
the change was kept and compared with the GDS after it by a KLayout XOR of
every layer in every cell (and of the flattened top cell), with the labels,
bounding boxes and instances compared as well, once, from a scratch script
that was not kept:

.. code-block:: console

   $ $PYTHON_EXE xor.py before/drccm.gds build/layout/drccm.gds
   3 cells, 15 layers, 0 differences
   $ $PYTHON_EXE xor.py before/pdrccm.gds build/layout/pdrccm.gds
   3 cells, 16 layers, 0 differences
   $ $PYTHON_EXE xor.py before/danmir.gds build/layout/danmir.gds
   12 cells, 17 layers, 0 differences
   $ $PYTHON_EXE xor.py before/danmir2.gds build/layout/danmir2.gds
   21 cells, 17 layers, 0 differences

The same script reported the 20 moved via2 cuts of the planted fault of
``drccm`` and the moved via of that of ``pdrccm``, so it does see a change.
The move of ``pdbias`` onto ``layout/zb_return.tcl`` was checked the same
way, with 0 differences on every layer.
