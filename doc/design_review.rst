Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only
the specification and the plan. They worked concrete cases by hand from the
kit's model files and ran no simulation. A second reading of the plan later
added the case on the regulator ratio (row 9), a review of the plan for
the whole IP drawn and the complementary channel added rows 10 to 13, and a
review of the zero-bias return added rows 14 to 16, and a review of its
load range and of the pair at zero bias rows 17 and 18. The
table keeps each finding, how serious it was, what we changed, and the test
or run that now covers it. Where a run names the extracted IP, every leaf
(``drccm``, ``pmirror``, ``ibias`` and ``bias``) is simulated from its
extracted layout, with the track loads between the leaves from
``netlist/wires.spice``. The runs of ``signoff/danmir2.toml`` hold all
seven leaves of ``danmir2`` the same way, with the track loads of the
assembled ``danmir2`` from ``netlist/wires2.spice``, and those of
``signoff/danmir_zb.toml`` the leaves of ``danmir`` and ``pdbias`` from
their extracted layouts.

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
       IP. At tt the gain is 94.9 to 104.6 as mean -3 and +3 sigma, and
       the bandwidth is 1302 kHz with 1.67 pF on ``in``. The worst corners
       give 94.5 to 105.6 (ff_cold) and 1112 kHz (ss_hot).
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
       margin is 66.7 degrees on the extracted IP (ff_cold, 2 uA), 69.8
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
     - THD is budgeted from the input pole. The model evaluates its pole
       at the instantaneous current.
     - ``thd`` at every corner on the extracted IP: -48.6 dB at tt,
       -47.2 dB at ss. The model's long spectra (``make long-thd``) give
       -49.1 dB at tt and -47.5 dB at ss for the same sine
       (``records/long-thd-tt.txt`` and ``records/long-thd-ss.txt``).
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
       corner (1.5 mV to 7.6 mV on the extracted IP). With one N5 unit
       (wN = 0) it reads -35 mV to -40 mV on the schematic.
   * - 10
     - The bench photodiode at ``inp`` was returned to vss. ``inp`` sits at
       vdd - VSG(M1), 2.0 V to 3.0 V, so its shunt added 20 nA to 30 nA to
       the current of M1: the mean of ``gain_p`` moved by about +3 % at
       ff, ``common_mode`` took about -3.5 uA of offset, and with ``inp``
       idle ``outn`` sank 2 uA to 3 uA.
     - serious
     - The bench photodiode at ``inp`` is the mirror of the one at ``in``,
       returned to vdd, so its shunt sees VSG(M1) and takes current from
       the pin as the first one does. The README and the datasheet state
       what a photodiode reverse-biased to vss adds at ``outn``.
     - ``signoff run signoff/danmir2.toml``: ``gain_p`` prints V(inp) (2.11 V
       at ss to 2.96 V at ff) and the shunt current (6.4 nA to 8.9 nA at
       1 uA). ``common_mode`` is -6.3 uA to 9.2 uA as mean -3 and +3 sigma
       at ff_cold, its worst corner, and ``function_p`` reads 99.37 to
       99.92 at every level and corner.
   * - 11
     - NMOS output units of ``nmirror`` sized like the P units of
       ``pmirror`` (40 um2, W/L 10) give a stage 2 sigma of about 1.6 %,
       since NMOS threshold mismatch is 1.56 times the PMOS figure and its
       gm/I higher. The channel sigma of 2.2 % would take 6.6 % at 3 sigma
       before any mean error.
     - serious
     - Q units of 39u/2.6u (100 um2, W/L 15), M units of 6u/2u (12 um2),
       and the ``xp`` pole of Q1 and ten Q2 units kept well above the input
       pole.
     - ``stage2_sigma_p`` in ``signoff run signoff/danmir2.toml``: the
       ``nmirror`` ratio alone has a sigma of 0.95 % at ss (30 samples).
       ``gain_p`` is 94.9 to 104.0 as mean -3 and +3 sigma at ff_cold, its
       worst corner, and ``bandwidth_p`` is at least 956 kHz (ss_hot).
   * - 12
     - The order of work could break what was signed off. Drawing ``bias``
       and assembling a five-pin ``danmir``, then giving ``bias`` new ports
       and ``danmir`` two more pins for the complementary channel, would
       fail LVS of ``bias`` and of the whole IP, break the instance of
       ``bias`` in the main configuration, put every row back on the
       schematic and stop the planted faults from applying.
     - serious
     - ``bias`` keeps its five ports and ``danmir`` its five pins. The
       complementary channel is a second IP, ``danmir2``, which takes only
       ``vcp`` from ``bias`` and has a configuration of its own,
       ``signoff/danmir2.toml``, which ends in ``SIGNOFF PASS``. The drawn
       ``danmir2`` places the drawn ``danmir`` as it is and taps its
       ``vcp`` track (``signoff/danmir2_top.toml``, DRC and LVS of the
       whole ``danmir2``).
     - ``signoff run`` on ``signoff/bias.toml`` (DRC, LVS, extraction and
       Imin of 3.5 nA to 6.8 nA at ss to ff), on ``signoff/danmir_top.toml``
       (DRC and LVS of the whole IP, settling of the extracted IP after the
       0.1 to 1 uA step, 0.61 us to 0.83 us at ff_cold to ss_hot) and on
       ``signoff/danmir.toml``, whose notes name no cell simulated from its
       SPICE netlist and no row met only on the schematic.
   * - 13
     - Drawing ``ibias`` hollowed the planted fault ``ibias_output_ratio``.
       The patch edited only the schematic, while the main configuration
       simulates the extraction of the unpatched layout, so the regulation
       row stayed near 4 mV, or the run stopped on an LVS mismatch, a check
       that cannot run.
     - serious
     - A fault in a drawn cell edits its layout script and its schematic
       together and builds both (``make netlists layout``). The fault now
       wires the end dummy of ``ibias`` in parallel with PC, with PC at
       8u in the schematic to match, so LVS passes and the output mirror
       has twice the W/L of its diode.
     - The faults item of ``signoff run signoff/danmir.toml``: the
       regulation row reads 45 mV to 64 mV with the fault, against 1.5 mV
       to 7.6 mV without it.
   * - 14
     - A single-stage follower sources the photodiode current only by
       unbalancing its pair, so V(in) - V(pdb) is Ipd/Gm, about 40 mV at
       2 uA, against an offset row of +-10 mV, and it sources no more than
       its tail.
     - serious
     - ``pdbias`` has two stages: the PMOS pair into an NMOS mirror, then an
       NMOS stage under a cascoded 5.5 uA PMOS source, Miller-compensated.
       Its DC loop gain is 79 dB to 91 dB.
     - ``offset_zb`` in ``signoff run signoff/danmir_zb.toml``: -5.3 mV to
       6.1 mV as mean -3 and +3 sigma at its worst corner (ff, 20 nA), and
       the nominal offset moves by under 0.3 mV between 20 nA and 2 uA.
       ``pdbias_offset`` of ``signoff/pdbias.toml``: 0.05 mV to 0.10 mV
       while sourcing 2 uA.
   * - 15
     - The phase margin of the follower could not be shown: a cell with no
       inverting input leaves no joint for a probe, and a break between
       ``pdb`` and the inverting input leaves the path through the
       photodiode capacitance closed as a positive loop.
     - serious
     - ``pdbias`` brings its inverting input out as ``fb``, joined to
       ``pdb`` at the photodiode. Tian's probe sits between ``pdb`` and that
       joint, where every loop passes.
     - ``phase_margin_zb`` (``loop_zb``) at 20 nA, 200 nA, 1 uA and 2 uA:
       at least 91.1 degrees (ff, 20 nA), with a DC loop gain of 79 dB or
       more, and ``peaking_zb`` at most 0.43 dB (ff, 200 nA); over the load
       range of row 17, ``phase_margin_zb_load``.
   * - 16
     - The budget of the buffer did not add up: 7.5 uA of quiescent current
       rather than 6 uA, and a Gm that a 3 uA tail cannot reach.
     - minor
     - The tail is 2 uA, and the output stage takes 5.5 uA so that it
       keeps its gm at 2 uA with 5 pF on ``pdb`` (row 17); ``pdbias`` draws
       about 9 uA. The bandwidth comes from the pair's gm over CC.
     - ``quiescent_zb``: 11.07 uA at tt for ``danmir`` and ``pdbias``
       together, both references included, under 12 uA; ``bandwidth_zb``:
       at least 1751 kHz (ff).
   * - 17
     - Peaking and overshoot limits at a 2 pF photodiode cannot be met by
       any follower. With a follower of bandwidth wf, ``in`` sees
       gm1 + s Cg + s Cpd s/(s + wf), whose damping has a floor of
       sqrt(Cg/Ct), 0.48 at 2 pF with Cg about 0.6 pF: about 1.5 dB to 2 dB
       of peaking and about 20 % overshoot for any wf from about 0.14 to
       1.95 times gm1/Cg. The ``pdbias`` drawn then, with a 0.49 pF CC,
       also rang with 5 pF of wiring on the joint: 6.4 degrees of phase
       margin at ff with a 2 pF photodiode and 2 uA.
     - serious
     - Peaking (at most 1 dB) and overshoot (at most 15 %) are held at
       0.5 pF and 1 pF, each with 0 and 5 pF of wiring, and the phase
       margin also at 2 pF; the 2 pF peaking and overshoot are printed with
       no limit. ``pdbias`` became a slow follower: CC of 5.4 pF, so it
       crosses at about 1.7 MHz, and an output source of 5.5 uA.
     - ``phase_margin_zb_load``: at least 55.7 degrees (ss, 0.5 pF without
       wiring, 1 uA); ``peaking_zb_load``: at most 0.51 dB (ff, 1 pF with
       5 pF, 200 nA); ``settling_zb_load``: 1.96 us (ss_hot) and
       ``overshoot_zb_load``: 13.3 % (ff), at 1 pF with 5 pF; printed at
       2 pF: 1.15 dB peaking (ff) and 11.7 % to 19.7 % overshoot; all in
       ``signoff run signoff/danmir_zb.toml``. For ``npdbias`` the same
       rows of ``signoff run signoff/danmir2_zb.toml``: at least 62.5
       degrees, at most 0.67 dB, 2.68 us and 12.7 % (ff).
   * - 18
     - The joined current of the pair at zero bias cannot hold +-10 % of one
       output at 20 nA on matching alone. In weak inversion gm/I is about
       38 /V at -40 C, so the sigma of each channel at 20 nA is two to
       three times its figure at 1 uA, and the joined 3 sigma comes to
       about 16 % of one output.
     - serious
     - ``common_mode_zb`` holds mean +-3 sigma of 30 samples at 1 uA only
       (+-10 uA, as ``common_mode``). ``common_mode_zb_low`` holds the
       nominal joined current at 20 nA within +-3 % of one output
       (+-60 nA), and the 30-sample spread there is printed with no limit
       and stated in the datasheet.
     - ``common_mode_zb``: -6.5 uA to 9.1 uA (ff_cold);
       ``common_mode_zb_low``: 2.2 nA to 30.9 nA (ss); the printed spread
       ``common_mode_zb_low_spread``: -347 nA to 371 nA, about 18 % of one
       output; all in ``signoff run signoff/danmir2_zb.toml``, every leaf
       extracted.
