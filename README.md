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
layout.

| Row | Limit | tt | Worst over the corners | View | Bench |
|---|---|---|---|---|---|
| gain `ai` at 1 uA, mean +-3 sigma of 30 samples | 92 to 108 | 94.9 to 104.6 | 94.5 to 105.6 (ff_cold) | extracted core | `gain` |
| bandwidth | >= 700 kHz | 1302 kHz | 1113 kHz (ss_hot) | extracted core | `ac` |
| THD, 1 uA + 0.8 uA peak at 10 kHz | <= -40 dB | -48.5 dB | -47.2 dB (ss) | extracted core | `thd` |
| input noise, 1 kHz to 1 MHz | <= 2.5 nA rms | 0.48 nA | 0.51 nA (ff) | extracted core | `noise` |
| phase margin, 20 nA to 2 uA | >= 45 deg | 69.3 deg (2 uA) | 67.0 deg (ff_cold, 2 uA) | extracted core | `loop` |
| settling after 0.1 to 1 uA | <= 3 us | 0.70 us | 0.83 us (ss_hot) | extracted core | `step` |
| start-up from zero input | <= 10 us | 1.39 us | 1.49 us (ss) | extracted core | `startup` |
| quiescent current | <= 12 uA, tt only | 2.05 uA | | extracted core | `startup` |
| `ai_pin` from power-up, 20 nA to 2 uA | 92 to 108 | 100.1 to 101.2 | 102.6 (ss, 200 nA) | extracted core | `transfer` |
| V(y) - V(in) at 1 uA (own row) | within 10 mV | 4.4 mV | 7.6 mV (ff) | extracted core | `gain` |
| model against transistors | <= 0.3 dB | pending | pending | | `model` |
| area of `drccm` (stretch) | reported | 1712 um2 | | drawn | LVS |
| area of `pmirror` (stretch) | reported | 2240 um2 | | drawn | LVS |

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

## Status

The last line of the sign-off of `signoff/danmir.toml` is `SIGNOFF OPEN`,
because the items in `signoff/pending` are not done yet: the real-number model
with its `model` bench and agreement row, `long-thd`, the datasheet and the
planted fault that must move a figure of the model. Only `SIGNOFF PASS` is
signed off.

Two planted faults are in place, each a patch that signoff applies to a copy
of the project: `tests/faults/ibias_output_ratio.patch` (the output side of
`ibias` drawn at twice the W/L of its diode, caught by the regulation row of
`signoff/danmir.toml`) and `tests/faults/drccm_n2_source_via.patch` (the vss
vias of N2 on the drain strips, caught by LVS in `signoff/drccm.toml`).

## Use

The project needs these tools on the machine:

- `signoff`, the project's sign-off command. Only a last line of
  `SIGNOFF PASS` is signed off.
- ngspice 45, xschem, Magic 8.3, netgen, KLayout, and the IHP SG13G2 kit under
  `$PDK_ROOT`.
- Python 3.11 with numpy, pytest and the klayout module (`.ci/run` installs
  them), and `$PYTHON_EXE` with the klayout module for the pictures.

| Command | Does |
|---|---|
| `make` | the typical characterisation: netlists the leaves and runs every bench at tt (`CORNER=ss` for another corner), into `build/char/` |
| `make layout` | draws `drccm` and `pmirror` with Magic into `build/layout/`, then measures LU.b and the wide-line spaces |
| `make pictures` | the PNG pictures of the drawn cells in `doc/` |
| `make test` | the tests of the measurement scripts, then `signoff run` on each configuration in `signoff/` |
| `make cf-sweep CORNER=tt` | sweeps wN in ngspice DC at 20 nA, 1 uA and 2 uA and prints CF, epsilon and the chosen wN |
| `make crossings` | the short benches at the crossing corners, recorded in `records/crossings.txt` |

## Files

| Path | Contents |
|---|---|
| `cells/` | the leaf schematics `drccm`, `pmirror`, `ibias`, `bias`, typed out by `cells/schematics.py` |
| `netlist/` | `danmir_core` (the leaves, wire-load estimates of the nets to `ibias` and `bias`, loop brought out) and `danmir` |
| `layout/` | the Magic scripts of `drccm` and `pmirror`, their shared procedures, the rule measurement and the picture writer |
| `benches/` | one ngspice deck per bench, and the shared bench models in `fixture.spice` |
| `meas/` | measurements of settling, THD, bandwidth and epsilon |
| `scripts/cf_sweep.py` | the wN sweep |
| `signoff/` | the configurations (`danmir`, `drccm`, `pmirror`), the locked limits and the pending list |
| `corners/` | the configuration of the crossing corners, outside CI |
| `records/` | recorded outputs of runs too long or too rare for CI |
| `tests/` | the tests of the measurement scripts, and the planted faults in `tests/faults/` |
| `doc/` | the design review table, the design notes and the layout pictures |
