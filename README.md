# Danmir

Danmir is a current-mode photodiode amplifier for the optical-power-monitor
channel of an optical-link transceiver, in IHP SG13G2. It sinks the monitor
photodiode current (20 nA to 2 uA) at `in` and sources 100 times that current
at `out`, from a 3.0 V to 3.6 V rail over -40 C to 105 C. The gain is split
into two mirrors of 1:10. The first is a dynamically regulated cascode current
mirror (DRCCM), whose regulator N3 holds the drain of the output array N2 at
the VDS of the input device N1, so channel-length modulation drops out of the
ratio. The second is a wide-swing PMOS cascode mirror that sources the
output. One 1:100 array would load the photodiode node with too much gate
capacitance, which is why the gain is split.

```
            vdd ----------+----------------+-------------------+
                          |                |                   |
                     +----+----+      +----+----+         +----+----+
   iref ------------>|  bias   |-vcp->|  ibias  |--vcp--->| pmirror |---> out
                     +----+----+      +----+----+         | P1..P4  |  100*Iin
                          | imin     sense |  | reg       +----+----+
                          +----------------+  |                | x (10*Iin)
   photodiode        +-----------------------------------------+---+
   Iin ---> in ----->|  drccm   N1 (2x2) : N2 (10), N4 cascode        |
                     |          N3 regulator, N5 dynamic bias sense    |
                     +-------------------------------------------------+
```

| Pin | Use |
|---|---|
| `in` | sinks the photodiode current (photodiode returned to `vss`, as in every bench outside the zero-bias connection), sits at the VGS of N1 (0.33 V at ff and 20 nA to 0.81 V at ss and 2 uA) |
| `out` | sources 100 times the pin current (the benches hold it at 1.0 V through 2 kOhm, so 1.0 V to 1.4 V) |
| `iref` | sinks the 1 uA reference current |
| `vdd`, `vss` | 3.0 V to 3.6 V, ground |

While vdd ramps up from 0 V, a load returned to a live rail holds `out` above
vdd. The drain junctions of P4 then conduct into the NWell, and current flows
into `out`. With the bench load (1.0 V through 2 kOhm) the peak is 156 uA at
tt, 130 uA at ss, 174 uA at ss_hot, 172 uA at ff_cold and 212 uA at ff
(`out_backflow_ua` of the `startup` bench in `signoff run
signoff/danmir.toml`, extracted IP). It stops once vdd has risen to within a
junction drop of the output voltage. A system that powers the load before vdd
must allow for it.

## Results

Every leaf, `drccm`, `pmirror`, `ibias` and `bias`, is drawn and extracted
(capacitance only), and every bench simulates the extracted netlists. The
tracks that join the leaves in the assembled IP add their capacitance
through `netlist/wires.spice`, read from the extraction of the whole IP by
`make wires`. Every figure below comes from `signoff run signoff/danmir.toml`
(five corners: tt 3.3 V 27 C, ss 3.0 V -40 C, ss_hot 3.0 V 105 C, ff 3.6 V
105 C, ff_cold 3.6 V -40 C), marked "extracted" for the transistors of the
drawn IP. The table is the one of the datasheet, `doc/datasheet.md`, which
also holds the model's figures beside the transistors' at every corner and
the main curves.

<!-- results: written by make datasheet -->
<!-- Written by make datasheet from scripts/datasheet.py. Edit the script, not this table. -->

The run of `signoff run signoff/danmir.toml` in `build/signoff/danmir` ended in `SIGNOFF PASS`.

| Row | Limit | Typical (tt) | Worst (where) | Unit | View | Bench | Status |
|---|---|---|---|---|---|---|---|
| `gain`: output over photodiode current at 1 uA, untrimmed, mean +-3 sigma of 30 mismatch samples | 92 to 108 | 94.93 to 104.6 | 105.6 (ff_cold, 3sigma of 30 samples) | A/A | extracted | `gain` | met |
| `bandwidth`: -3 dB bandwidth at 1 uA with the 1 pF photodiode | >= 700 | 1302 | 1112 (ss_hot) | kHz | extracted | `ac` | met |
| `thd`: THD for 1 uA plus a 0.8 uA peak sine at 10 kHz | <= -40 | -48.55 | -47.18 (ss) | dB | extracted | `thd` | met |
| `noise`: input-referred noise over 1 kHz to 1 MHz, from .noise | <= 2.5 | 0.4824 | 0.5076 (ff) | nA rms | extracted | `noise` | met |
| `phase_margin`: phase margin of the regulation loop from 20 nA to 2 uA | >= 45 | 68.91 to 82.26 | 66.66 (ff_cold iin=2u) | deg | extracted | `loop` | met |
| `settling`: output settled to 1 % after a 0.1 to 1 uA input step | <= 3 | 0.6987 | 0.8288 (ss_hot) | us | extracted | `step` | met |
| `startup`: output within 1 % of its final value after a step from zero input to 1 uA | <= 10 | 1.426 | 1.493 (ss) | us | extracted | `startup` | met |
| `quiescent`: supply current at zero input, reference current included | <= 12, tt only | 2.053 | 2.053 (tt) | uA | extracted | `startup` | met |
| `model_agreement`: absolute difference between the gain of the model and that of the extracted transistors at 1 uA | <= 0.3 | 0.0001393 | 0.0001908 (ss) | dB | model | `model` | met |
| `function_tt`: whole circuit from power-up, output over pin current at 2 uA, 1 uA, 200 nA and 20 nA, typical corner | 92 to 108, tt only | 100.1 to 101.2 | 101.2 (tt) | A/A | extracted | `transfer` | met |
| `function`: whole circuit from power-up, output over pin current at 2 uA, 1 uA, 200 nA and 20 nA, every corner | 92 to 108 | 100.1 to 101.2 | 102.6 (ss) | A/A | extracted | `transfer` | met |
| `gain_range`: output over photodiode current within 3 % from 20 nA to 2 uA at typical (stretch) | 97 to 103, tt only | 76.85 to 100.1 | 76.85 (tt) | A/A | extracted | `transfer` | missed |
| `thd_typical`: THD at typical (stretch) | <= -46, tt only | -48.55 | -48.55 (tt) | dB | extracted | `thd` | met |
| `area_drccm`: drawn area of the regulated NMOS mirror (stretch) | reported |  | 1712 (the bounding box of drccm) | um2 | drawn layout | layout | measured |
| `area_pmirror`: drawn area of the PMOS output mirror (stretch) | reported |  | 2240 (the bounding box of pmirror) | um2 | drawn layout | layout | measured |
| `regulation`: V(y) - V(in) at 1 uA: VGS of N3 against VDS of N1 at the built wN (own row) | -10 to 10 | 4.375 | 7.613 (ff) | mV | extracted | `gain` | met |
| `model_gain`: gain of danmir_model at 1 uA, fitted from the corner's transistor runs (own row) | 92 to 108 | 100.1 | 100.5 (ss) | A/A | model | `model` | met |

<!-- end of results -->

At tt the single run gives `ai` = 100.09 and `ai_pin` = 100.75 at 1 uA
(`gain`). The photodiode-referred gain at 20 nA is 76.9 at tt (`transfer`),
because the 100 MOhm shunt of the photodiode takes about a quarter of the
current at V(in) = 0.47 V. No diode-input mirror avoids that, so the function
rows hold `ai_pin`, and the stretch row on `ai` from 20 nA to 2 uA is missed
at 20 nA. This stretch row stays in `signoff/pending` with its figure. The
input capacitance is 1.67 pF at tt, photodiode included (`cin_pf` of `ac`).
The regulator ratio is wN = 1, two N5 units, from `make cf-sweep CORNER=tt`
(`records/cf-sweep-tt.txt`, run on the schematic).

## danmir2, the complementary channel

`danmir2` is a second IP for a pair of photodiodes: `danmir` as it is, with a
second channel beside it that is its mirror image. `inp` sources the current
of the second photodiode, and `outn` sinks 100 times that current. With the
two outputs joined, the load carries 100 (I(in) - I(inp)), so a monitor
photodiode at `in` and a blind or reference photodiode at `inp` cancel their
common part. Either channel also works alone, with its own load.

The second channel repeats the first with the device types exchanged.
`pdrccm` is the regulated PMOS mirror of 1:10: M1 is four units of 6u/2u in
series-parallel, M2 is ten units around it, M4 cascodes M2, and the regulator
M3 holds the drain of M2 (node yp) at the VSD of M1. `nmirror` is a
wide-swing NMOS cascode mirror of 1:10 with units of 39u/2.6u (100 um2), as
large as they are because an NMOS of the same W/L as a `pmirror` unit would
have 1.56 times its threshold mismatch and more gm/I. `nibias` copies PB1 of
`bias` twice: once into the diode NV that makes the cascode bias `vcn`, and
once into a W/L 6 diode whose 1/200 copy sinks the standing current Iminp
from `regp`. Its cascoded NMOS mirror turns the current of M5 on `sensep`
into the regulator bias. The channels share only `vcp` and the supplies.

```
   vdd --+--------------------+--------------------------+
         |                    |                          |
   inp <-+ pdrccm  M1 (2x2) : M2 (10), M4 cascode        |
 (Ip out)|         M3 regulator, M5 sense                |
         +---- xp (10 Ip) ----+--------------+           |
               regp, g4p      | sensep       |      +----+----+
                 |         +--+---------+    +----->| nmirror |---> outn
                 +---------+  nibias    |-- vcn --->| Q1..Q4  |  sinks 100 Ip
                           | (from vcp) |           +---------+
                           +------------+
```

| Pin | Use |
|---|---|
| `in`, `out`, `iref`, `vdd`, `vss` | as in `danmir` |
| `inp` | sources the second photodiode current, and sits at the VSG of M1 under `vdd` (2.11 V at ss to 2.96 V at ff, at 1 uA) |
| `outn` | sinks 100 times the pin current (the benches hold it at 1.0 V through 2 kOhm, so 0.55 V to 1.0 V) |

The benches return the second photodiode to `vdd`, the mirror of the first,
so that its 100 MOhm shunt takes current from the pin as the first one does
(6.4 nA to 8.9 nA at 1 uA, `ishunt_na` of `gain_p`). A photodiode at `inp`
that is reverse-biased to `vss` instead adds V(inp)/100 MOhm to the current
out of `inp`, 21 nA to 30 nA, so `outn` sinks 2.1 uA to 3.0 uA more, and the
joined output of a pair with equal light reads that much below zero.

The regulator ratio is wN = 1, two M5 units, from `make cf-sweep CELL=pdrccm
CORNER=tt` (`records/cf-sweep-pdrccm-tt.txt`, run on the schematic). Every
leaf is drawn, and every figure below comes from `signoff run
signoff/danmir2.toml` with all seven leaves from their extracted layouts and
the capacitance of the tracks of the assembled `danmir2` from
`netlist/wires2.spice` (`make wires`). All rows of `signoff/danmir2.toml` are
the project's own, at the five corners of `danmir`. The benches of the second channel hold `in` at
1 uA, as in use, except `startup_p`, which starts with both inputs at zero.

<!-- results of danmir2: written by make datasheet -->
<!-- Written by make datasheet from scripts/datasheet.py. Edit the script, not this table. -->

The run of `signoff run signoff/danmir2.toml` in `build/signoff/danmir2` ended in `SIGNOFF PASS`.

| Row | Limit | Typical (tt) | Worst (where) | Unit | View | Bench | Status |
|---|---|---|---|---|---|---|---|
| `gain_p`: outn over the photodiode current at inp, 1 uA, mean +-3 sigma of 30 mismatch samples (own row) | 92 to 108 | 95.39 to 103.2 | 94.89 (ff_cold, 3sigma of 30 samples) | A/A | extracted | `gain_p` | met |
| `regulation_p`: V(yp) - V(inp) at 1 uA: VSG of M3 against VSD of M1 at the built wN (own row) | -10 to 10 | -0.9172 | -1.832 (ff) | mV | extracted | `gain_p` | met |
| `bandwidth_p`: -3 dB bandwidth of the second channel at 1 uA with the 1 pF photodiode (own row) | >= 700 | 1143 | 956.2 (ss_hot) | kHz | extracted | `ac_p` | met |
| `noise_p`: input-referred noise of the second channel over 1 kHz to 1 MHz, from .noise (own row) | <= 2.5 | 0.4691 | 0.4930 (ff) | nA rms | extracted | `noise_p` | met |
| `thd_p`: THD of the second channel for 1 uA plus a 0.8 uA peak sine at 10 kHz (own row) | <= -40 | -48.24 | -46.50 (ss_hot) | dB | extracted | `thd_p` | met |
| `phase_margin_p`: phase margin of the pdrccm regulation loop from 20 nA to 2 uA (own row) | >= 45 | 73.33 to 79.93 | 71.40 (ff_cold iin=2u) | deg | extracted | `loop_p` | met |
| `settling_p`: outn settled to 1 % after a 0.1 to 1 uA step at inp (own row) | <= 3 | 0.7879 | 0.9537 (ss_hot) | us | extracted | `step_p` | met |
| `startup_p`: outn within 1 % of its final value after a step from zero input to 1 uA at inp (own row) | <= 10 | 1.603 | 1.688 (ss_hot) | us | extracted | `startup_p` | met |
| `function_p`: second channel from power-up, outn over pin current at 2 uA, 1 uA, 200 nA and 20 nA (own row) | 92 to 108 | 99.46 to 99.48 | 99.37 (ff) | A/A | extracted | `transfer_p` | met |
| `difference`: outputs joined: their current over I(in) - I(inp) for 1.5 and 0.5 uA, and the reverse (own row) | 92 to 108 | 98.48 to 101.0 | 98.16 (ss) | A/A | extracted | `difference` | met |
| `common_mode`: outputs joined, 1 uA at both inputs: their current, mean +-3 sigma of 30 mismatch samples (own row) | -10 to 10 | -5.549 to 7.838 | 9.202 (ff_cold, 3sigma of 30 samples) | uA | extracted | `common_mode` | met |
| `crosstalk`: largest deviation of either output at 1 uA, settled or peak, when the other input steps from 0 to 2 uA, both channels fed through 10 Ohm (own row) | <= 1 | 0.001168 to 0.4597 | 0.5394 (ff_cold) | % | extracted | `crosstalk` | met |
| `quiescent_2`: supply current of danmir2 with both inputs at zero, reference current included (own row) | <= 12, tt only | 4.101 | 4.101 (tt) | uA | extracted | `startup_p` | met |
| `stage2_sigma_p`: sigma over mean of the nmirror ratio at 10 uA, 30 mismatch samples (own row) | <= 0.012, ss only |  | 0.009475 (ss, sigma/mean of 30 samples) |  | extracted | `nmirror_ratio` | met |

<!-- end of results of danmir2 -->

The stage 2 ratio of `nmirror` alone has a sigma of 0.95 % at ss over 30
samples (`stage2_sigma_p`), and the saturation margins of Q2 and Q4 at 2 uA,
where `outn` sits lowest, are at least 34 mV (ff) and 99 mV (ss_hot, with
the wcs load), from `q2_margin_mv` and `q4_margin_mv` of `transfer_p`. The
crosstalk bench feeds `danmir2` through 10 Ohm from the supply source, shared
by both channels. The second photodiode returns to the IP's `vdd` pin behind
it, the mirror of the first on `vss`, and the reference current comes from
the supply source. One output is held at 1 uA while the other input
steps from 0 to 2 uA, and the figure is the larger of the settled change
(averaged over 5 us before and after the step) and the peak deviation after
the edge, in percent of the quiet output. The settled change stays under
0.0001 %, so the peak sets the figure, from `in` to `outn`: 0.46 % at tt,
0.51 % at ss, 0.41 % at ss_hot, 0.42 % at ff and 0.54 % at ff_cold, and at
most 0.0014 % the other way (`signoff run signoff/danmir2.toml`, every leaf
extracted). Most of the peak comes through the shared gate voltage `vcp`
during the edge, since a scratch run with an ideal supply, not kept, read
0.37 % to 0.49 %.

Before the leaves of the second channel were drawn, the same configuration
ran with `pdrccm`, `nmirror` and `nibias` from their schematics and estimated
wire loads. The figures moved little: the worst `gain_p` went from 94.3 to
94.9 as mean -3 sigma (ff_cold), the worst bandwidth from 946 kHz to 956 kHz
(ss_hot), the lowest phase margin from 75.3 to 71.4 degrees (ff_cold, 2 uA),
and `common_mode` from 8.1 uA to 9.2 uA as mean +3 sigma (ff_cold), the row
with the least margin.

## Zero-bias photodiode return

With the photodiode returned to `vss`, as in every bench above, it sits
forward-biased by V(in), the VGS of N1, and its 100 MOhm shunt takes
V(in)/100 MOhm before the mirror sees it, about a quarter of the current at
20 nA. `pdbias` is a small separate IP, placed beside `danmir`, whose output
`pdb` holds the return terminal of the photodiode at V(in). The photodiode
then sits at zero bias, its shunt takes only the offset of the buffer over
100 MOhm, and its 1 pF is bootstrapped up to the bandwidth of the buffer, so
the input pole of `danmir` moves up as well.

```
                 +-----------------------------+
   vdd ----------+                             |---- pdb ----+
   iref2 ------->|   pdbias   two-stage        |             |
                 |   buffer, PMOS input pair   |<--- fb -----+  (joined at
                 |   sense                     |             |   the photodiode)
                 +----+------------------------+          photodiode
                      |                                   Ipd, 1 pF, 100 MOhm
                      +------------- in (danmir) <-----------+
```

`pdbias` is a two-stage amplifier. A PMOS input pair (PS and PF, 15u/1u,
two units a side in common centroid) drives an NMOS mirror load, and an NMOS
common-source stage (NO) under a cascoded 5.5 uA PMOS source (PO with PC)
sources the photodiode current out of `pdb`. The Miller capacitor CC
(5.4 pF cap_cmim, drawn over the devices) with its nulling resistor RZ (six
rppd units, about 93 kOhm) sets the loop. CC makes the follower slow, about
1.7 MHz, so that it stays stable and damped when the photodiode sits off the
chip with its pad, protection and trace on the joint. All bias comes from
its own 1 uA reference at `iref`. `fb` is the inverting input, joined to `pdb` at the photodiode, so the loop of
the follower closes there, and the loop bench breaks it at that joint with
Tian's probe.

| Pin | Use |
|---|---|
| `sense` | joined to `in` of `danmir` |
| `fb` | inverting input, joined to `pdb` at the photodiode |
| `pdb` | drives the return terminal of the photodiode and sources its current, 0 to 2 uA |
| `iref` | sinks its own 1 uA reference current |
| `vdd`, `vss` | as for `danmir` |

Every figure below comes from `signoff run signoff/danmir_zb.toml`, with
the leaves of `danmir` and `pdbias` from their extracted layouts and the
track loads of `netlist/wires.spice` (the tracks between `pdbias` and
`danmir` are the user's). All its rows are the project's own, at the five
corners of `danmir`.

<!-- results of the zero-bias connection: written by make datasheet -->
<!-- Written by make datasheet from scripts/datasheet.py. Edit the script, not this table. -->

The run of `signoff run signoff/danmir_zb.toml` in `build/signoff/danmir_zb` ended in `SIGNOFF PASS`.

| Row | Limit | Typical (tt) | Worst (where) | Unit | View | Bench | Status |
|---|---|---|---|---|---|---|---|
| `gain_zb`: photodiode-referred gain from power-up at 2 uA, 1 uA, 200 nA and 20 nA (own row) | 97 to 103 | 100.2 to 101.2 | 102.6 (ss) | A/A | extracted | `transfer_zb` | met |
| `gain_zb_mc`: photodiode-referred gain at 1 uA, mean +-3 sigma of 30 mismatch samples (own row) | 92 to 108 | 95.56 to 105.2 | 106.3 (ff_cold, 3sigma of 30 samples) | A/A | extracted | `gain_zb` | met |
| `offset_zb`: V(pdb) - V(in) at 20 nA and 2 uA, mean +-3 sigma of 30 mismatch samples (own row) | -10 to 10 | -5.134 to 5.721 | 6.082 (ff ipd=20n, 3sigma of 30 samples) | mV | extracted | `gain_zb` | met |
| `bandwidth_zb`: -3 dB bandwidth at 1 uA with the 1 pF photodiode (own row) | >= 700 | 2123 | 1751 (ff) | kHz | extracted | `ac_zb` | met |
| `peaking_zb`: peaking of Iout/Ipd over its value at 1 kHz, from 20 nA to 2 uA (own row) | <= 1 | 0.1738 to 0.3249 | 0.4319 (ff ipd=200n) | dB | extracted | `ac_zb` | met |
| `peaking_zb_load`: peaking of Iout/Ipd over the load range: photodiode of 0.5 pF and 1 pF, each with 0 and 5 pF from the joint to vss (own row) | <= 1 | 0 to 0.3968 | 0.5083 (ff cpd=1p cwire=5p ipd=200n) | dB | extracted | `ac_zb_load` | met |
| `phase_margin_zb`: phase margin of the follower loop, Tian's probe between pdb and the joint of fb with the photodiode (own row) | >= 45 | 100.4 to 132.5 | 91.15 (ff iin=20n) | deg | extracted | `loop_zb` | met |
| `phase_margin_zb_load`: phase margin of the follower loop over the load range: photodiode of 0.5 pF to 2 pF, each with 0 and 5 pF from the joint to vss (own row) | >= 45 | 72.93 to 146.2 | 55.71 (ss cpd=0.5p cwire=0 iin=1u) | deg | extracted | `loop_zb` | met |
| `settling_zb`: output settled to 1 % after a 0.1 to 1 uA input step (own row) | <= 3 | 1.566 | 2.024 (ss_hot) | us | extracted | `step_zb` | met |
| `settling_zb_load`: output settled to 1 % after a 0.1 to 1 uA input step, 1 pF photodiode with 5 pF from the joint to vss (own row) | <= 3 | 1.512 | 1.960 (ss_hot) | us | extracted | `step_zb_load` | met |
| `overshoot_zb_load`: overshoot of the output after the same step and load, in percent of the step (own row) | <= 15 | 10.73 | 13.32 (ff) | % | extracted | `step_zb_load` | met |
| `startup_zb`: output within 1 % of its final value after a step from zero input to 1 uA (own row) | <= 10 | 2.872 | 3.289 (ss_hot) | us | extracted | `startup_zb` | met |
| `noise_zb`: input-referred noise over 1 kHz to 1 MHz, from .noise (own row) | <= 2.5 | 0.4953 | 0.5254 (ff) | nA rms | extracted | `noise_zb` | met |
| `thd_zb`: THD for 1 uA plus a 0.8 uA peak sine at 10 kHz (own row) | <= -40 | -52.35 | -48.65 (ss) | dB | extracted | `thd_zb` | met |
| `quiescent_zb`: supply current of danmir and pdbias at zero input, both reference currents included (own row) | <= 12, tt only | 11.07 | 11.07 (tt) | uA | extracted | `startup_zb` | met |
| `open_zb`: gain at 1 uA with pdbias on in and the photodiode to vss, against danmir alone (own row) | -1 to 1 | 0.000000003278 | 0.000000008173 (ss_hot) | % | extracted | `open_zb` | met |

<!-- end of results of the zero-bias connection -->

At 20 nA the photodiode-referred gain is 100.2 at tt, 101.1 at ss, 99.7 at
ss_hot, 100.1 at ff and 101.0 at ff_cold, against 76.9, 71.2, 80.0, 84.7 and
75.6 with the photodiode returned to `vss` (the last level of `transfer_zb`
and of `transfer` in `signoff run signoff/danmir.toml`). The shunt takes
under 0.002 nA there. The highest figure, 102.6 at ss and 200 nA, is the
pin ratio of `danmir` itself. The lowest bandwidth is 1751 kHz at ff and
1 uA, against 1112 kHz with the photodiode to `vss` and 2.96 MHz with an
ideal 8 MHz follower in place of `pdbias` (a probe run made before `pdbias`
was designed and not kept, which this project has not run again), and the
peaking stays at 0.43 dB or less. The faster `pdbias` drawn before, with a
0.49 pF CC, reached 2582 kHz but rang with an off-chip photodiode
(`doc/design_notes.rst`). The slower follower also settles later:
`settling_zb` is 2.02 us at ss_hot against 0.58 us before, and `startup_zb`
3.29 us against 0.76 us, inside their 3 us and 10 us. The offset is -5.3 mV to 6.1 mV as mean -3 and +3
sigma of 30 samples at its worst corner and current (ff, 20 nA). `pdbias`
draws about 9 uA, more than the 6 uA of the plan, because its output stage
needs a 5.5 uA source to keep its margin at 2 uA with 5 pF on `pdb`, and the
two IPs together draw 11.07 uA at tt.

The follower holds at least 55.7 degrees of phase margin (ss, 0.5 pF
photodiode without wiring, 1 uA) over its load range: the photodiode at
0.5 pF, 1 pF and 2 pF, each with 0 and 5 pF from the joint to `vss`, at
20 nA, 200 nA, 1 uA and 2 uA (`phase_margin_zb_load`). With a photodiode of
0.5 pF or 1 pF the peaking stays at 0.51 dB or less (`peaking_zb_load`), and
the 0.1 to 1 uA step with 1 pF and 5 pF of wiring settles within 1.96 us
with at most 13.3 % overshoot (ff). A 2 pF photodiode is less damped
whatever the follower does, so its figures are printed with no limit: at
most 1.15 dB of peaking (ff, 5 pF of wiring, 200 nA, `peaking_2p_db` of
`ac_zb_load`), and 11.7 % (ss) to 19.7 % (ff) overshoot with settling
within 2.53 us (`overshoot_2p_pct` and `settle_2p_us` of `step_zb_load`),
all from the same run with `danmir` and `pdbias` extracted.

The stretch row `gain_range` of `signoff/danmir.toml` stays pending, since
its bench returns the photodiode to `vss`. The same limit, 97 to 103 from
20 nA to 2 uA, is met in the zero-bias connection by `gain_zb`.

## The pair at zero bias

`npdbias` does for the photodiode at `inp` of `danmir2` what `pdbias` does
for the one at `in`. Returned to `vdd`, that photodiode sits forward-biased
by the VSG of the input device, and its photodiode-referred gain at 20 nA is
only 65.0 (ss) to 81.7 (ff). `npdbias` is the mirror image of `pdbias`, with
the same pins: an NMOS input pair (NS and NF, 24u/3u, two units a side in
common centroid with end dummies) on a 1 uA tail drives a PMOS mirror load,
and a PMOS common-source stage (PO) over a cascoded 7.5 uA NMOS sink (NO
with NC) sinks the photodiode current at `pdb`. CC (5.4 pF) with RZ (about
93 kOhm) makes it a slow follower, as in `pdbias`. The pair sits on the
substrate, so at ff its source is about 2.7 V above its bulk and its
threshold about 0.5 V higher, which leaves about 0.7 V across the pair.

```
              +-------------+
   inp <------+  danmir2    |   inp sources the second photocurrent Ip
    |         +-------------+
    |   photodiode: Ip, 1 pF, 100 MOhm
    +--------|>|--------+---- pdb ----+
    |                   |             |
    |                   +---- fb -----+   (joined at the photodiode)
    |            +------+-------------+-----+
    +-- sense -->|  npdbias   two-stage     |<--- iref3 (sinks 1 uA)
                 |  NMOS input pair,        |
                 |  sinks Ip at pdb         |
                 +--------------------------+
```

| Pin | Use |
|---|---|
| `sense` | joined to `inp` of `danmir2` |
| `fb` | inverting input, joined to `pdb` at the second photodiode |
| `pdb` | drives the return terminal of the second photodiode and sinks its current, 0 to 2 uA |
| `iref` | sinks its own 1 uA reference current |
| `vdd`, `vss` | as for `danmir` |

Every figure below comes from `signoff run signoff/danmir2_zb.toml`, with
every leaf of `danmir2`, `pdbias` and `npdbias` from its extracted layout,
the first photodiode on `pdbias` as in the zero-bias connection and the
track loads of `netlist/wires2.spice`. All its rows are the project's own.

<!-- results of the pair at zero bias: written by make datasheet -->
<!-- Written by make datasheet from scripts/datasheet.py. Edit the script, not this table. -->

The run of `signoff run signoff/danmir2_zb.toml` in `build/signoff/danmir2_zb` ended in `SIGNOFF PASS`.

| Row | Limit | Typical (tt) | Worst (where) | Unit | View | Bench | Status |
|---|---|---|---|---|---|---|---|
| `gain_zb_p`: second channel from power-up, outn over the photodiode current at inp, at 2 uA, 1 uA, 200 nA and 20 nA (own row) | 97 to 103 | 99.46 to 99.48 | 99.37 (ff) | A/A | extracted | `transfer_zb_p` | met |
| `gain_zb_p_mc`: outn over the photodiode current at inp, 1 uA, mean +-3 sigma of 30 mismatch samples (own row) | 92 to 108 | 95.63 to 103.9 | 95.04 (ff_cold, 3sigma of 30 samples) | A/A | extracted | `gain_zb_p` | met |
| `offset_zb_p`: V(pdb) of npdbias - V(inp) at 20 nA and 2 uA, mean +-3 sigma of 30 mismatch samples (own row) | -10 to 10 | -2.205 to 2.548 | 2.564 (ff_cold ip=2u, 3sigma of 30 samples) | mV | extracted | `gain_zb_p` | met |
| `bandwidth_zb_p`: -3 dB bandwidth of the second channel at 1 uA with the 1 pF photodiode (own row) | >= 700 | 1646 | 1333 (ss_hot) | kHz | extracted | `ac_zb_p` | met |
| `peaking_zb_p`: peaking of Ioutn/Ipdp over its value at 1 kHz, from 20 nA to 2 uA (own row) | <= 1 | 0.1589 to 0.4333 | 0.5644 (ff ip=200n) | dB | extracted | `ac_zb_p` | met |
| `peaking_zb_p_load`: peaking of Ioutn/Ipdp over the load range: second photodiode of 0.5 pF and 1 pF, each with 0 and 5 pF from the joint to vss (own row) | <= 1 | 0 to 0.5034 | 0.6689 (ff cpdp=1p cwirep=5p ip=200n) | dB | extracted | `ac_zb_p_load` | met |
| `phase_margin_zb_p`: phase margin of the npdbias follower loop, Tian's probe between pdb and the joint of fb with the photodiode (own row) | >= 45 | 89.15 to 127.0 | 82.90 (ff iin=20n) | deg | extracted | `loop_zb_p` | met |
| `phase_margin_zb_p_load`: phase margin of the npdbias follower loop over the load range: photodiode of 0.5 pF to 2 pF, each with 0 and 5 pF from the joint to vss (own row) | >= 45 | 66.46 to 135.5 | 62.53 (ff cpdp=2p cwirep=5p iin=20n) | deg | extracted | `loop_zb_p` | met |
| `settling_zb_p`: outn settled to 1 % after a 0.1 to 1 uA step at inp (own row) | <= 3 | 2.096 | 2.730 (ss_hot) | us | extracted | `step_zb_p` | met |
| `settling_zb_p_load`: outn settled to 1 % after a 0.1 to 1 uA step at inp, 1 pF photodiode with 5 pF from the joint to vss (own row) | <= 3 | 2.047 | 2.676 (ss_hot) | us | extracted | `step_zb_p_load` | met |
| `overshoot_zb_p_load`: overshoot of outn after the same step and load, in percent of the step (own row) | <= 15 | 10.15 | 12.68 (ff) | % | extracted | `step_zb_p_load` | met |
| `startup_zb_p`: outn within 1 % of its final value after a step from zero input to 1 uA at inp (own row) | <= 10 | 3.334 | 4.465 (ss_hot) | us | extracted | `startup_zb_p` | met |
| `noise_zb_p`: input-referred noise of the second channel over 1 kHz to 1 MHz, from .noise (own row) | <= 2.5 | 0.4806 | 0.5091 (ff) | nA rms | extracted | `noise_zb_p` | met |
| `thd_zb_p`: THD of the second channel for 1 uA plus a 0.8 uA peak sine at 10 kHz (own row) | <= -40 | -54.84 | -53.14 (ss_hot) | dB | extracted | `thd_zb_p` | met |
| `open_zb_p`: gain of the second channel at 1 uA with npdbias on inp and the photodiode to vdd, against danmir2 alone (own row) | -1 to 1 | 0.00000003750 | 0.00000006220 (ff_cold) | % | extracted | `open_zb_p` | met |
| `difference_zb`: outputs joined: their current over Ipd - Ipdp for 1.5 uA against 0.5 uA and 30 nA against 10 nA, each both ways round (own row) | 92 to 108 | 98.68 to 101.0 | 102.4 (ss) | A/A | extracted | `difference_zb` | met |
| `common_mode_zb`: outputs joined, 1 uA on both photodiodes: their current, mean +-3 sigma of 30 mismatch samples (own row) | -10 to 10 | -5.700 to 7.756 | 9.121 (ff_cold, 3sigma of 30 samples) | uA | extracted | `common_mode_zb` | met |
| `common_mode_zb_low`: outputs joined, 20 nA on both photodiodes: their nominal current, within 3 % of one output (own row) | -60 to 60 | 14.13 | 30.92 (ss icm=20n) | nA | extracted | `common_mode_zb` | met |
| `common_mode_zb_low_spread`: outputs joined, 20 nA on both photodiodes: their current, mean +-3 sigma of 30 mismatch samples (stretch) (own row) | reported | -275.3 to 277.0 | -275.3 (tt icm=20n, 3sigma of 30 samples) | nA | extracted | `common_mode_zb` | measured |
| `quiescent_zb2`: supply current of danmir2, pdbias and npdbias at zero input on both, the three reference currents included (own row) | <= 24, tt only | 22.81 | 22.81 (tt) | uA | extracted | `startup_zb_p` | met |

<!-- end of results of the pair at zero bias -->

`startup_zb_p` steps `inp` 60 us after power-up; after a longer dark
period `inp` starts nearer `vdd`, and the start-up takes longer.

At 20 nA the photodiode-referred gain of the second channel is 99.5 at tt,
99.6 at ss, 99.6 at ss_hot, 99.9 at ff and 99.6 at ff_cold, against 72.4,
65.0, 76.9, 81.7 and 70.0 with the photodiode to `vdd` (the last level of
`transfer_p` in `signoff run signoff/danmir2.toml`). The lowest bandwidth
is 1333 kHz at ss_hot and 1 uA, against 956 kHz with the photodiode to
`vdd` and 2.97 MHz with an ideal 8 MHz follower (a probe run made before
`npdbias` was designed and not kept). The offset is -2.3 mV to 2.6 mV as
mean -3 and +3 sigma of 30 samples at its worst corner and current (ff_cold,
2 uA). The two IPs and `pdbias` draw 22.8 uA at tt, three references
included. Over the load range of `pdbias` (0.5 pF to 2 pF, each with 0 and
5 pF of wiring, 20 nA to 2 uA) the follower keeps at least 62.5 degrees
(ff, 2 pF with 5 pF, 20 nA). With 0.5 pF and 1 pF the peaking stays at
0.67 dB or less, and the step at 1 pF with 5 pF settles within 2.68 us with
8.1 % (ss) to 12.7 % (ff) overshoot. A 2 pF photodiode peaks by up to 1.43 dB
(ff, 5 pF of wiring, 200 nA), and with 5 pF of wiring overshoots by 12.7 %
(ss) to 20.7 % (ff) and settles within 3.28 us (ss_hot), all printed with no
limit.

With the outputs joined, `difference_zb` reads 98.4 to 102.4 (ss, 30 nA
against 10 nA) and `common_mode_zb` -6.5 uA to 9.1 uA as mean -3 and +3
sigma at 1 uA (ff_cold), as `common_mode` of `danmir2` alone, since the
returns add almost nothing to the mismatch of the mirrors. At 20 nA on both
photodiodes the nominal joined current is 2.2 nA to 30.9 nA (ss) against
+-60 nA, but its spread over 30 samples is -347 nA to 371 nA as mean -3 and
+3 sigma (`common_mode_zb_low_spread`, printed with no limit), about 18 % of
one output: in weak inversion each channel's mismatch is two to three times
that at 1 uA, so a pair that must cancel at that level needs a trim.

## Layout

Each leaf has its own sign-off with DRC in the kit's KLayout deck, LVS,
extraction and one row on the cell alone at tt, ss and ff, and each assembled
IP has one more, `signoff/danmir_top.toml` and `signoff/danmir2_top.toml`,
with the same checks and the LEF check on the whole IP and the settling of
its output after the 0.1 to 1 uA step at tt, ss_hot and ff_cold. Every one
ends in `SIGNOFF PASS`. The figures and areas below come from `signoff run`
on each configuration, on the extracted layout.

| Cell | Area | Row | Limit | tt | ss | ff |
|---|---|---|---|---|---|---|
| `drccm` | 1712 um2 | stage 1 ratio I(x)/I(in) at 1 uA (`drccm_ratio`) | 9.8 to 10.3 | 10.077 | 10.129 | 10.020 |
| `pmirror` | 2240 um2 | stage 2 ratio I(out)/I(x) at 10 uA (`pmirror_ratio`) | 9.8 to 10.2 | 10.002 | 10.003 | 10.001 |
| `ibias` | 237 um2 | IB over the current on `sense` at 2 uA (`ibias_ratio`) | 0.97 to 1.03 | 1.0001 | 1.0002 | 1.0001 |
| `bias` | 574 um2 | Imin into `imin` held 0.95 V under vdd (`bias_imin`) | 1 nA to 10 nA | 5.09 nA | 3.54 nA | 6.78 nA |
| `pdrccm` | 1528 um2 | stage 1 ratio I(xp)/I(inp) at 1 uA (`pdrccm_ratio`) | 9.8 to 10.3 | 9.946 | 9.957 | 9.934 |
| `nmirror` | 4177 um2 | stage 2 ratio I(outn)/I(xp) at 10 uA (`nmirror_ratio`) | 9.8 to 10.2 | 10.001 | 10.000 | 10.001 |
| `nibias` | 780 um2 | I(regp) over I(sensep) at 2 uA, Iminp included (`nibias_ratio`) | 0.97 to 1.03 | 1.0028 | 1.0017 | 1.0042 |
| `pdbias` | 5448 um2 (78.2 um by 69.7 um) | V(pdb) - V(sense) while sourcing 2 uA with `fb` on `pdb` (`pdbias_offset`) | -10 mV to 10 mV | 0.072 mV | 0.051 mV | 0.101 mV |
| `npdbias` | 4568 um2 (67.4 um by 67.8 um) | V(pdb) - V(sense) while sinking 2 uA with `fb` on `pdb` (`npdbias_offset`) | -10 mV to 10 mV | -0.096 mV | -0.081 mV | -0.123 mV |

| IP | Area | Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| `danmir` | 9040 um2 (80.4 um by 112.5 um) | settling of `out` to 1 % after the 0.1 to 1 uA step at `in` (`step_ip`) | at most 3 us | 0.70 us | 0.83 us | 0.61 us |
| `danmir2` | 23084 um2 (147.2 um by 156.8 um) | settling of `outn` to 1 % after the 0.1 to 1 uA step at `inp` (`step_ip2`) | at most 3 us | 0.79 us | 0.95 us | 0.66 us |

`drccm` and `pdrccm` are drawn by one procedure, `rmirror::draw` in
`layout/regulated_mirror.tcl`, with the device type, unit sizes, ring and
nets as its arguments, and `pdbias` and `npdbias` share
`layout/zb_return.tcl` the same way.

`layout/danmir.tcl` draws the four leaves in one Magic session and places
them: `drccm` at the origin, `ibias` and `bias` in a column to its right, level
with the ports that they serve, and `pmirror` above. Straight Metal3 and Metal4
tracks, named in the script, join `x`, `sense`, `reg` with `g4`, and `vcp`,
Metal2 straps join the supply rings, and a substrate tie ring closes the IP.
The supplies leave on 2 um Metal2 straps across the whole width, `vdd` above
the tie ring and `vss` over its bottom side, so that a router can land on
them. Each pin has one label at the outer edge.
The leaves take 4763 um2 of the 9040 um2. The rest is the channels of the
tracks, the tie ring, the straps, and the space that the column of `ibias`
and `bias` leaves beside `drccm` and under `pmirror`.

`layout/danmir2.tcl` places the drawn `danmir` as it is and the three leaves
of the second channel around it. `nmirror`, mirrored left to right, runs
under `danmir`, and `nibias` (mirrored) and `pdrccm` (turned by 180 degrees)
stand to its right, so that `sensep` and `regp` with `g4p` cross a 3.5 um gap
between them and `xp` drops straight onto the end of `nmirror`. A tap on the
Metal4 `vcp` column of `danmir` feeds `nibias`, and `vcn` runs in the channel
under `danmir` to the end of `nmirror`. A second tie ring and its own supply
straps close the IP. The leaves take 11248 um2 of the 23084 um2. The long
`nmirror` sets the width, and the area above it right of `danmir` is only
half used.

`layout/pdbias.tcl` draws `pdbias` as an IP of its own, with the same 2 um
supply straps. The input pair sits in common centroid (PS, PF, PF, PS) with
end dummies in its own well on `tail`, the mirror load below it in the same
order, and the bias and output devices in interdigitated rows with dummies.
The nulling resistor is a column of six rppd units at the right, and their
length is one variable of the script. The 60 um cap_cmim of CC lies over the
devices, between Metal5 and TopMetal1 above the wiring, since beside the
block it would more than double the area. Magic writes rppd without the
EXTBlock layer, so the script adds it to the GDS of the resistor block before
that block is read back.

`layout/npdbias.tcl` draws `npdbias` on the same procedures,
`layout/zb_return.tcl`, with the device types exchanged: the NMOS pair
(ND, NS, NF, NF, NS, ND) in its own substrate ring, the PMOS load beside the
output stage in one well, and the NMOS bias rows with NR and NT crossed in
the middle columns, so that the tail and its reference share one centroid.
The RZ units lie across the middle of the cell and the cap over all of it.
Where the two scripts place the same structure they call one procedure, and
`pdbias` came out of that change with the same GDS as before (a KLayout XOR
of every layer, run once and not kept).

`make layout` also measures the latch-up tie distance (LU.b) and the
wide-line spaces on every written GDS, the IPs included, and stops when
either rule is broken. The pictures below come from `make pictures`.

| `danmir` | `drccm` | `pmirror` |
|---|---|---|
| ![danmir](doc/danmir.png) | ![drccm](doc/drccm.png) | ![pmirror](doc/pmirror.png) |

| `ibias` | `bias` | `nibias` |
|---|---|---|
| ![ibias](doc/ibias.png) | ![bias](doc/bias.png) | ![nibias](doc/nibias.png) |

| `danmir2` | `pdrccm` |
|---|---|
| ![danmir2](doc/danmir2.png) | ![pdrccm](doc/pdrccm.png) |

| `nmirror` | `pdbias` | `npdbias` |
|---|---|---|
| ![nmirror](doc/nmirror.png) | ![pdbias](doc/pdbias.png) | ![npdbias](doc/npdbias.png) |

## Integration

A chip team places each IP from these views. Every one is built from the
sources by the command in the table, none is committed, and the GDS and LEF
are judged by `signoff/danmir_top.toml` and `signoff/danmir2_top.toml`.
`pdbias` and `npdbias` have their GDS and LEF from `make layout` too, judged
by `signoff/pdbias.toml` and `signoff/npdbias.toml`, their LVS netlists
`build/xschem/pdbias.spice` and `build/xschem/npdbias.spice`, and the
symbols `views/pdbias.sym` and `views/npdbias.sym`.

| View | `danmir` | `danmir2` | Made by |
|---|---|---|---|
| GDS | `build/layout/danmir.gds` | `build/layout/danmir2.gds` | `make layout` |
| LEF abstract (pins on their metal, the rest under OBS) | `build/layout/danmir.lef` | `build/layout/danmir2.lef` | `make layout` (Magic, `layout/lef.tcl`) |
| xschem symbol | `views/danmir.sym` | `views/danmir2.sym` | in the repository |
| LVS netlist | `build/danmir_top.spice` | `build/danmir2_top.spice` | `make netlists` |
| extracted netlist (C only) | `build/extracted/danmir.spice` | `build/extracted/danmir2.spice` | `signoff extract signoff/danmir_top.toml danmir`, and the same with `danmir2_top` |
| real-number model | `model/danmir_model.sv` | none yet | in the repository |
| datasheet | `doc/datasheet.md` | `doc/datasheet.md` (section `danmir2`) | `make datasheet` |

The symbols take their pins in the order of the `.subckt` lines of
`netlist/danmir.spice`, `netlist/danmir2.spice` and, for the returns,
`build/leaves3.spice`, and `tests/test_views.py` fails when they differ. The testbenches
`views/tb_danmir.sch` and `views/tb_danmir2.sch` (typed out by
`views/testbenches.py`) place each symbol with the bench photodiodes,
reference and loads. `make test` netlists them with xschem and simulates
them at tt once, with the leaves from their schematics, and checks that the
gain of each channel is 92 to 108. `views/tb_danmir2_zb.sch` places
`danmir2` with both returns, each photodiode between its pin and the joint
of `pdb` and `fb`, and checks the photodiode-referred gain of each channel
at 20 nA within 97 to 103 (100.2 and 99.5 at tt).

| Pin | `danmir` | `danmir2` | `pdbias` and `npdbias` |
|---|---|---|---|
| `in` | Metal3, left | Metal3, left | |
| `out` | Metal3, right | Metal3, right | |
| `iref` | Metal3, bottom | Metal3, left | Metal3, left |
| `inp` | | Metal3, right | |
| `outn` | | Metal3, left | |
| `sense` | | | Metal3, left |
| `fb`, `pdb` | | | Metal3, right |
| `vdd` | Metal2 strap, 2 um, across the top | Metal2 strap, 2 um, across the top | Metal2 strap, 2 um, across the top |
| `vss` | Metal2 strap, 1.6 um, across the bottom | Metal2 strap, 1.6 um, across the bottom | Metal2 strap, 2 um, across the bottom |
| size of the LEF | 80.1 um by 112.5 um | 147.0 um by 156.8 um | `pdbias` 78.2 um by 69.7 um, `npdbias` 67.4 um by 67.8 um |

## Corner crossings

The short benches of the whole circuit (`gain`, `ac`, `loop`, `step`,
`startup`) also ran once at the crossings of the specification's ranges that
the five corners leave out: ss at 3.6 V and -40 C, ff at 3.0 V and 105 C, and
ff and ss transistors against wcs and bcs passives at 3.3 V and 27 C
(`make crossings`, configuration `corners/crossings.toml`, outside CI). Every
row was met there, on the schematic in `records/crossings-schematic.txt` and
on the extracted IP, every leaf drawn and the track loads in, in
`records/crossings.txt`. The worst crossing figures there are 94.8 to 105.5
for the gain as mean -3 and +3 sigma and 66.9 degrees of phase margin, both
at ss_3v6_cold.

The same target runs the short benches of `danmir2` (`gain_p`, `ac_p`,
`loop_p`, `step_p`, `startup_p`, `difference`, `common_mode`, `crosstalk`)
at those crossings, configuration `corners/crossings2.toml`, recorded in
`records/crossings2.txt` with every leaf of `danmir2` extracted and its
track loads in. Every row was met there. The worst figures are 95.0 to 103.7
for `gain_p` and -5.8 uA to 9.0 uA for `common_mode` as mean -3 and +3 sigma,
72.3 degrees of phase margin (2 uA) and 0.51 % of crosstalk through the
shared 10 Ohm, all at ss_3v6_cold, and 978 kHz of bandwidth at ff_3v0_hot.

The short benches of the zero-bias connection (`gain_zb`, `ac_zb`,
`ac_zb_load`, `loop_zb`, `step_zb`, `step_zb_load`, `startup_zb`, `open_zb`)
ran there as well, configuration `corners/crossings_zb.toml`, recorded in
`records/crossings_zb.txt` by `make crossings_zb` with `danmir` and `pdbias`
extracted. Every row was met. The worst figures are 53.3 degrees of phase
margin over the load range (ss_3v6_cold, 0.5 pF without wiring, 1 uA),
-5.3 mV to 6.1 mV of offset as mean -3 and +3 sigma (20 nA), 1745 kHz of
bandwidth, 0.51 dB of peaking over the load range and 13.4 % overshoot at
1 pF with 5 pF of wiring, the last four at ff_3v0_hot.

The short benches of the pair at zero bias (`gain_zb_p`, `ac_zb_p`,
`ac_zb_p_load`, `loop_zb_p`, `step_zb_p`, `step_zb_p_load`, `startup_zb_p`,
`open_zb_p`, `difference_zb`, `common_mode_zb`) ran at the same crossings,
configuration `corners/crossings_zb2.toml`, recorded in
`records/crossings_zb2.txt` by `make crossings_zb2` with every leaf
extracted. Every row was met. The worst figures are 62.5 degrees over the
load range (2 pF with 5 pF, 20 nA), 1325 kHz of bandwidth, 0.67 dB of
peaking over the load range, 12.5 % overshoot and 2.32 us of settling, all
at ff_3v0_hot, and 9.0 uA for `common_mode_zb` as mean +3 sigma at
ss_3v6_cold.

## Model

`danmir_model` (`model/danmir_model.sv`) is a real-number SystemVerilog model
for Icarus (`-g2012`). Its output current is A(i) i through one pole p(i),
both taken at the instantaneous photocurrent i, plus k2 (i - Idc)^2. It reads
A and p at 20 rows from 20 nA to 2 uA, Idc and k2 from a table that
`model/fit.py` writes. The `model` bench of `signoff/danmir.toml` makes that
table at each corner from the extracted IP: a DC sweep for A, AC runs at 13
currents for p (the -3 dB frequency of each), and the 1 uA plus 0.8 uA peak
sine at 10 kHz for k2, fitted by least squares to what A and p leave
unexplained. It then runs the model's own bench (`model/danmir_model_tb.sv`)
and prints the gain, bandwidth and THD at 1 uA of the model beside those of
the transistors, and `gain_error_db`, which the agreement row holds. The
model stands for the IP together with the bench photodiode (1 pF, 100 MOhm),
whose shunt loss is part of A at low current.

`make long-thd` fits the model at tt and ss and records its THD over input
level and frequency in `records/long-thd-tt.txt` and `records/long-thd-ss.txt`
(model figures, 64 periods a run).

## Status

`signoff run` ends in `SIGNOFF PASS` on every configuration in `signoff/`:
`danmir`, `danmir_top`, `drccm`, `pmirror`, `ibias`, `bias`, `danmir2`,
`danmir2_top`, `pdrccm`, `nmirror`, `nibias`, `danmir_zb`, `pdbias`,
`danmir2_zb` and `npdbias`.
Only `SIGNOFF PASS` is signed off. `signoff/pending`, which CI prints, holds one row: the stretch
row `gain_range`, missed at 20 nA as explained above.

Eight planted faults are in place, each a patch that signoff applies to a copy
of the project:

| Patch | Slip | Caught by |
|---|---|---|
| `tests/faults/ibias_output_ratio.patch` | the end dummy of `ibias` wired in parallel with PC, in the layout and the schematic, so the output mirror has twice the W/L of its diode | the regulation row of `signoff/danmir.toml` |
| `tests/faults/drccm_n2_source_via.patch` | the vss vias of N2 on the drain strips | LVS in `signoff/drccm.toml` |
| `tests/faults/drccm_sense_to_input.patch` | the sense port of `drccm` wired to `in` in `danmir_core` | the model's own gain row `model_gain` of `signoff/danmir.toml` |
| `tests/faults/danmir_vcp_via_on_x.patch` | in the assembled IP, the via of the `vcp` column dropped onto the `x` track it crosses | LVS in `signoff/danmir_top.toml` |
| `tests/faults/pdrccm_sense_unit_on_regp.patch` | the drain of one M5 unit of `pdrccm` on `regp` instead of `sensep`, in the layout and the schematic | the regulation row `regulation_p` of `signoff/danmir2.toml` |
| `tests/faults/danmir2_regp_via_on_sensep.patch` | in the assembled `danmir2`, the via of the `regp` stub dropped onto the `sensep` column it crosses | LVS in `signoff/danmir2_top.toml` |
| `tests/faults/pdbias_rz_length.patch` | the units of the nulling resistor of `pdbias` 6 um long instead of 60 um, in the layout and the schematic | the phase margin row over the load range `phase_margin_zb_load` of `signoff/danmir_zb.toml` (40.0 degrees at ff, 2 pF photodiode with 5 pF of wiring, 200 nA) |
| `tests/faults/npdbias_sink_units.patch` | the output sink NO of `npdbias` with 5 units instead of 15, in the layout and the schematic | the phase margin row over the load range `phase_margin_zb_p_load` of `signoff/danmir2_zb.toml` (31 of its 120 points under 45 degrees with the drawn cell, the worst at ss and 2 uA) |

## Use

The project needs these tools on the machine:

- `signoff`, the project's sign-off command. Only a last line of
  `SIGNOFF PASS` is signed off.
- ngspice 45, xschem, Magic 8.3, netgen, KLayout, and the IHP SG13G2 kit under
  `$PDK_ROOT`.
- Icarus Verilog 13 (`iverilog`, `vvp`) for the model.
- Python 3.11 with the packages of `requirements.txt` (numpy, pytest,
  matplotlib and the klayout module), which `make` installs with pip where
  they are missing, and `$PYTHON_EXE` with the klayout module for the
  pictures.

| Command | Does |
|---|---|
| `make` | the typical characterisation: installs the Python packages, netlists and draws the cells, and runs every bench of `danmir`, `danmir2`, the zero-bias connection and the pair at zero bias at tt (`CORNER=ss` for another corner), into `build/char/` |
| `make layout` | draws the seven leaves, the assembled `danmir` and `danmir2`, `pdbias` and `npdbias` with Magic into `build/layout/`, writes the LEF of each IP, then measures LU.b and the wide-line spaces |
| `make pictures` | the PNG pictures of the drawn cells and both IPs in `doc/` |
| `make wires` | extracts each IP and its leaves and writes the track loads of `netlist/wires.spice` and `netlist/wires2.spice` |
| `make test` | the tests of the measurement scripts and the views (the symbols' testbenches simulated at tt), then `signoff run` on each configuration in `signoff/` |
| `make cf-sweep CORNER=tt` | sweeps wN of `drccm` in ngspice DC at 20 nA, 1 uA and 2 uA and prints CF, epsilon and the chosen wN (`CELL=pdrccm` for the second channel) |
| `make crossings` | the short benches of `danmir`, `danmir2`, the zero-bias connection and the pair at zero bias at the crossing corners, recorded in `records/crossings.txt`, `records/crossings2.txt`, `records/crossings_zb.txt` and `records/crossings_zb2.txt` (`make crossings1`, `crossings2`, `crossings_zb` or `crossings_zb2` runs one of them) |
| `make model CORNER=ss` | fits `danmir_model` at one corner from the extracted IP and prints its gain, bandwidth and THD beside the transistors' |
| `make long-thd` | long model spectra at tt and ss, recorded in `records/` |
| `make datasheet` | `doc/datasheet.md`, its plots and the results tables above, from the last `signoff run` of `signoff/danmir.toml`, `signoff/danmir2.toml` and `signoff/danmir_zb.toml` |

## Files

| Path | Contents |
|---|---|
| `cells/` | the leaf schematics `drccm`, `pmirror`, `ibias`, `bias`, `pdrccm`, `nmirror`, `nibias` of the second channel, `pdbias` and `npdbias`, typed out by `cells/schematics.py` |
| `netlist/` | `danmir_core` (the leaves, loop brought out), `danmir`, `danmir2_core` (both loops brought out) and `danmir2`, and the track loads `wires.spice` and `wires2.spice` that the benches include |
| `layout/` | the Magic scripts of the seven leaves, of the assembled `danmir` and `danmir2`, of `pdbias` and `npdbias`, their shared procedures, the LEF writer, the rule measurement and the picture writer |
| `benches/` | one ngspice deck per bench, the shared bench models in `supply.spice` and `fixture.spice`, those of the second channel in `fixture2.spice`, `load_outn.spice` and `margins_p.spice`, and that of the zero-bias connection in `fixture_zb.spice` |
| `meas/` | measurements of settling, THD, bandwidth and epsilon |
| `model/` | `danmir_model` and its bench, the fit, the model bench flow, its ngspice decks and the long spectra |
| `scripts/cf_sweep.py` | the wN sweep of `drccm` and `pdrccm` |
| `scripts/datasheet.py` | the datasheet writer |
| `scripts/wires.py` | the track loads from the extractions |
| `signoff/` | the configurations (`danmir`, `danmir_top`, `danmir2`, `danmir2_top`, `danmir_zb`, `pdbias`, `danmir2_zb`, `npdbias` and one a leaf), the locked limits and the pending list |
| `corners/` | the configurations of the crossing corners of `danmir`, `danmir2` and the zero-bias connection, outside CI |
| `records/` | recorded outputs of runs too long or too rare for CI |
| `views/` | the xschem symbols of `danmir`, `danmir2`, `pdbias` and `npdbias`, and the testbenches of both IPs and of the pair at zero bias, typed out by `views/testbenches.py` |
| `tests/` | the tests of the measurement scripts and the views, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet with its plots, the design review table, the design notes and the layout pictures |
