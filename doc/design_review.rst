Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only
the specification and the plan. They worked concrete cases by hand from the
kit's model files and ran no simulation. A second reading of the plan later
added the case on the regulator ratio (row 9). The table keeps each finding,
how serious it was, what we changed, and the test or run that now covers it.
Where a run names the extracted core, ``drccm`` and ``pmirror`` are
simulated from their extracted layouts and ``ibias`` and ``bias`` from their
schematics. Every other run is on the schematic (xschem leaves, estimated wire
loads).

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Matching and bandwidth did not fit together. A single-unit N1 needs
       54 um2 units to reach the gain sigma, which puts about 2.6 pF on
       ``in`` and the input pole near 600 kHz at ss_hot, under 700 kHz.
     - serious
     - N1 is four N2 units in series-parallel: the W/L of one unit at four
       times its area, so the stage 1 sigma goes with sqrt(1/4 + 1/10).
       Units are 6u/3u (18 um2).
     - ``gain`` (30 mismatch samples at every corner) and ``ac`` (every
       corner) in ``signoff run signoff/danmir.toml``, on the extracted
       core. At tt the gain is 94.9 to 104.6 as mean -3 and +3 sigma, and
       the bandwidth is 1302 kHz with 1.67 pF on ``in``. The worst corners
       give 94.5 to 105.6 (ff_cold) and 1113 kHz (ss_hot).
   * - 2
     - The gain was referred to the pin current, so the 100 MOhm shunt of
       the photodiode fell out of it. At 20 nA the shunt takes 15 % to 40 %
       of the photodiode current, and about 0.7 % at 1 uA.
     - serious
     - ``ai`` is referred to the photodiode current and holds the binding
       gain row. ``ai_pin`` is the mirror's own ratio and holds the
       function rows over 20 nA to 2 uA. The 20 nA photodiode-referred gain
       is reported as it is.
     - ``gain`` prints both (tt: 100.09 and 100.75), ``transfer`` prints
       both at every level (tt at 20 nA: 76.9 and 100.1).
   * - 3
     - A dead or wrong output could pass the settling row. A flat output
       never leaves its band, and a clean settle to 70 % of the right value
       looks settled.
     - serious
     - The settling measurement prints no figure unless the final value is
       92 to 108 times the photodiode current and the output has left its
       pre-step band. ``step`` and ``startup`` also print the final gain.
     - ``tests/test_meas_settling.py`` (flat trace, 70 % trace, gains of
       91.5 and 108.5, a trace still moving, garbled and missing input),
       ``step`` and ``startup`` at every corner.
   * - 4
     - The first ``transfer`` level could not settle. From power-up, 20 nA
       charges about 2 pF on ``in`` against the shunt, and N1 conducts only
       after 70 us to 120 us at ss, past a 100 us level.
     - serious
     - The levels fall (2 uA, 1 uA, 200 nA, 20 nA), 20 nA lasts 200 us, and
       each figure is the mean over the last 10 us of its level.
     - ``transfer`` at ss, recorded in ``records/transfer-ss.txt``: the
       20 nA level reads ``ai_pin`` 100.4 and moves by 0 % between
       370 us to 380 us and 390 us to 400 us.
   * - 5
     - The loop bench could not break ``reg`` and ``g4``, because
       ``danmir`` joins them and has five pins only.
     - minor
     - ``danmir_core`` brings ``reg`` and ``g4`` out, ``danmir`` joins
       them, and only ``loop`` uses ``danmir_core``, with Tian's probe in
       the joint.
     - ``loop`` at 20 nA, 200 nA, 1 uA and 2 uA at every corner. The lowest
       margin is 67.0 degrees on the extracted core (ff_cold, 2 uA), 69.8
       degrees on the schematic. At tt and 20 nA and 1 uA the
       probe agrees within 0.5 degrees with a separate break-and-terminate
       run (a replica core loading ``reg``), run once outside CI and not kept.
   * - 6
     - ``cf-sweep`` had no interior minimum when N3 and N5 both scaled
       with 1 + wN, because N3 then always runs at the density of N1.
     - minor
     - wN sets N5 only, and N3 is two fixed units. The sweep runs at 20 nA,
       1 uA and 2 uA.
     - ``make cf-sweep CORNER=tt``, recorded in
       ``records/cf-sweep-tt.txt``.
   * - 7
     - The THD budget missed the input pole, whose time constant changes
       about ninefold over the sine, so the current lost into Cin gives
       -47 dB to -50 dB, not the -60 dB of the shunt.
     - minor
     - THD is budgeted from the input pole. The model (not built yet) will
       evaluate its pole at the instantaneous current.
     - ``thd`` at every corner: -48.6 dB at tt, -47.2 dB at ss. The model
       spectra are pending with the model.
   * - 8
     - Impact ionisation in N4 at 3.6 V, 105 C and 20 nA adds about 0.4 %
       of its current.
     - minor
     - Carried in the mean budget, and the ff corner is at 3.6 V and
       105 C.
     - ``gain`` and ``transfer`` (``function`` row) at ff.
   * - 9
     - ``cf-sweep`` picked its lowest wN. Epsilon taken against 10 Iin
       contains the fixed error of the series N1 against single N2 units,
       which stays when VDS of N2 equals VDS of N1. CF then falls towards
       wN = 0, and N3 would run at half the density of N1, so VGS of N3
       would miss VDS of N1.
     - minor
     - Epsilon is taken against the stage 1 ratio of the same N1 and N2
       with the cascode node held at V(in), so the construction error
       drops out. With the epsilon against 10 Iin, the tt sweep would pick
       wN = 0. With the fix it picks wN = 0.75, which rounds to two N5
       units (wN = 1).
     - ``test_construction_error_does_not_pull_to_the_lowest_wn`` in
       ``tests/test_meas_epsilon.py``, and the ``regulation`` row of
       ``signoff/danmir.toml``: V(y) - V(in) within 10 mV at 1 uA at every
       corner (1.5 mV to 7.6 mV on the schematic). With one N5 unit
       (wN = 0) it reads -35 mV to -40 mV.
