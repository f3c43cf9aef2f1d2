<!-- Written by make datasheet from scripts/datasheet.py. Edit the script, not this file. -->

# Danmir datasheet

Danmir is a current-mode photodiode amplifier in IHP SG13G2. It sinks the photodiode current at `in` and sources
100 times that current at `out`. The gain is split into two mirrors of 1:10. The first, `drccm`, is a dynamically
regulated cascode NMOS mirror whose regulator holds the drain of the output array at the VDS of the input device,
so channel-length modulation drops out of the ratio. The second, `pmirror`, is a wide-swing PMOS cascode mirror
that sources the output. `ibias` and `bias` derive the bias of both from the reference current at `iref`.

## Pins

| Pin | Direction | Use |
|---|---|---|
| `in` | input | sinks the photodiode current, and sits at the VGS of the input device |
| `out` | output | sources 100 times the current into `in` |
| `iref` | input | sinks the 1 uA reference current |
| `vdd` | supply | 3.0 V to 3.6 V |
| `vss` | ground | 0 V |

## Conditions of use

| Condition | Range |
|---|---|
| supply `vdd` | 3.0 V to 3.6 V |
| temperature | -40 C to 105 C |
| input current into `in` | 20 nA to 2 uA |
| photodiode | 1 pF in parallel with 100 MOhm, from `in` to `vss` |
| output load | 2 kOhm (rppd) and 0.5 pF, returned to 1.0 V |
| reference current into `iref` | 1 uA |

Every figure of the channel at `in` assumes this return, except in the zero-bias connection below, where the
photodiode returns to `pdb` of `pdbias`. A photodiode reverse-biased from `vdd` adds (vdd - V(in))/100 MOhm to the
current into `in`, which takes the `gain` row above its 108 at ss and ff_cold.

While `vdd` ramps up from 0 V, a load returned to a live rail holds `out` above `vdd`, and current flows into `out` through the drain junctions of the output devices. With the bench load its peak is 130 uA (ss) to 212 uA (ff), from `out_backflow_ua` of the `startup` bench in `signoff run signoff/danmir.toml` (extracted). It stops once `vdd` is within a junction drop of the output, and a system that powers the load before `vdd` must allow for it.

The benches hold these conditions. Every row is judged at the corners below, taken from `signoff/danmir.limits.toml`, unless the row names fewer.

| Corner | MOS | Supply | Temperature | Passives and HBT |
|---|---|---|---|---|
| tt | tt | 3.3 V | 27 C | typical |
| ss | ss | 3.0 V | -40 C | res wcs, cap wcs, hbt wcs |
| ss_hot | ss | 3.0 V | 105 C | res wcs, cap wcs, hbt wcs |
| ff | ff | 3.6 V | 105 C | res bcs, cap bcs, hbt bcs |
| ff_cold | ff | 3.6 V | -40 C | res bcs, cap bcs, hbt bcs |

## Results

Every figure below comes from one run of `signoff run signoff/danmir.toml`, whose files are in `build/signoff/danmir`. The run ended in `SIGNOFF PASS`.

Every cell is drawn, and every bench simulates the extracted netlists of `drccm`, `pmirror`, `ibias` and `bias`. The model rows are figures of the real-number model, fitted from the same netlists. The areas are the bounding boxes of the drawn layout.

The typical column holds the figures at tt. The worst figure, where it was taken and the status are signoff's own judgement of the row over every corner that the row names. The rows marked own are the project's, from `signoff/danmir.toml`, and the others are the specification's.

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

### Model against transistors

The `model` bench fits the real-number model at each corner from transistor runs and compares the two at 1 uA (`spec/model/CORNER/command.log` of `signoff run signoff/danmir.toml`). The rows marked model are figures of the real-number model, and those marked transistors are simulated (extracted).

| Figure at 1 uA | tt | ss | ss_hot | ff | ff_cold |
|---|---|---|---|---|---|
| gain, model (A/A) | 100.1 | 100.5 | 99.66 | 99.65 | 100.5 |
| gain, transistors (A/A) | 100.1 | 100.5 | 99.67 | 99.65 | 100.5 |
| bandwidth, model (kHz) | 1296 | 1425 | 1103 | 1124 | 1455 |
| bandwidth, transistors (kHz) | 1302 | 1437 | 1112 | 1133 | 1467 |
| THD, model (dB) | -49.13 | -47.48 | -48.48 | -48.82 | -48.43 |
| THD, transistors (dB) | -48.55 | -47.18 | -47.76 | -48.04 | -48.05 |
| second-order coefficient k2 of the model (1/A) | 16194 | 14558 | 17334 | 18717 | 16882 |
| gain error of the model (dB) | 0.0001393 | 0.0001908 | 0.0001547 | 0.00003879 | 0.00008062 |

## Curves

Every curve below comes from the same run of `signoff run signoff/danmir.toml` (extracted) unless it says otherwise, with one colour for each corner.

The first plot shows the gain against photodiode current, `ai` = I(out)/Ipd (solid) and `ai_pin` = I(out)/I(in) (dashed), from the DC sweep of the `model` bench (`spec/model/CORNER/dc.txt`). `ai` falls at low current because the 100 MOhm shunt of the photodiode takes part of its current.

![gain against input current](gain.png)

The AC response |Iout/Ipd| at 1 uA comes from the `ac` bench (`spec/ac/CORNER/ac.txt`). The dotted line is the bandwidth limit.

![AC response](ac.png)

The step response shows the output current for an input step from 0.1 uA to 1 uA at 40 us, from the `step` bench (`spec/step/CORNER/step.txt`).

![step response](step.png)

The next plot shows the THD of the long spectra against input level, one line for each frequency, from `records/long-thd-tt.txt` and `records/long-thd-ss.txt` (`make long-thd`, model). The level is the DC input current, and each run adds the sine peak given in its record. The THD rises towards low levels and high frequencies, because the pole of the input node falls with the current and moves within each period of a deep modulation. The THD row of the specification is taken at 1 uA and 10 kHz. The dotted line is the THD limit of -40 dB. No record exists for `ss_hot`, `ff` and `ff_cold`.

![THD against input level](thd.png)

The input-referred noise density from 1 kHz to 1 MHz at 1 uA comes from the `noise` bench (`spec/noise/CORNER/noise.txt`).

![input noise density](noise.png)

## Layout

The pictures of the drawn cells come from `make pictures`, and `danmir` is the assembled IP.

| `drccm` | `pmirror` | `ibias` | `bias` | `danmir` |
|---|---|---|---|---|
| ![drccm](drccm.png) | ![pmirror](pmirror.png) | ![ibias](ibias.png) | ![bias](bias.png) | ![danmir](danmir.png) |

## danmir2, the complementary channel

`danmir2` is `danmir` with a second channel beside it, the mirror image of the first, for a pair of photodiodes.
`inp` sources the current of the second photodiode and `outn` sinks 100 times that current. With the two outputs
joined, the load carries 100 (I(in) - I(inp)), so a monitor photodiode at `in` and a blind or reference photodiode
at `inp` cancel their common part. Either channel also works alone. The second channel is `pdrccm`, a regulated
PMOS mirror of 1:10, followed by `nmirror`, a wide-swing NMOS cascode mirror of 1:10. `nibias` makes the cascode
bias `vcn` and the regulator bias of `pdrccm` from `vcp` of `bias`. The channels share only `vcp` and the supplies.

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

| Pin | Direction | Use |
|---|---|---|
| `in`, `out`, `iref`, `vdd`, `vss` | | as in `danmir` |
| `inp` | input | sources the current of the second photodiode, and sits at the VSG of the input device under `vdd` |
| `outn` | output | sinks 100 times the current out of `inp` |

The benches return the second photodiode to `vdd`, the mirror of the first, so that its 100 MOhm shunt sees the VSG of the input device as the first one sees its VGS, and takes current from the pin as the first one does. A photodiode at `inp` that is reverse-biased to `vss` instead adds V(inp)/100 MOhm to the current out of `inp`. With V(inp) of 2.11 V to 2.96 V at 1 uA over the corners (`vinp` of the `gain_p` bench in `signoff run signoff/danmir2.toml`, extracted), that is 21 nA to 30 nA, and 2.11 uA to 2.96 uA more current sunk at `outn`.

### Results of danmir2

Every figure below comes from one run of `signoff run signoff/danmir2.toml`, whose files are in `build/signoff/danmir2`, at the five corners of `danmir`. The run ended in `SIGNOFF PASS`.

Every cell is drawn, and every bench simulates the extracted netlists of `drccm`, `pmirror`, `ibias`, `bias`, `pdrccm`, `nmirror` and `nibias`. Every row is the project's own.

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

The step response of `outn` for a step from 0.1 uA to 1 uA at `inp` at 40 us comes from the `step_p` bench (`spec/step_p/CORNER/step.txt` of the same run, extracted).

![step response of the second channel](step_p.png)

### Layout of danmir2

The pictures of the drawn leaves of the second channel come from `make pictures`, and `danmir2` is the assembled IP.

| `pdrccm` | `nmirror` | `nibias` | `danmir2` |
|---|---|---|---|
| ![pdrccm](pdrccm.png) | ![nmirror](nmirror.png) | ![nibias](nibias.png) | ![danmir2](danmir2.png) |

## Zero-bias photodiode return

With the photodiode returned to `vss`, it sits forward-biased by V(in), the VGS of the input device, and its
100 MOhm shunt takes V(in)/100 MOhm, about a quarter of the current at 20 nA. `pdbias` is a separate small IP,
placed beside `danmir`, whose output `pdb` holds the return terminal of the photodiode at V(in). The photodiode
then sits at zero bias, its shunt takes only the offset of the buffer over 100 MOhm, and its 1 pF is bootstrapped
up to the bandwidth of the buffer. `pdbias` is a two-stage amplifier: a PMOS input pair with an NMOS mirror load,
then an NMOS stage under a cascoded PMOS source, Miller-compensated, biased from its own 1 uA reference. `fb`, its
inverting input, is joined to `pdb` at the photodiode, so the loop closes there.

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

| Pin | Direction | Use |
|---|---|---|
| `sense` | input | joined to `in` of `danmir` |
| `fb` | input | inverting input, joined to `pdb` at the photodiode |
| `pdb` | output | drives the return terminal of the photodiode and sources its current |
| `iref` | input | sinks its own 1 uA reference current |
| `vdd`, `vss` | supply | as for `danmir` |

### Results of the zero-bias connection

Every figure below comes from one run of `signoff run signoff/danmir_zb.toml`, whose files are in `build/signoff/danmir_zb`, at the five corners of `danmir`. The run ended in `SIGNOFF PASS`.

Every cell is drawn, and every bench simulates the extracted netlists of `drccm`, `pmirror`, `ibias`, `bias` and `pdbias`. Every row is the project's own.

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

The photodiode-referred gain at 20 nA in both connections, from the last level of `transfer` in the run of `danmir` in `build/signoff/danmir` and of `transfer_zb` in `build/signoff/danmir_zb`:

| Corner | ai at 20 nA, photodiode to vss | ai at 20 nA, zero bias |
|---|---|---|
| tt | 76.85 | 100.2 |
| ss | 71.19 | 101.1 |
| ss_hot | 80.02 | 99.72 |
| ff | 84.66 | 100.1 |
| ff_cold | 75.61 | 101.0 |

The next plot shows the photodiode-referred gain against the photodiode current in both connections, from the DC sweep of the `model` bench of `danmir` (dashed) and of `transfer_zb` (solid).

![gain in both connections](gain_zb.png)

### Load range of pdbias

The follower is stable with the photodiode from 0.5 pF to 2 pF, each with 0 and 5 pF from the joint to `vss` (the pad, protection and trace of an off-chip photodiode), at 20 nA, 200 nA, 1 uA and 2 uA (`phase_margin_zb_load`). The peaking and the step response hold their limits with a photodiode of 0.5 pF and 1 pF (`peaking_zb_load`, `settling_zb_load`, `overshoot_zb_load`). A 2 pF photodiode is less damped whatever the follower does, so its figures have no limit. The benches print them, and the table gives them from the same run (extracted): the worst `peaking_2p_db` of `ac_zb_load` with the wiring and current where it falls, and `overshoot_2p_pct` and `settle_2p_us` of `step_zb_load` (0.1 to 1 uA, 5 pF of wiring).

| Corner | Peaking at 2 pF (dB) | Overshoot at 2 pF (%) | Settling at 2 pF (us) |
|---|---|---|---|
| tt | 0.9670 (cwire 5p ipd 20n) | 14.92 | 1.962 |
| ss | 0.8588 (cwire 5p ipd 20n) | 11.66 | 1.841 |
| ss_hot | 1.063 (cwire 5p ipd 20n) | 14.99 | 2.532 |
| ff | 1.147 (cwire 5p ipd 200n) | 19.65 | 2.022 |
| ff_cold | 0.7886 (cwire 5p ipd 20n) | 15.02 | 1.529 |

### Layout of pdbias

| `pdbias` |
|---|
| ![pdbias](pdbias.png) |

## The pair at zero bias

`npdbias` does for the photodiode at `inp` of `danmir2` what `pdbias` does for the one at `in`. It is the mirror
image of `pdbias`, with the same pins: an NMOS input pair with a PMOS mirror load, then a PMOS stage over a
cascoded NMOS sink, Miller-compensated, biased from its own 1 uA reference. The second photodiode sits between
`inp` and the joint of `pdb` and `fb` of `npdbias`, so its current leaves `inp` into the joint and `npdbias`
sinks it there. With `pdbias` on the first photodiode, both photodiodes sit at zero bias, and the joined outputs
carry 100 (I(in) - I(inp)) down to 20 nA.

```
              +-------------+
   inp <------+  danmir2    |   inp sources the second photocurrent Ip
    |         +-------------+
    |   photodiode: Ip, 1 pF, 100 MOhm
    +--------|>|--------+---- pdb ----+
    |                   |             |
    |                   +---- fb -----+   (joined at the photodiode)
    |            +------+-------------+-----+
    +-- sense -->|  npdbias   two-stage     |<--- iref (sinks 1 uA)
                 |  NMOS input pair,        |
                 |  sinks Ip at pdb         |
                 +--------------------------+
```

| Pin | Direction | Use |
|---|---|---|
| `sense` | input | joined to `inp` of `danmir2` |
| `fb` | input | inverting input, joined to `pdb` at the photodiode |
| `pdb` | output | drives the return terminal of the photodiode and sinks its current |
| `iref` | input | sinks its own 1 uA reference current |
| `vdd`, `vss` | supply | as for `danmir` |

### Results of the pair at zero bias

Every figure below comes from one run of `signoff run signoff/danmir2_zb.toml`, whose files are in `build/signoff/danmir2_zb`, at the five corners of `danmir`. The run ended in `SIGNOFF PASS`.

Every cell is drawn, and every bench simulates the extracted netlists of `drccm`, `pmirror`, `ibias`, `bias`, `pdrccm`, `nmirror`, `nibias`, `pdbias` and `npdbias`. Every row is the project's own.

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

`startup_zb_p` steps `inp` 60 us after power-up; after a longer dark period `inp` starts nearer `vdd`, and the start-up takes longer.

With equal light of 20 nA on both photodiodes the joined current is held only as its nominal figure (`common_mode_zb_low`), because in weak inversion the mismatch of each channel is two to three times that at 1 uA. Its spread over 30 mismatch samples is printed with no limit (`common_mode_zb_low_spread`): -347.0 nA to 371.1 nA as mean -3 and +3 sigma over the corners, against 2000 nA at one output.

The photodiode-referred gain of the second channel at 20 nA in both connections, from the last level of `transfer_p` in the run of `danmir2` in `build/signoff/danmir2` (photodiode to `vdd`) and of `transfer_zb_p` in `build/signoff/danmir2_zb`:

| Corner | ai_p at 20 nA, photodiode to vdd | ai_p at 20 nA, zero bias |
|---|---|---|
| tt | 72.37 | 99.46 |
| ss | 65.04 | 99.60 |
| ss_hot | 76.88 | 99.61 |
| ff | 81.73 | 99.88 |
| ff_cold | 69.97 | 99.56 |

The next plot shows the photodiode-referred gain of the second channel against its photodiode current, from the DC sweeps of `transfer_zb_p` (zero bias, solid) and of `open_zb_p` (photodiode to `vdd`, with `pdb` driving only `fb`, dashed) in the same run.

![gain of the second channel in both connections](gain_zb_p.png)

### Load range of npdbias

The load range of `npdbias` is that of `pdbias`: the photodiode at `inp` from 0.5 pF to 2 pF, each with 0 and 5 pF from the joint to `vss`, at 20 nA, 200 nA, 1 uA and 2 uA (`phase_margin_zb_p_load`), and the peaking and step limits at 0.5 pF and 1 pF (`peaking_zb_p_load`, `settling_zb_p_load`, `overshoot_zb_p_load`). The figures with a 2 pF photodiode have no limit. The table gives them from the same run (extracted): the worst `peaking_2p_db` of `ac_zb_p_load` with the wiring and current where it falls, and `overshoot_2p_pct` and `settle_2p_us` of `step_zb_p_load` (0.1 to 1 uA, 5 pF of wiring).

| Corner | Peaking at 2 pF (dB) | Overshoot at 2 pF (%) | Settling at 2 pF (us) |
|---|---|---|---|
| tt | 1.086 (cwirep 5p ip 200n) | 16.41 | 2.513 |
| ss | 0.9834 (cwirep 5p ip 20n) | 12.70 | 2.396 |
| ss_hot | 1.138 (cwirep 5p ip 200n) | 16.26 | 3.285 |
| ff | 1.434 (cwirep 5p ip 200n) | 20.72 | 2.550 |
| ff_cold | 1.032 (cwirep 5p ip 200n) | 16.73 | 1.916 |

### Layout of npdbias

| `npdbias` |
|---|
| ![npdbias](npdbias.png) |
