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

## Results

All figures are from the schematic: the xschem leaves with estimated wire
loads, nothing drawn or extracted yet. The corner columns come from
`signoff run signoff/danmir.toml` (five corners: tt 3.3 V 27 C, ss 3.0 V
-40 C, ss_hot 3.0 V 105 C, ff 3.6 V 105 C, ff_cold 3.6 V -40 C). The tt column
comes from `make` (`signoff sim` of each bench at tt).

| Row | Limit | tt | Worst over the corners | View | Bench |
|---|---|---|---|---|---|
| gain `ai` at 1 uA, mean +-3 sigma of 30 samples | 92 to 108 | 96.2 to 104.1 | 96.0 to 105.1 (ff_cold) | schematic | `gain` |
| bandwidth | >= 700 kHz | 1306 kHz | 1116 kHz (ss_hot) | schematic | `ac` |
| THD, 1 uA + 0.8 uA peak at 10 kHz | <= -40 dB | -48.6 dB | -47.2 dB (ss) | schematic | `thd` |
| input noise, 1 kHz to 1 MHz | <= 2.5 nA rms | 0.48 nA | 0.51 nA (ff) | schematic | `noise` |
| phase margin, 20 nA to 2 uA | >= 45 deg | 71.9 deg (2 uA) | 69.8 deg (ff_cold, 2 uA) | schematic | `loop` |
| settling after 0.1 to 1 uA | <= 3 us | 0.69 us | 0.82 us (ss_hot) | schematic | `step` |
| start-up from zero input | <= 10 us | 1.39 us | 1.47 us (ss_hot) | schematic | `startup` |
| quiescent current | <= 12 uA, tt only | 2.06 uA | | schematic | `startup` |
| `ai_pin` from power-up, 20 nA to 2 uA | 92 to 108 | 100.1 to 101.2 | 102.6 (ss, 200 nA) | schematic | `transfer` |
| V(y) - V(in) at 1 uA (own row) | within 10 mV | 4.4 mV | 7.6 mV (ff) | schematic | `gain` |
| model against transistors | <= 0.3 dB | pending | pending | | `model` |

At tt the single run gives `ai` = 100.09 and `ai_pin` = 100.75 at 1 uA
(`gain`). The photodiode-referred gain at 20 nA is 76.9 at tt (`transfer`),
because the 100 MOhm shunt of the photodiode takes about a quarter of the
current at V(in) = 0.47 V. No diode-input mirror avoids that, so the function
rows hold `ai_pin`, and the stretch row on `ai` from 20 nA to 2 uA is missed
at 20 nA. The input capacitance is 1.66 pF, photodiode included (`ac`). The
regulator ratio is wN = 1, two N5 units, from `make cf-sweep CORNER=tt`
(`records/cf-sweep-tt.txt`).

## Status

The last line of the sign-off is `SIGNOFF OPEN`, because the items in
`signoff/pending` are not done yet: the drawn and extracted `drccm` and
`pmirror`, the real-number model with its `model` bench and agreement row,
`long-thd`, the datasheet, the planted faults and the runs at the corner
crossings. Only `SIGNOFF PASS` is signed off.

## Use

The project needs these tools on the machine:

- `signoff`, the project's sign-off command. Only a last line of
  `SIGNOFF PASS` is signed off.
- ngspice 45, xschem, and the IHP SG13G2 kit under `$PDK_ROOT`.
- Python 3.11 with numpy and pytest (`.ci/run` installs both).

| Command | Does |
|---|---|
| `make` | the typical characterisation: netlists the leaves and runs every bench at tt (`CORNER=ss` for another corner), into `build/char/` |
| `make test` | the tests of the measurement scripts, then `signoff run` on each configuration in `signoff/` |
| `make cf-sweep CORNER=tt` | sweeps wN in ngspice DC at 20 nA, 1 uA and 2 uA and prints CF, epsilon and the chosen wN |

## Files

| Path | Contents |
|---|---|
| `cells/` | the leaf schematics `drccm`, `pmirror`, `ibias`, `bias`, typed out by `cells/schematics.py` |
| `netlist/` | `danmir_core` (the leaves, wire-load estimates, loop brought out) and `danmir` |
| `benches/` | one ngspice deck per bench, and the shared bench models in `fixture.spice` |
| `meas/` | measurements of settling, THD, bandwidth and epsilon |
| `scripts/cf_sweep.py` | the wN sweep |
| `signoff/` | the configuration, the locked limits and the pending list |
| `records/` | recorded outputs of runs too long or too rare for CI |
| `doc/` | the design review table and the design notes |
