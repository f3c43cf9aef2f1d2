#!/usr/bin/env python3
"""Writes doc/datasheet.md, its plots and the README results block from the last signoff run."""

import argparse
import csv
import io
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib import ticker  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas.wrdata import MeasError, read  # noqa: E402

WRITTEN_BY = "<!-- Written by make datasheet from scripts/datasheet.py. Edit the script, not this {}. -->"
BEGIN = "<!-- results: written by make datasheet -->"
END = "<!-- end of results -->"
BEGIN2 = "<!-- results of danmir2: written by make datasheet -->"
END2 = "<!-- end of results of danmir2 -->"
BEGIN3 = "<!-- results of the zero-bias connection: written by make datasheet -->"
END3 = "<!-- end of results of the zero-bias connection -->"
BEGIN4 = "<!-- results of the pair at zero bias: written by make datasheet -->"
END4 = "<!-- end of results of the pair at zero bias -->"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
LONG_THD_HEADER = ["level_a", "peak_a", "freq_hz", "periods", "thd_db", "status"]

# signoff's words for a measured row, in its items and in its stretch notes
JUDGED = re.compile(r"(?P<value>-?\d[\d.]*(?:e[-+]?\d+)?) (?:(?P<unit>[^()]*) )?\([^()]*\) at (?P<where>[^;]+)(; .*)?")
SPREAD = re.compile(r"values from (?P<low>-?\d[\d.]*(?:e[-+]?\d+)?) to (?P<high>-?\d[\d.]*(?:e[-+]?\d+)?)")
STRETCH = re.compile(r"stretch row (?P<name>\S+), (?P<status>met|missed|measured)(?: on the schematic)?: (?P<text>.*)")

CURVES2 = {"step": ("step_p", "step.txt", ["time", "iout"])}
CURVES3 = {"dc": ("transfer_zb", "dc.txt", ["i-sweep", "i(vout)", "i(vpin)"])}
CURVES4 = {"dc": ("transfer_zb_p", "dc.txt", ["i-sweep", "i(voutn)", "i(vpinp)"]),
           "dc_vdd": ("open_zb_p", "dc.txt", ["i-sweep", "i(voutn)", "i(vpinp)"])}
CURVES = {
    "dc": ("model", "dc.txt", ["i-sweep", "i(vout)", "i(vpin)"]),
    "ac": ("ac", "ac.txt", ["frequency", "gain"]),
    "step": ("step", "step.txt", ["time", "iout"]),
    "noise": ("noise", "noise.txt", ["frequency", "inoise_spectrum"]),
}
MODEL_FIGURES = {
    "gain_model": "gain, model (A/A)", "gain_transistors": "gain, transistors (A/A)",
    "bw_model_khz": "bandwidth, model (kHz)", "bw_transistors_khz": "bandwidth, transistors (kHz)",
    "thd_model_db": "THD, model (dB)", "thd_transistors_db": "THD, transistors (dB)",
    "k2_per_a": "second-order coefficient k2 of the model (1/A)", "gain_error_db": "gain error of the model (dB)",
}

DESCRIPTION = """\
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
current into `in`, which takes the `gain` row above its 108 at ss and ff_cold."""

DESCRIPTION2 = """\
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
| `outn` | output | sinks 100 times the current out of `inp` |"""

DESCRIPTION3 = """\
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
| `vdd`, `vss` | supply | as for `danmir` |"""


DESCRIPTION4 = """\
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
| `vdd`, `vss` | supply | as for `danmir` |"""


class DatasheetError(Exception):
    pass


# inputs

def read_text(path, hint=""):
    try:
        with open(path, newline="") as stream:
            return stream.read()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file{hint}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: can't be read ({error})") from None


def load_config(path):
    try:
        config = tomllib.loads(read_text(path))
        limits_paths = [config["include"]] if isinstance(config.get("include"), str) else config.get("include", [])
        limits = [tomllib.loads(read_text(name)) for name in limits_paths]
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} or the limits it includes: {error}") from None
    corners = [corner for part in limits + [config] for corner in part.get("corner", [])]
    rows = [dict(row, own=False) for part in limits for row in part.get("spec", [])]
    rows += [dict(row, own=True) for row in config.get("spec", [])]
    if "tt" not in [corner.get("name") for corner in corners] or not rows:
        raise DatasheetError(f"{path}: needs a corner named tt and [[spec]] rows")

    # a [[cell]] entry is laid over [library], and an empty layout takes the library's away
    library = config.get("library", {})
    cells = {name: library for name in library.get("cells", [])}
    for entry in config.get("cell", []):
        cells[entry["name"]] = cells.get(entry["name"], library) | entry
    layouts = {name: entry["layout"].replace("{cell}", name) for name, entry in cells.items() if entry.get("layout")}
    return {"path": str(path), "name": config.get("name", Path(path).stem), "limits": limits_paths,
            "corners": corners, "rows": rows, "cells": list(cells), "layouts": layouts}


def read_report(path, config):
    try:
        report = json.loads(read_text(path, f" (run signoff run {config['path']} first)"))
        spec, verdict, inputs = report["checks"]["spec"], report["verdict"], report["inputs"]
        items = {item["name"]: item for item in spec["items"]}
        notes = {match["name"]: match for match in map(STRETCH.fullmatch, spec["notes"]) if match}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: not a signoff report with a spec check ({error!r})") from None
    if report.get("name") != config["name"]:
        raise DatasheetError(f"{path}: a run of {report.get('name')}, not of {config['name']}")

    # a run from before a cell was drawn would put the wrong view on every row
    older = [cell for cell, layout in config["layouts"].items() if layout not in inputs]
    if older:
        raise DatasheetError(f"{path}: the run did not read the layout of {', '.join(older)}; "
                             f"run signoff run {config['path']} again")

    judged = {}
    for row in config["rows"]:
        name, item = row["name"], items.get(row["name"])
        if row.get("stretch") and name in notes:
            status, text = notes[name]["status"], notes[name]["text"]
        elif not row.get("stretch") and item:
            status = ("met" if item.get("status") == "pass" else "missed") + " (pending)" * bool(item.get("pending"))
            text = str(item.get("text"))
        else:
            raise DatasheetError(f"{path}: signoff did not judge row {name}, or did not measure it")
        match = JUDGED.fullmatch(text)
        if not match or (match["unit"] or "") != row.get("unit", ""):
            raise DatasheetError(f"{path}: no figure of row {name} in {text!r}")
        judged[name] = {"status": status, "worst": f"{number(float(match['value']))} ({match['where']})",
                        "text": text}
    return verdict, judged


def read_typical(path):
    typical = {}
    try:
        for line in csv.DictReader(read_text(path, " (run signoff run first)").splitlines(), strict=True):
            if re.split("[ ,]", line["where"])[0] == "tt":
                typical.setdefault(line["row"], []).append(float(line["value"]))
    except (KeyError, TypeError, ValueError, csv.Error) as error:
        raise DatasheetError(f"{path}: not a values.csv of signoff ({error!r})") from None
    if not typical:
        raise DatasheetError(f"{path}: no figure at tt")
    return typical


def read_curves(spec_dir, corners, wanted=CURVES):
    curves = {}
    for name, (bench, file, columns) in wanted.items():
        for corner in corners:
            path = spec_dir / bench / corner / file
            try:
                found, curves[name, corner] = read(path, len(columns), scale=columns[0])
            except MeasError as error:
                raise DatasheetError(str(error)) from None
            if [column.lower() for column in found] != columns:
                raise DatasheetError(f"{path}: columns {' '.join(found)}, expected {' '.join(columns)}")
    return curves


def read_log_figures(path, names):
    figures = {}
    for line in read_text(path).splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip() in names:
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise DatasheetError(f"{path}: does not parse: {line!r}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{path}: no line for {', '.join(missing)}")
    return figures


def read_load_range(run, corners, ac="ac_zb_load", step_bench="step_zb_load", cpd="cpd"):
    """A corner each: the worst peaking with a 2 pF photodiode over the runs of the load bench ac that print it,
    where it falls, and the overshoot and settling of the bench step_bench with 2 pF."""
    figures = {}
    for corner in corners:
        points = sorted((run / "spec" / ac).glob(f"{corner}_{cpd}_1p_*"))
        if not points:
            raise DatasheetError(f"{run / 'spec' / ac}: no run of {corner} with the 1 pF photodiode")
        peaking = [(read_log_figures(point / "run.log", ["peaking_2p_db"])["peaking_2p_db"],
                    point.name.removeprefix(f"{corner}_{cpd}_1p_")) for point in points]
        worst, where = max(peaking, key=lambda pair: pair[0])
        step = read_log_figures(run / "spec" / step_bench / corner / "post.log",
                                ["overshoot_2p_pct", "settle_2p_us"])
        figures[corner] = (worst, where, step["overshoot_2p_pct"], step["settle_2p_us"])
    return figures


def read_log_series(path, name):
    """Every value printed under one name, in the order of the log."""
    values = []
    for line in read_text(path).splitlines():
        found, equals, value = line.partition(" = ")
        if equals and found.strip() == name:
            try:
                values.append(float(value))
            except ValueError:
                raise DatasheetError(f"{path}: does not parse: {line!r}") from None
    if not values:
        raise DatasheetError(f"{path}: no line for {name}")
    return values


def read_long_thd(records, corners):
    """Each record as (level, frequency, THD) of its runs. A run that failed has the THD nan."""
    found = {}
    for corner in corners:
        path = Path(records) / f"long-thd-{corner}.txt"
        if not path.exists():
            continue
        lines = [line.split() for line in read_text(path).splitlines() if line.strip() and line[0] not in "$#"]
        if not lines or lines[0] != LONG_THD_HEADER:
            raise DatasheetError(f"{path}: no header {' '.join(LONG_THD_HEADER)}")
        found[corner] = []
        for fields in lines[1:]:
            try:
                level, _, frequency, _, thd = map(float, fields[:5])
            except ValueError:
                raise DatasheetError(f"{path}: does not parse: {' '.join(fields)!r}") from None
            if fields[5:6] != ["ok" if math.isfinite(thd) else "failed:"]:
                raise DatasheetError(f"{path}: neither ok nor failed: {' '.join(fields)!r}")
            found[corner].append((level, frequency, thd))
    return found


# words and tables

def number(value, digits=4):
    """Four significant digits, never in exponent form."""
    if value == 0:
        return "0"
    text = f"{value:.{max(0, digits - 1 - math.floor(math.log10(abs(value))))}f}"
    return "0" if float(text) == 0 else text


def and_list(names):
    names = [f"`{name}`" for name in names]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def table(columns, rows):
    lines = ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    return "\n".join(lines + ["| " + " | ".join(row) + " |" for row in rows])


def view_of(config, figure=""):
    schematic = [cell for cell in config["cells"] if cell not in config["layouts"]]
    if figure.startswith("model."):
        return "model"
    if figure.endswith((".area_um2", ".width_um", ".height_um")):
        return "drawn layout"
    if len(schematic) == len(config["cells"]):
        return "schematic"
    return f"extracted, {and_list(schematic)} from schematic" if schematic else "extracted"


def limit_text(row, corners):
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f">= {row['min']:g}"
    elif "max" in row:
        text = f"<= {row['max']:g}"
    else:
        text = "reported"
    if row.get("corners") and row["corners"] != corners:
        text += ", " + " and ".join(row["corners"]) + " only"
    return text


def results_table(config, judged, typical):
    corners = [corner["name"] for corner in config["corners"]]
    lines = []
    for row in config["rows"]:
        title = f"`{row['name']}`: {row.get('about', '')}" + " (stretch)" * bool(row.get("stretch"))
        found = sorted(typical.get(row["name"], []))
        typical_text = " to ".join(number(value) for value in sorted({found[0], found[-1]})) if found else ""
        view = view_of(config, row["figure"])
        bench = "layout" if view == "drawn layout" else f"`{row['figure'].split('.')[0]}`"
        lines.append([title + " (own row)" * row["own"], limit_text(row, corners), typical_text,
                      judged[row["name"]]["worst"], row.get("unit", ""), view, bench, judged[row["name"]]["status"]])
    return table(["Row", "Limit", "Typical (tt)", "Worst (where)", "Unit", "View", "Bench", "Status"], lines)


def picture_table(cells):
    return table([f"`{cell}`" for cell in cells], [[f"![{cell}]({cell}.png)" for cell in cells]])


def limit_of(rows, figure, side):
    return next((row[side] for row in rows if row["figure"] == figure and side in row and not row.get("stretch")), None)


# plots

def new_plot(title, series):
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    axes.set_title(title, fontsize="small")
    palette = plt.get_cmap("tab10").colors
    return figure, axes, {each: palette[index % len(palette)] for index, each in enumerate(series)}


def plain_log_ticks(axis):
    axis.set_major_locator(ticker.LogLocator(subs=(1.0, 2.0, 5.0)))
    axis.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axis.set_minor_formatter(ticker.NullFormatter())


def png(figure, axes, xlabel, ylabel, columns=1):
    axes.set(xlabel=xlabel, ylabel=ylabel)
    axes.legend(fontsize="small", ncol=columns)
    buffer = io.BytesIO()
    figure.tight_layout()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    return buffer.getvalue()


def plot_gain(curves, corners, title):
    figure, axes, colors = new_plot(title, corners)
    for corner, color in colors.items():
        ipd, iout, ipin = curves["dc", corner].T
        axes.semilogx(ipd * 1e6, iout / ipd, color=color, label=corner)
        axes.semilogx(ipd * 1e6, iout / ipin, color=color, linestyle="--")
    axes.plot([], [], color="black", label="ai")
    axes.plot([], [], color="black", linestyle="--", label="ai_pin")
    plain_log_ticks(axes.xaxis)
    return png(figure, axes, "photodiode current Ipd (uA)", "current gain (A/A)", 2)


def plot_connections(vss, zero_bias, corners, title):
    figure, axes, colors = new_plot(title, corners)
    for corner, color in colors.items():
        for curves, style in ((zero_bias, "-"), (vss, "--")):
            ipd, iout, _ = curves["dc", corner].T
            axes.semilogx(ipd * 1e6, iout / ipd, color=color, linestyle=style,
                          label=corner if style == "-" else None)
    axes.plot([], [], color="black", label="zero bias")
    axes.plot([], [], color="black", linestyle="--", label="to vss")
    plain_log_ticks(axes.xaxis)
    return png(figure, axes, "photodiode current Ipd (uA)", "photodiode-referred gain ai (A/A)", 2)


def plot_connections_p(curves, corners, title):
    figure, axes, colors = new_plot(title, corners)
    for corner, color in colors.items():
        for name, style in (("dc", "-"), ("dc_vdd", "--")):
            ipd, iout, _ = curves[name, corner].T
            axes.semilogx(ipd * 1e6, iout / ipd, color=color, linestyle=style,
                          label=corner if style == "-" else None)
    axes.plot([], [], color="black", label="zero bias")
    axes.plot([], [], color="black", linestyle="--", label="to vdd")
    plain_log_ticks(axes.xaxis)
    return png(figure, axes, "photodiode current Ip at inp (uA)", "photodiode-referred gain ai_p (A/A)", 2)


def plot_spectrum(curves, corners, title, name, ylabel, scale=1, bandwidth=None):
    figure, axes, colors = new_plot(title, corners)
    for corner, color in colors.items():
        frequency, value = curves[name, corner].T
        axes.loglog(frequency, value * scale, color=color, label=corner)
    if bandwidth is not None:
        axes.axvline(bandwidth * 1e3, color="grey", linestyle=":", label=f"{bandwidth:g} kHz")
    plain_log_ticks(axes.yaxis)
    return png(figure, axes, "frequency (Hz)", ylabel)


def plot_step(curves, corners, title):
    figure, axes, colors = new_plot(title, corners)
    for corner, color in colors.items():
        time, iout = curves["step", corner].T
        shown = (time >= 38e-6) & (time <= 46e-6)
        axes.plot(time[shown] * 1e6, iout[shown] * 1e6, color=color, label=corner)
    axes.set_xlim(38, 46)
    return png(figure, axes, "time (us)", "output current (uA)")


def plot_thd(records, limit):
    frequencies = sorted({frequency for runs in records.values() for _, frequency, _ in runs})
    figure, axes, colors = new_plot("make long-thd, model", frequencies)
    for style, (corner, runs) in zip(["-", "--", ":", "-."] * 4, records.items()):
        for frequency, color in colors.items():
            shown = sorted((level * 1e6, thd) for level, each, thd in runs if each == frequency and math.isfinite(thd))
            if shown:
                axes.semilogx(*zip(*shown), color=color, linestyle=style, marker="o", markersize=3,
                              label=f"{frequency / 1e3:g} kHz, {corner}")
    if limit is not None:
        axes.axhline(limit, color="grey", linestyle=":", label=f"{limit:g} dB")
    plain_log_ticks(axes.xaxis)
    return png(figure, axes, "input level (uA)", "THD (dB)", 2)


# the datasheet

def views_text(config):
    drawn = [cell for cell in config["cells"] if cell in config["layouts"]]
    schematic = [cell for cell in config["cells"] if cell not in drawn]
    if not drawn:
        text = f"No cell is drawn yet, so every bench simulates the schematics of {and_list(schematic)}."
    elif not schematic:
        text = f"Every cell is drawn, and every bench simulates the extracted netlists of {and_list(drawn)}."
    else:
        text = (f"{and_list(drawn)} are drawn, and every bench simulates their extracted netlists with "
                f"{and_list(schematic)} from their schematics.")
    figures = [row["figure"] for row in config["rows"]]
    if any(figure.startswith("model.") for figure in figures):
        text += " The model rows are figures of the real-number model, fitted from the same netlists."
    if any(figure.endswith(".area_um2") for figure in figures):
        text += " The areas are the bounding boxes of the drawn layout."
    return text


def long_thd_text(records, corners, limit):
    if not records:
        return ("No long-thd record exists yet (`records/long-thd-CORNER.txt`, written by `make long-thd`), so "
                "there is no curve of THD against input level.")
    text = (f"The next plot shows the THD of the long spectra against input level, one line for each frequency, "
            f"from {and_list(f'records/long-thd-{corner}.txt' for corner in records)} (`make long-thd`, model). "
            "The level is the DC input current, and each run adds the sine peak given in its record. The THD "
            "rises towards low levels and high frequencies, because the pole of the input node falls with the "
            "current and moves within each period of a deep modulation. The THD row of the specification is "
            "taken at 1 uA and 10 kHz.")
    if limit is not None:
        text += f" The dotted line is the THD limit of {limit:g} dB."
    missing = [corner for corner in corners if corner not in records]
    if missing:
        text += f" No record exists for {and_list(missing)}."
    failed = sum(math.isnan(thd) for runs in records.values() for _, _, thd in runs)
    if failed:
        text += f" The plot leaves out the runs that failed ({failed}, see the records)."
    return text + "\n\n![THD against input level](thd.png)"


def datasheet(config, verdict, judged, typical, model, peaks, records, pictures, run):
    corners = [corner["name"] for corner in config["corners"]]
    command = f"signoff run {config['path']}"
    view = view_of(config)
    low, high = min(peaks, key=peaks.get), max(peaks, key=peaks.get)
    corner_rows = [[corner["name"], corner["process"], f"{corner['vdd']:.1f} V", f"{corner['temp']:g} C",
                    ", ".join(f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner) or "typical"]
                   for corner in config["corners"]]
    model_rows = [[title] + [number(model[corner][key]) for corner in corners] for key, title in MODEL_FIGURES.items()]
    parts = [
        WRITTEN_BY.format("file"),
        DESCRIPTION,
        "While `vdd` ramps up from 0 V, a load returned to a live rail holds `out` above `vdd`, and current flows "
        "into `out` through the drain junctions of the output devices. With the bench load its peak is "
        f"{peaks[low]:.0f} uA ({low}) to {peaks[high]:.0f} uA ({high}), from `out_backflow_ua` of the `startup` "
        f"bench in `{command}` ({view}). It stops once `vdd` is within a junction drop of the output, and a "
        "system that powers the load before `vdd` must allow for it.",
        f"The benches hold these conditions. Every row is judged at the corners below, taken from "
        f"{and_list(config['limits'])}, unless the row names fewer.",
        table(["Corner", "MOS", "Supply", "Temperature", "Passives and HBT"], corner_rows),
        "## Results",
        f"Every figure below comes from one run of `{command}`, whose files are in `{run}`. The run ended in "
        f"`SIGNOFF {verdict}`." + " Only `SIGNOFF PASS` is signed off." * (verdict != "PASS"),
        views_text(config),
        "The typical column holds the figures at tt. The worst figure, where it was taken and the status are "
        "signoff's own judgement of the row over every corner that the row names. The rows marked own are "
        f"the project's, from `{config['path']}`, and the others are the specification's.",
        results_table(config, judged, typical),
        "### Model against transistors",
        "The `model` bench fits the real-number model at each corner from transistor runs and compares the two "
        f"at 1 uA (`spec/model/CORNER/command.log` of `{command}`). The rows marked model are figures of the "
        f"real-number model, and those marked transistors are simulated ({view}).",
        table(["Figure at 1 uA"] + corners, model_rows),
        "## Curves",
        f"Every curve below comes from the same run of `{command}` ({view}) unless it says otherwise, with one "
        "colour for each corner.",
        "The first plot shows the gain against photodiode current, `ai` = I(out)/Ipd (solid) and `ai_pin` = "
        "I(out)/I(in) (dashed), from the DC sweep of the `model` bench (`spec/model/CORNER/dc.txt`). `ai` falls "
        "at low current because the 100 MOhm shunt of the photodiode takes part of its current.",
        "![gain against input current](gain.png)",
        "The AC response |Iout/Ipd| at 1 uA comes from the `ac` bench (`spec/ac/CORNER/ac.txt`). The dotted "
        "line is the bandwidth limit.",
        "![AC response](ac.png)",
        "The step response shows the output current for an input step from 0.1 uA to 1 uA at 40 us, from the "
        "`step` bench (`spec/step/CORNER/step.txt`).",
        "![step response](step.png)",
        long_thd_text(records, corners, limit_of(config["rows"], "thd.thd_db", "max")),
        "The input-referred noise density from 1 kHz to 1 MHz at 1 uA comes from the `noise` bench "
        "(`spec/noise/CORNER/noise.txt`).",
        "![input noise density](noise.png)",
    ]
    if pictures:
        parts += ["## Layout",
                  "The pictures of the drawn cells come from `make pictures`"
                  + (", and `danmir` is the assembled IP." if "danmir" in pictures else "."),
                  picture_table(pictures)]
    return "\n\n".join(parts) + "\n"


def second_channel(config, verdict, judged, typical, vinp, run, pictures=()):
    command = f"signoff run {config['path']}"
    view = view_of(config)
    low, high = min(vinp.values()), max(vinp.values())
    return "\n\n".join([
        DESCRIPTION2,
        "The benches return the second photodiode to `vdd`, the mirror of the first, so that its 100 MOhm shunt "
        "sees the VSG of the input device as the first one sees its VGS, and takes current from the pin as the "
        "first one does. A photodiode at `inp` that is reverse-biased to `vss` instead adds V(inp)/100 MOhm to the "
        f"current out of `inp`. With V(inp) of {low:.2f} V to {high:.2f} V at 1 uA over the corners (`vinp` of the "
        f"`gain_p` bench in `{command}`, {view}), that is {low * 10:.0f} nA to {high * 10:.0f} nA, and "
        f"{low:.2f} uA to {high:.2f} uA more current sunk at `outn`.",
        "### Results of danmir2",
        f"Every figure below comes from one run of `{command}`, whose files are in `{run}`, at the five corners of "
        f"`danmir`. The run ended in `SIGNOFF {verdict}`." + " Only `SIGNOFF PASS` is signed off." * (verdict != "PASS"),
        views_text(config) + " Every row is the project's own.",
        results_table(config, judged, typical),
        "The step response of `outn` for a step from 0.1 uA to 1 uA at `inp` at 40 us comes from the `step_p` bench "
        f"(`spec/step_p/CORNER/step.txt` of the same run, {view}).",
        "![step response of the second channel](step_p.png)",
    ] + ([
        "### Layout of danmir2",
        "The pictures of the drawn leaves of the second channel come from `make pictures`"
        + (", and `danmir2` is the assembled IP." if "danmir2" in pictures else "."),
        picture_table(pictures),
    ] if pictures else []))


def zero_bias(config, verdict, judged, typical, low, load, run, run_vss, pictures=()):
    """The section of the zero-bias connection. low holds, a corner each, the gain at 20 nA
    with the photodiode to vss and at zero bias, and load the figures with a 2 pF photodiode."""
    command = f"signoff run {config['path']}"
    view = view_of(config).replace("`", "")
    rows = [[corner, number(vss), number(zero)] for corner, (vss, zero) in low.items()]
    load_rows = [[corner, f"{number(peaking)} ({where.replace('_', ' ')})", number(overshoot), number(settle)]
                 for corner, (peaking, where, overshoot, settle) in load.items()]
    parts = [
        DESCRIPTION3,
        "### Results of the zero-bias connection",
        f"Every figure below comes from one run of `{command}`, whose files are in `{run}`, at the five corners "
        f"of `danmir`. The run ended in `SIGNOFF {verdict}`." + " Only `SIGNOFF PASS` is signed off." * (verdict != "PASS"),
        views_text(config) + " Every row is the project's own.",
        results_table(config, judged, typical),
        "The photodiode-referred gain at 20 nA in both connections, from the last level of `transfer` in the run of "
        f"`danmir` in `{run_vss}` and of `transfer_zb` in `{run}`:",
        table(["Corner", "ai at 20 nA, photodiode to vss", "ai at 20 nA, zero bias"], rows),
        "The next plot shows the photodiode-referred gain against the photodiode current in both connections, from "
        "the DC sweep of the `model` bench of `danmir` (dashed) and of `transfer_zb` (solid).",
        "![gain in both connections](gain_zb.png)",
        "### Load range of pdbias",
        "The follower is stable with the photodiode from 0.5 pF to 2 pF, each with 0 and 5 pF from the joint to "
        "`vss` (the pad, protection and trace of an off-chip photodiode), at 20 nA, 200 nA, 1 uA and 2 uA "
        "(`phase_margin_zb_load`). The peaking and the step response hold their limits with a photodiode of 0.5 pF "
        "and 1 pF (`peaking_zb_load`, `settling_zb_load`, `overshoot_zb_load`). A 2 pF photodiode is less damped "
        "whatever the follower does, so its figures have no limit. The benches print them, and the table gives "
        f"them from the same run ({view}): the worst `peaking_2p_db` of `ac_zb_load` with the wiring and current "
        "where it falls, and `overshoot_2p_pct` and `settle_2p_us` of `step_zb_load` (0.1 to 1 uA, 5 pF of wiring).",
        table(["Corner", "Peaking at 2 pF (dB)", "Overshoot at 2 pF (%)", "Settling at 2 pF (us)"], load_rows),
    ]
    if pictures:
        parts += ["### Layout of pdbias", picture_table(pictures)]
    return "\n\n".join(parts)


def pair_zero_bias(config, verdict, judged, typical, low, load, run, run_vdd, pictures=()):
    """The section of the pair at zero bias. low holds, a corner each, the gain of the second channel at 20 nA
    with its photodiode to vdd and at zero bias, and load the figures with a 2 pF photodiode at inp."""
    command = f"signoff run {config['path']}"
    view = view_of(config).replace("`", "")
    rows = [[corner, number(vdd), number(zero)] for corner, (vdd, zero) in low.items()]
    load_rows = [[corner, f"{number(peaking)} ({where.replace('_', ' ')})", number(overshoot), number(settle)]
                 for corner, (peaking, where, overshoot, settle) in load.items()]
    spread = judged.get("common_mode_zb_low_spread")
    if spread:
        values = SPREAD.search(spread["text"])
        if not values:
            raise DatasheetError(f"{run}: no range of values in row common_mode_zb_low_spread: {spread['text']!r}")
    parts = [
        DESCRIPTION4,
        "### Results of the pair at zero bias",
        f"Every figure below comes from one run of `{command}`, whose files are in `{run}`, at the five corners "
        f"of `danmir`. The run ended in `SIGNOFF {verdict}`." + " Only `SIGNOFF PASS` is signed off." * (verdict != "PASS"),
        views_text(config) + " Every row is the project's own.",
        results_table(config, judged, typical),
        "`startup_zb_p` steps `inp` 60 us after power-up; after a longer dark period `inp` starts nearer `vdd`, "
        "and the start-up takes longer.",
    ]
    if spread:
        parts.append(
            "With equal light of 20 nA on both photodiodes the joined current is held only as its nominal figure "
            "(`common_mode_zb_low`), because in weak inversion the mismatch of each channel is two to three times "
            "that at 1 uA. Its spread over 30 mismatch samples is printed with no limit (`common_mode_zb_low_spread`): "
            f"{number(float(values['low']))} nA to {number(float(values['high']))} nA as mean -3 and +3 sigma over "
            "the corners, against 2000 nA at one output.")
    parts += [
        "The photodiode-referred gain of the second channel at 20 nA in both connections, from the last level of "
        f"`transfer_p` in the run of `danmir2` in `{run_vdd}` (photodiode to `vdd`) and of `transfer_zb_p` in `{run}`:",
        table(["Corner", "ai_p at 20 nA, photodiode to vdd", "ai_p at 20 nA, zero bias"], rows),
        "The next plot shows the photodiode-referred gain of the second channel against its photodiode current, "
        "from the DC sweeps of `transfer_zb_p` (zero bias, solid) and of `open_zb_p` (photodiode to `vdd`, with "
        "`pdb` driving only `fb`, dashed) in the same run.",
        "![gain of the second channel in both connections](gain_zb_p.png)",
        "### Load range of npdbias",
        "The load range of `npdbias` is that of `pdbias`: the photodiode at `inp` from 0.5 pF to 2 pF, each with 0 "
        "and 5 pF from the joint to `vss`, at 20 nA, 200 nA, 1 uA and 2 uA (`phase_margin_zb_p_load`), and the "
        "peaking and step limits at 0.5 pF and 1 pF (`peaking_zb_p_load`, `settling_zb_p_load`, "
        "`overshoot_zb_p_load`). The figures with a 2 pF photodiode have no limit. The table gives them from the "
        f"same run ({view}): the worst `peaking_2p_db` of `ac_zb_p_load` with the wiring and current where it "
        "falls, and `overshoot_2p_pct` and `settle_2p_us` of `step_zb_p_load` (0.1 to 1 uA, 5 pF of wiring).",
        table(["Corner", "Peaking at 2 pF (dB)", "Overshoot at 2 pF (%)", "Settling at 2 pF (us)"], load_rows),
    ]
    if pictures:
        parts += ["### Layout of npdbias", picture_table(pictures)]
    return "\n\n".join(parts)


def read_run(run, config, wanted=CURVES):
    """The verdict, the judged rows, the typical figures and the curves of one signoff run."""
    corners = [corner["name"] for corner in config["corners"]]
    verdict, judged = read_report(run / "report.json", config)
    return verdict, judged, read_typical(run / "spec" / "values.csv"), read_curves(run / "spec", corners, wanted)


def check_pictures(doc, cells):
    for cell in cells:
        picture = doc / f"{cell}.png"
        if not picture.is_file() or picture.read_bytes()[:8] != PNG_SIGNATURE:
            raise DatasheetError(f"{picture}: no picture of the drawn cell {cell} (run make pictures)")


def results_block(config, verdict, judged, typical, run):
    return (f"{WRITTEN_BY.format('table')}\n\nThe run of `signoff run {config['path']}` in `{run}` ended in "
            f"`SIGNOFF {verdict}`.\n\n{results_table(config, judged, typical)}\n\n")


def replace_block(text, block, path, begin=BEGIN, end=END):
    between = re.compile(f"(?<=^{re.escape(begin)}\n).*?(?=^{re.escape(end)}$)", re.DOTALL | re.MULTILINE)
    if len(between.findall(text)) != 1 or text.count(begin) != 1 or text.count(end) != 1:
        raise DatasheetError(f"{path}: needs one line {begin!r} and after it one line {end!r}")
    return between.sub(lambda _: block, text)


def generate(run, records, doc, readme, config, run2=None, config2=None, run3=None, config3=None,
             run4=None, config4=None):
    run, doc, readme = Path(run), Path(doc), Path(readme)
    config = load_config(config)
    corners = [corner["name"] for corner in config["corners"]]
    if (run2 is None) != (config2 is None):
        raise DatasheetError("the run and the configuration of danmir2 go together")
    if (run3 is None) != (config3 is None):
        raise DatasheetError("the run and the configuration of the zero-bias connection go together")
    if (run4 is None) != (config4 is None):
        raise DatasheetError("the run and the configuration of the pair at zero bias go together")
    if config4 is not None and config2 is None:
        raise DatasheetError("the pair at zero bias needs the run of danmir2 beside it")

    # every input is read before anything is written
    verdict, judged, typical, curves = read_run(run, config)
    model = {corner: read_log_figures(run / "spec/model" / corner / "command.log", MODEL_FIGURES)
             for corner in corners}
    peaks = {corner: read_log_figures(run / "spec/startup" / corner / "run.log", ["out_backflow_ua"])
             ["out_backflow_ua"] for corner in corners}
    long_thd = read_long_thd(records, corners)
    check_pictures(doc, config["layouts"])
    pictures = list(config["layouts"]) + ["danmir"] * (doc / "danmir.png").is_file()
    readme_text = replace_block(read_text(readme), results_block(config, verdict, judged, typical, run), readme)

    # the second channel, where its run is given
    text = datasheet(config, verdict, judged, typical, model, peaks, long_thd, pictures, run)
    extra = {}
    if config2 is not None:
        run2, config2 = Path(run2), load_config(config2)
        corners2 = [corner["name"] for corner in config2["corners"]]
        verdict2, judged2, typical2, curves2 = read_run(run2, config2, CURVES2)
        vinp = {corner: read_log_figures(run2 / "spec/gain_p" / corner / "run.log", ["vinp"])["vinp"]
                for corner in corners2}
        pictures2 = [cell for cell in config2["layouts"] if cell not in config["layouts"]]
        check_pictures(doc, pictures2)
        pictures2 += ["danmir2"] * (doc / "danmir2.png").is_file()
        text += "\n" + second_channel(config2, verdict2, judged2, typical2, vinp, run2, pictures2) + "\n"
        readme_text = replace_block(readme_text, results_block(config2, verdict2, judged2, typical2, run2),
                                    readme, BEGIN2, END2)
        title2 = f"signoff run {config2['path']}, {view_of(config2).replace('`', '')}"
        extra[doc / "step_p.png"] = plot_step(curves2, corners2, title2)

    # the zero-bias connection, where its run is given
    if config3 is not None:
        run3, config3 = Path(run3), load_config(config3)
        corners3 = [corner["name"] for corner in config3["corners"]]
        verdict3, judged3, typical3, curves3 = read_run(run3, config3, CURVES3)
        missing = [corner for corner in corners3 if corner not in corners]
        if missing:
            raise DatasheetError(f"{config3['path']}: corners {', '.join(missing)} are not in {config['path']}")
        low = {corner: (read_log_series(run / "spec/transfer" / corner / "run.log", "ai")[-1],
                        read_log_series(run3 / "spec/transfer_zb" / corner / "run.log", "ai")[-1])
               for corner in corners3}
        pictures3 = [cell for cell in config3["layouts"] if cell not in config["layouts"]]
        check_pictures(doc, pictures3)
        load = read_load_range(run3, corners3)
        text += "\n" + zero_bias(config3, verdict3, judged3, typical3, low, load, run3, run, pictures3) + "\n"
        readme_text = replace_block(readme_text, results_block(config3, verdict3, judged3, typical3, run3),
                                    readme, BEGIN3, END3)
        title3 = f"signoff run {config3['path']} and {config['path']}, {view_of(config3).replace('`', '')}"
        extra[doc / "gain_zb.png"] = plot_connections(curves, curves3, corners3, title3)

    # the pair at zero bias, where its run is given
    if config4 is not None:
        run4, config4 = Path(run4), load_config(config4)
        corners4 = [corner["name"] for corner in config4["corners"]]
        verdict4, judged4, typical4, curves4 = read_run(run4, config4, CURVES4)
        missing = [corner for corner in corners4 if corner not in corners2]
        if missing:
            raise DatasheetError(f"{config4['path']}: corners {', '.join(missing)} are not in {config2['path']}")
        low4 = {corner: (read_log_series(run2 / "spec/transfer_p" / corner / "run.log", "ai_p")[-1],
                         read_log_series(run4 / "spec/transfer_zb_p" / corner / "run.log", "ai_p")[-1])
                for corner in corners4}
        known = set(config["layouts"]) | set(config2["layouts"]) | set(config3["layouts"] if config3 else ())
        pictures4 = [cell for cell in config4["layouts"] if cell not in known]
        check_pictures(doc, pictures4)
        load4 = read_load_range(run4, corners4, "ac_zb_p_load", "step_zb_p_load", "cpdp")
        text += "\n" + pair_zero_bias(config4, verdict4, judged4, typical4, low4, load4, run4, run2, pictures4) + "\n"
        readme_text = replace_block(readme_text, results_block(config4, verdict4, judged4, typical4, run4),
                                    readme, BEGIN4, END4)
        title4 = f"signoff run {config4['path']}, {view_of(config4).replace('`', '')}"
        extra[doc / "gain_zb_p.png"] = plot_connections_p(curves4, corners4, title4)

    title = f"signoff run {config['path']}, {view_of(config).replace('`', '')}"
    files = {
        doc / "datasheet.md": text,
        readme: readme_text,
        doc / "gain.png": plot_gain(curves, corners, title),
        doc / "ac.png": plot_spectrum(curves, corners, title, "ac", "|Iout / Ipd| (A/A)",
                                      bandwidth=limit_of(config["rows"], "ac.bw_khz", "min")),
        doc / "step.png": plot_step(curves, corners, title),
        doc / "noise.png": plot_spectrum(curves, corners, title, "noise", "input noise (pA/sqrt(Hz))", 1e12),
    }
    files |= extra
    if long_thd:
        files[doc / "thd.png"] = plot_thd(long_thd, limit_of(config["rows"], "thd.thd_db", "max"))
    for path, content in files.items():
        path.write_bytes(content.encode() if isinstance(content, str) else content)
    if not long_thd:
        # a plot of an earlier record would outlive the text that described it
        (doc / "thd.png").unlink(missing_ok=True)
    return list(files)


def main():
    parser = argparse.ArgumentParser(description="Write the Danmir datasheet and the README results block.")
    parser.add_argument("--run", required=True, help="folder of the last signoff run")
    parser.add_argument("--records", required=True, help="folder of the long-thd records")
    parser.add_argument("--doc", required=True, help="folder of the datasheet, its plots and the layout pictures")
    parser.add_argument("--readme", required=True, help="README whose results block is rewritten")
    parser.add_argument("--config", default="signoff/danmir.toml", help="signoff configuration of the run")
    parser.add_argument("--run2", help="folder of the last signoff run of danmir2")
    parser.add_argument("--config2", help="signoff configuration of that run")
    parser.add_argument("--run3", help="folder of the last signoff run of the zero-bias connection")
    parser.add_argument("--config3", help="signoff configuration of that run")
    parser.add_argument("--run4", help="folder of the last signoff run of the pair at zero bias")
    parser.add_argument("--config4", help="signoff configuration of that run")
    try:
        written = generate(**vars(parser.parse_args()))
    except DatasheetError as error:
        sys.exit(f"datasheet: error: {error}\ndatasheet: nothing written")
    for path in written:
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
