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
| `in` | sinks the photodiode current, sits at the VGS of N1 (0.33 V at ff and 20 nA to 0.81 V at ss and 2 uA) |
| `out` | sources 100 times the pin current (the benches hold it at 1.0 V through 2 kOhm, so 1.0 V to 1.4 V) |
| `iref` | sinks the 1 uA reference current |
| `vdd`, `vss` | 3.0 V to 3.6 V, ground |

While vdd ramps up from 0 V, a load returned to a live rail holds `out` above
vdd. The drain junctions of P4 then conduct into the NWell, and current flows
into `out`. With the bench load (1.0 V
through 2 kOhm) the peak is 156 uA at tt, 130 uA at ss, 174 uA at ss_hot,
172 uA at ff_cold and 212 uA at ff (`out_backflow_ua` of `signoff sim
signoff/danmir.toml startup` at each corner, drawn core extracted). It stops once vdd has risen to within a junction drop of the
output voltage. A system that powers the load before vdd must allow for it.

## Results

The core, `drccm` and `pmirror`, is drawn and extracted (capacitance only),
and every bench simulates its extracted netlist. `ibias` and `bias` are not
drawn. They are simulated from their schematics, with estimated wire loads on
their inner nodes and on the nets that reach them. Every figure below comes
from `signoff run signoff/danmir.toml` (five corners: tt 3.3 V 27 C, ss 3.0 V
-40 C, ss_hot 3.0 V 105 C, ff 3.6 V 105 C, ff_cold 3.6 V -40 C). signoff
prints these rows as met "on the schematic", because `ibias` and `bias` have no
layout. The table is the one of the datasheet, `doc/datasheet.md`, which also
holds the model's figures beside the transistors' at every corner and the
main curves.

<!-- results: written by make datasheet -->
<!-- Written by make datasheet from scripts/datasheet.py. Edit the script, not this table. -->

| Row | Limit | Typical (tt) | Worst (where) | Margin | Unit | View | Bench | Status |
|---|---|---|---|---|---|---|---|---|
| `gain`: output over photodiode current at 1 uA, untrimmed, mean +-3 sigma of 30 mismatch samples | 92 to 108 | 94.93 to 104.6 | 105.6 (ff_cold, mean +3 sigma) | 2.358 | A/A | extracted core | `gain` | met |
| `bandwidth`: -3 dB bandwidth at 1 uA with the 1 pF photodiode | >= 700 | 1302 | 1113 (ss_hot) | 412.6 | kHz | extracted core | `ac` | met |
| `thd`: THD for 1 uA plus a 0.8 uA peak sine at 10 kHz | <= -40 | -48.55 | -47.19 (ss) | 7.187 | dB | extracted core | `thd` | met |
| `noise`: input-referred noise over 1 kHz to 1 MHz, from .noise | <= 2.5 | 0.4824 | 0.5076 (ff) | 1.992 | nA rms | extracted core | `noise` | met |
| `phase_margin`: phase margin of the regulation loop from 20 nA to 2 uA | >= 45 | 69.27 to 82.16 | 67.03 (ff_cold, 2 uA) | 22.03 | deg | extracted core | `loop` | met |
| `settling`: output settled to 1 % after a 0.1 to 1 uA input step | <= 3 | 0.6985 | 0.8286 (ss_hot) | 2.171 | us | extracted core | `step` | met |
| `startup`: output within 1 % of its final value after a step from zero input to 1 uA | <= 10 | 1.394 | 1.492 (ss) | 8.508 | us | extracted core | `startup` | met |
| `quiescent`: supply current at zero input, reference current included | <= 12, tt only | 2.053 | 2.053 (tt) | 9.947 | uA | extracted core | `startup` | met |
| `model_agreement`: absolute difference between the gain of the model and that of the extracted transistors at 1 uA | <= 0.3 | 0.0001393 | 0.0001908 (ss) | 0.2998 | dB | model | `model` | met |
| `function_tt`: whole circuit from power-up, output over pin current at 2 uA, 1 uA, 200 nA and 20 nA, typical corner | 92 to 108, tt only | 100.1 to 101.2 | 101.2 (tt, 200 nA) | 6.812 | A/A | extracted core | `transfer` | met |
| `function`: whole circuit from power-up, output over pin current at 2 uA, 1 uA, 200 nA and 20 nA, every corner | 92 to 108 | 100.1 to 101.2 | 102.6 (ss, 200 nA) | 5.430 | A/A | extracted core | `transfer` | met |
| `gain_range`: output over photodiode current within 3 % from 20 nA to 2 uA at typical (stretch) | 97 to 103, tt only | 76.85 to 100.1 | 76.85 (tt, 20 nA) | -20.15 | A/A | extracted core | `transfer` | missed |
| `thd_typical`: THD at typical (stretch) | <= -46, tt only | -48.55 | -48.55 (tt) | 2.548 | dB | extracted core | `thd` | met |
| `area_drccm`: drawn area of the regulated NMOS mirror (stretch) | reported | 1712 |  | no limit | um2 | drawn layout | layout | measured |
| `area_pmirror`: drawn area of the PMOS output mirror (stretch) | reported | 2240 |  | no limit | um2 | drawn layout | layout | measured |
| `regulation`: V(y) - V(in) at 1 uA: VGS of N3 against VDS of N1 at the built wN (own row) | -10 to 10 | 4.375 | 7.613 (ff) | 2.387 | mV | extracted core | `gain` | met |
| `model_gain`: gain of danmir_model at 1 uA, fitted from the corner's transistor runs (own row) | 92 to 108 | 100.1 | 100.5 (ss) | 7.486 | A/A | model | `model` | met |

<!-- end of results -->

At tt the single run gives `ai` = 100.09 and `ai_pin` = 100.75 at 1 uA
(`gain`). The photodiode-referred gain at 20 nA is 76.9 at tt (`transfer`),
because the 100 MOhm shunt of the photodiode takes about a quarter of the
current at V(in) = 0.47 V. No diode-input mirror avoids that, so the function
rows hold `ai_pin`, and the stretch row on `ai` from 20 nA to 2 uA is missed
at 20 nA. The input capacitance is 1.67 pF at tt, photodiode included, and at
most 1.72 pF at ff_cold (`cin_pf` of `ac`). The regulator ratio is wN = 1, two
N5 units, from `make cf-sweep CORNER=tt` (`records/cf-sweep-tt.txt`, run on
the schematic).

Each drawn cell also has its own sign-off, `signoff/drccm.toml` and
`signoff/pmirror.toml`, with DRC in the kit's KLayout deck, LVS, extraction
and one row on the cell alone at tt, ss and ff. Both end in `SIGNOFF PASS`.

| Cell | Row | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| `drccm` | stage 1 ratio I(x)/I(in) at 1 uA (`drccm_ratio`) | 9.8 to 10.3 | 10.077 | 10.129 | 10.020 |
| `pmirror` | stage 2 ratio I(out)/I(x) at 10 uA (`pmirror_ratio`) | 9.8 to 10.2 | 10.002 | 10.003 | 10.001 |

`make layout` also measures the latch-up tie distance (LU.b) and the wide-line
spaces on the written GDS and stops when either rule is broken. The pictures
below come from `make pictures`.

| `drccm` | `pmirror` |
|---|---|
| ![drccm](doc/drccm.png) | ![pmirror](doc/pmirror.png) |

The short benches of the whole circuit (`gain`, `ac`, `loop`, `step`,
`startup`) also ran once at the crossings of the specification's ranges that
the five corners leave out: ss at 3.6 V and -40 C, ff at 3.0 V and 105 C, and
ff and ss transistors against wcs and bcs passives at 3.3 V and 27 C
(`make crossings`, configuration `corners/crossings.toml`, outside CI). Every
row was met there, on the schematic in `records/crossings-schematic.txt` and
on the extracted core in `records/crossings.txt`.

## Model

`danmir_model` (`model/danmir_model.sv`) is a real-number SystemVerilog model
for Icarus (`-g2012`). Its output current is A(i) i through one pole p(i),
both taken at the instantaneous photocurrent i, plus k2 (i - Idc)^2. It reads
A and p at 20 rows from 20 nA to 2 uA, Idc and k2 from a table that
`model/fit.py` writes. The `model` bench of `signoff/danmir.toml` makes that
table at each corner from the extracted core: a DC sweep for A, AC runs at 13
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

The last line of the sign-off of `signoff/danmir.toml` is `SIGNOFF PASS`, and
`signoff/pending` is empty. Only `SIGNOFF PASS` is signed off.

Three planted faults are in place, each a patch that signoff applies to a copy
of the project:

| Patch | Slip | Caught by |
|---|---|---|
| `tests/faults/ibias_output_ratio.patch` | the output side of `ibias` at twice the W/L of its diode | the regulation row of `signoff/danmir.toml` |
| `tests/faults/drccm_n2_source_via.patch` | the vss vias of N2 on the drain strips | LVS in `signoff/drccm.toml` |
| `tests/faults/drccm_sense_to_input.patch` | the sense port of `drccm` wired to `in` in `danmir_core` | the model's own gain row `model_gain` of `signoff/danmir.toml` |

## Use

The project needs these tools on the machine:

- `signoff`, the project's sign-off command. Only a last line of
  `SIGNOFF PASS` is signed off.
- ngspice 45, xschem, Magic 8.3, netgen, KLayout, and the IHP SG13G2 kit under
  `$PDK_ROOT`.
- Icarus Verilog 13 (`iverilog`, `vvp`) for the model.
- Python 3.11 with numpy, pytest, matplotlib and the klayout module (`.ci/run`
  installs them), and `$PYTHON_EXE` with the klayout module for the pictures.

| Command | Does |
|---|---|
| `make` | the typical characterisation: netlists the leaves and runs every bench at tt (`CORNER=ss` for another corner), into `build/char/` |
| `make layout` | draws `drccm` and `pmirror` with Magic into `build/layout/`, then measures LU.b and the wide-line spaces |
| `make pictures` | the PNG pictures of the drawn cells in `doc/` |
| `make test` | the tests of the measurement scripts, then `signoff run` on each configuration in `signoff/` |
| `make cf-sweep CORNER=tt` | sweeps wN in ngspice DC at 20 nA, 1 uA and 2 uA and prints CF, epsilon and the chosen wN |
| `make crossings` | the short benches at the crossing corners, recorded in `records/crossings.txt` |
| `make model CORNER=ss` | fits `danmir_model` at one corner from the extracted core and prints its gain, bandwidth and THD beside the transistors' |
| `make long-thd` | long model spectra at tt and ss, recorded in `records/` |
| `make datasheet` | `doc/datasheet.md`, its plots and the results table above, from the last `signoff run signoff/danmir.toml` |

## Files

| Path | Contents |
|---|---|
| `cells/` | the leaf schematics `drccm`, `pmirror`, `ibias`, `bias`, typed out by `cells/schematics.py` |
| `netlist/` | `danmir_core` (the leaves, wire-load estimates of the nets to `ibias` and `bias`, loop brought out) and `danmir` |
| `layout/` | the Magic scripts of `drccm` and `pmirror`, their shared procedures, the rule measurement and the picture writer |
| `benches/` | one ngspice deck per bench, and the shared bench models in `fixture.spice` |
| `meas/` | measurements of settling, THD, bandwidth and epsilon |
| `model/` | `danmir_model` and its bench, the fit, the model bench flow, its ngspice decks and the long spectra |
| `scripts/cf_sweep.py` | the wN sweep |
| `scripts/datasheet.py` | the datasheet writer |
| `signoff/` | the configurations (`danmir`, `drccm`, `pmirror`), the locked limits and the pending list |
| `corners/` | the configuration of the crossing corners, outside CI |
| `records/` | recorded outputs of runs too long or too rare for CI |
| `tests/` | the tests of the measurement scripts, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet with its plots, the design review table, the design notes and the layout pictures |
