Design notes
============

Each failure we met on the way to the first cut, with its cause and fix.
Every figure here is from the schematic (leaves with estimated wire loads).
Where no bench is named, it comes from a scratch operating-point or .ac deck
around the same netlists, run once outside CI and not kept.

Imin 25 times too large
-----------------------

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
------------------------------------

The first operating-point deck drove ``Ipd`` from the pin to ground, so it
pulled current out of ``in``. V(in) went to -0.6 V and the output carried
only the standing currents.

Cause: an ngspice current source pushes its current out of its second node.
The photodiode must source current into ``in``.

Fix: every bench writes ``Ipd 0 pd ...``, from ground into the photodiode
node. ``ai_pin`` is taken as ``i(Vout) / i(Vpin)`` with ``Vpin`` from ``pd``
to ``in``, so both currents are positive in normal operation.

cf-sweep pulled to the lowest wN
--------------------------------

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
-----------------------------------------

Breaking the loop between ``reg`` and ``g4`` with nothing on the open
``reg`` node gave a unity-gain frequency of 7.3 MHz and 58.5 degrees at tt
and 20 nA, against 1.24 MHz and 83.5 degrees with Tian's probe.

Cause: the ten N4 gates are most of the capacitance of the dominant node.
An open break takes that load off ``reg``.

Fix: ``loop`` uses Tian's probe in the joint, which keeps both sides loaded.
A break terminated in a second, identical core agrees within 0.5 degrees.

Open observations
-----------------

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
