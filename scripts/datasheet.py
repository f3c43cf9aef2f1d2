#!/usr/bin/env python3
"""Write doc/datasheet.md, its plots and the README results table from the last signoff run."""

import argparse
import csv
import io
import json
import math
import os
import shutil
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib import ticker  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.cli import number as spice_number  # noqa: E402
from meas.wrdata import MeasError, read  # noqa: E402

SCRIPT = "scripts/datasheet.py"
WRITTEN_BY = f"<!-- Written by make datasheet from {SCRIPT}. Edit the script, not this {{what}}. -->"
BEGIN = "<!-- results: written by make datasheet -->"
END = "<!-- end of results -->"

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
LONG_THD_HEADER = ["level_a", "peak_a", "freq_hz", "periods", "thd_db", "status"]
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"

# the order in which benches/transfer.sp prints its levels
TRANSFER_LEVELS = ("2 uA", "1 uA", "200 nA", "20 nA")

MODEL_FIGURES = [
    ("gain_model", "gain, model", "A/A"),
    ("gain_transistors", "gain, transistors", "A/A"),
    ("bw_model_khz", "bandwidth, model", "kHz"),
    ("bw_transistors_khz", "bandwidth, transistors", "kHz"),
    ("thd_model_db", "THD, model", "dB"),
    ("thd_transistors_db", "THD, transistors", "dB"),
    ("k2_per_a", "second-order coefficient k2 of the model", "1/A"),
    ("gain_error_db", "gain error of the model", "dB"),
]

# plots: 640 x 400 px
FIGURE_SIZE = (6.4, 4.0)
DPI = 100
STEP_WINDOW_US = (38.0, 46.0)


class DatasheetError(Exception):
    """An input is missing or can't be read, so no datasheet is written."""


# configuration

@dataclass
class Config:
    path: Path
    limits_path: Path
    corners: list
    spec_rows: list
    own_rows: list
    drawn: list
    schematic: list


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def load_config(path):
    path = Path(path)
    config = read_toml(path)
    include = config.get("include")
    includes = [include] if isinstance(include, str) else list(include or [])
    if len(includes) != 1:
        raise DatasheetError(f"{path}: expected one included limits file, found {len(includes)}")
    limits_path = Path(includes[0])
    limits = read_toml(limits_path)

    corners = limits.get("corner", [])
    if not corners or "tt" not in [corner.get("name") for corner in corners]:
        raise DatasheetError(f"{limits_path}: no [[corner]] named tt")
    spec_rows = limits.get("spec", [])
    if not spec_rows:
        raise DatasheetError(f"{limits_path}: no [[spec]] rows")

    library = config.get("library", {}).get("cells", [])
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    schematic = [cell for cell in library if cell not in drawn]
    return Config(path, limits_path, corners, spec_rows, config.get("spec", []), drawn, schematic)


def corner_names(config):
    return [corner["name"] for corner in config.corners]


# values.csv

@dataclass
class Entry:
    row: str
    where: str
    value: float
    unit: str
    netlist: str
    line: int


def read_values(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file (run signoff run first)") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: can't be read ({error})") from None

    lines = text.splitlines()
    if not lines:
        raise DatasheetError(f"{path}: empty file")
    records = list(csv.reader(lines))
    if records[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: line 1 is {lines[0]!r}, expected the header {','.join(VALUES_HEADER)}")

    entries = []
    for number, fields in enumerate(records[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}: line {number} has {len(fields)} fields, expected 5: {lines[number - 1]!r}")
        row, where, value, unit, netlist = (item.strip() for item in fields)
        try:
            value = float(value)
        except ValueError:
            raise DatasheetError(f"{path}: line {number}: value {value!r} does not parse") from None
        if not math.isfinite(value) or not row:
            raise DatasheetError(f"{path}: line {number} does not hold a finite figure: {lines[number - 1]!r}")
        entries.append(Entry(row, where, value, unit, netlist, number))
    if not entries:
        raise DatasheetError(f"{path}: no figures")
    return entries


# one specification row over the corners

@dataclass
class Figure:
    corner: str | None
    label: str
    value: float

    @property
    def place(self):
        return ", ".join(part for part in (self.corner, self.label) if part)


@dataclass
class Summary:
    spec: dict
    own: bool
    view: str
    figures: list = field(default_factory=list)
    missing: list = field(default_factory=list)
    reason: str = ""

    @property
    def name(self):
        return self.spec["name"]

    @property
    def bench(self):
        return self.spec["figure"].split(".")[0]

    def typical(self):
        return [figure for figure in self.figures if figure.corner == "tt"]

    def worst(self):
        return worst(self.spec, self.figures)

    def status(self):
        if not self.figures:
            return "not run"
        if self.missing:
            return "not run at " + ", ".join(self.missing)
        least = self.worst()
        if least is None:
            return "measured"
        return "met" if margin(self.spec, least.value) >= 0 else "missed"


def margin(spec, value):
    """Distance from the limit, positive inside it. A two-sided row takes the nearer limit."""
    distances = []
    if "min" in spec:
        distances.append(value - spec["min"])
    if "max" in spec:
        distances.append(spec["max"] - value)
    return min(distances) if distances else None


def worst(spec, figures):
    if not figures or margin(spec, figures[0].value) is None:
        return None
    return min(figures, key=lambda figure: margin(spec, figure.value))


def is_area(spec):
    return spec["figure"].endswith(".area_um2")


def view_of(spec, config):
    bench = spec["figure"].split(".")[0]
    if bench == "model":
        return "model"
    if is_area(spec):
        return "drawn layout"
    return "extracted core" if config.drawn else "schematic"


def amps(value):
    for scale, prefix in ((1e-6, "u"), (1e-9, "n"), (1e-12, "p")):
        if abs(value) >= scale * 0.999:
            return f"{value / scale:g} {prefix}A"
    return f"{value:g} A"


def condition_label(key, value):
    if key.startswith("i"):
        return amps(value)
    return f"{key} = {value:g}"


def parse_conditions(tokens, where):
    conditions = []
    for token in tokens:
        key, equals, value = token.partition("=")
        try:
            conditions.append((key, spice_number(value)))
        except argparse.ArgumentTypeError:
            raise DatasheetError(f"can't read the condition {token!r} in {where!r}") from None
        if not equals:
            raise DatasheetError(f"can't read the condition {token!r} in {where!r}")
    return tuple(conditions)


def expected_conditions(spec):
    combinations = [()]
    for key, values in spec["at"].items():
        values = values if isinstance(values, list) else [values]
        combinations = [done + ((key, spice_number(str(value))),) for done in combinations for value in values]
    return combinations


def summarise(spec, entries, config, path, own=False):
    """Figures of one row, labelled by corner and condition, checked against what the row asks for."""
    summary = Summary(spec, own, view_of(spec, config))
    if not entries:
        return summary
    for entry in entries:
        if entry.unit != spec.get("unit", entry.unit):
            raise DatasheetError(f"{path}: line {entry.line}: unit {entry.unit!r}, "
                                 f"but row {spec['name']} is in {spec['unit']!r}")
        if entry.netlist not in ("schematic", "extracted", "configured"):
            raise DatasheetError(f"{path}: line {entry.line}: unknown netlist {entry.netlist!r}")

    # areas have no corner
    if is_area(spec):
        cell = spec["figure"].split(".")[0]
        if len(entries) != 1 or entries[0].where != f"the bounding box of {cell}":
            raise DatasheetError(f"{path}: row {spec['name']} should have one line at "
                                 f"'the bounding box of {cell}', found {len(entries)}")
        summary.figures = [Figure(None, "", entries[0].value)]
        return summary

    corners = spec.get("corners", corner_names(config))
    groups = {corner: [] for corner in corners}
    for entry in entries:
        head, _, _ = entry.where.partition(",")
        tokens = head.split()
        if not tokens or tokens[0] not in groups:
            raise DatasheetError(f"{path}: line {entry.line}: {entry.where!r} is not at a corner "
                                 f"of row {spec['name']} ({', '.join(corners)})")
        groups[tokens[0]].append((parse_conditions(tokens[1:], entry.where), entry))

    for corner in corners:
        group = groups[corner]
        if not group:
            summary.missing.append(corner)
            continue
        summary.figures += label(spec, corner, group, path)
    return summary


def label(spec, corner, group, path):
    name = spec["name"]
    first = group[0][1].line

    def expect(count):
        if len(group) != count:
            raise DatasheetError(f"{path}: row {name} has {len(group)} lines at {corner} "
                                 f"(from line {first}), expected {count}")

    if spec.get("samples") and spec.get("statistic") == "3sigma":
        expect(2)
        low, high = sorted(entry.value for _, entry in group)
        return [Figure(corner, "mean -3 sigma", low), Figure(corner, "mean +3 sigma", high)]

    if "at" in spec:
        expected = expected_conditions(spec)
        expect(len(expected))
        found = [conditions for conditions, _ in group]
        if sorted(found) != sorted(expected):
            raise DatasheetError(f"{path}: row {name} at {corner} (from line {first}) has the "
                                 f"conditions {found}, expected {expected}")
        return [Figure(corner, ", ".join(condition_label(*pair) for pair in conditions), entry.value)
                for conditions, entry in group]

    if spec["figure"].startswith("transfer."):
        expect(len(TRANSFER_LEVELS))
        return [Figure(corner, level, entry.value) for level, (_, entry) in zip(TRANSFER_LEVELS, group)]

    expect(1)
    return [Figure(corner, "", group[0][1].value)]


def summarise_all(config, entries, path):
    names = [spec["name"] for spec in config.spec_rows + config.own_rows]
    unknown = sorted({entry.row for entry in entries} - set(names))
    if unknown:
        raise DatasheetError(f"{path}: rows {', '.join(unknown)} are not in {config.path} or {config.limits_path}")
    rows = [(spec, False) for spec in config.spec_rows] + [(spec, True) for spec in config.own_rows]
    return [summarise(spec, [entry for entry in entries if entry.row == spec["name"]], config, path, own)
            for spec, own in rows]


# report.json

def read_report(path):
    try:
        report = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file (run signoff run first)") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: can't be read ({error})") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: not a signoff report")
    for key, kind in (("verdict", str), ("figures", dict), ("checks", dict)):
        if not isinstance(report.get(key), kind):
            raise DatasheetError(f"{path}: no {key} in the report")
    return report


def check_report(report, summaries, path):
    """Both files must come from the same run: the report's figure of a row is one of its values."""
    for summary in summaries:
        figure = report["figures"].get(f"spec.{summary.name}")
        if figure is None:
            continue
        value = figure.get("value") if isinstance(figure, dict) else figure
        if not isinstance(value, (int, float)):
            raise DatasheetError(f"{path}: the figure of row {summary.name} is not a number: {figure!r}")
        if not summary.figures:
            raise DatasheetError(f"{path}: row {summary.name} has the figure {value}, "
                                 "but values.csv has none (files of two runs?)")
        if not any(math.isclose(value, each.value, rel_tol=1e-9, abs_tol=1e-12) for each in summary.figures):
            raise DatasheetError(f"{path}: row {summary.name} has the figure {value}, "
                                 "which values.csv does not hold (files of two runs?)")

    items = report["checks"].get("spec", {}).get("items", [])
    reasons = {item.get("name"): item.get("pending") or item.get("text", "")
               for item in items if isinstance(item, dict)}
    for summary in summaries:
        if not summary.figures:
            summary.reason = reasons.get(summary.name, "")


# curves

def read_curve(path, names):
    try:
        found, data = read(path, len(names), scale=names[0])
    except MeasError as error:
        raise DatasheetError(str(error)) from None
    if [name.lower() for name in found] != names:
        raise DatasheetError(f"{path}: columns {' '.join(found)}, expected {' '.join(names)}")
    return data


def positive(path, data, columns, what):
    if np.any(data[:, columns] <= 0):
        raise DatasheetError(f"{path}: {what} is not positive everywhere")


def read_curves(spec_dir, corners):
    curves = {"dc": {}, "ac": {}, "step": {}, "noise": {}, "model": {}, "backflow": {}}
    for corner in corners:
        path = spec_dir / "model" / corner / "dc.txt"
        data = read_curve(path, ["i-sweep", "i(vout)", "i(vpin)"])
        positive(path, data, [0, 1, 2], "a current")
        curves["dc"][corner] = data

        path = spec_dir / "ac" / corner / "ac.txt"
        data = read_curve(path, ["frequency", "gain"])
        positive(path, data, [0, 1], "the gain")
        curves["ac"][corner] = data

        path = spec_dir / "step" / corner / "step.txt"
        data = read_curve(path, ["time", "iout"])
        start, stop = (edge * 1e-6 for edge in STEP_WINDOW_US)
        if data[0, 0] > start or data[-1, 0] < stop:
            raise DatasheetError(f"{path}: runs from {data[0, 0]:g} s to {data[-1, 0]:g} s, "
                                 f"expected {start:g} s to {stop:g} s at least")
        curves["step"][corner] = data

        path = spec_dir / "noise" / corner / "noise.txt"
        data = read_curve(path, ["frequency", "inoise_spectrum"])
        positive(path, data, [0, 1], "the noise density")
        curves["noise"][corner] = data

        curves["model"][corner] = read_model_log(spec_dir / "model" / corner / "command.log")
        curves["backflow"][corner] = read_backflow(spec_dir / "startup" / corner / "run.log")
    return curves


def read_backflow(path):
    """The peak current into out while vdd ramps up, in uA, from the startup bench's log."""
    value = read_log_figures(path, ["out_backflow_ua"])["out_backflow_ua"]
    if value < 0:
        raise DatasheetError(f"{path}: out_backflow_ua {value} is not a current into out")
    return value


def backflow_text(curves, corners):
    peaks = curves["backflow"]
    low = min(corners, key=lambda corner: peaks[corner])
    high = max(corners, key=lambda corner: peaks[corner])
    return ("While `vdd` ramps up from 0 V, a load returned to a live rail holds `out` above `vdd`, and "
            "current flows into `out` through the drain junctions of the output devices. With the bench "
            f"load its peak is {peaks[low]:.0f} uA ({low}) to {peaks[high]:.0f} uA ({high}) "
            "(`out_backflow_ua` of the `startup` bench on the extracted core). It stops once `vdd` is "
            "within a junction drop of the output, and a system that powers the load before `vdd` must "
            "allow for it.")


def read_model_log(path):
    return read_log_figures(path, [key for key, _, _ in MODEL_FIGURES])


def read_log_figures(path, names):
    """Figures printed once each as 'name = value' in a run's log."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: can't be read ({error})") from None

    figures = {}
    for number, line in enumerate(lines, start=1):
        name, equals, value = line.partition(" = ")
        name = name.strip()
        if not equals or name not in names:
            continue
        if name in figures:
            raise DatasheetError(f"{path}: line {number}: {name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise DatasheetError(f"{path}: line {number} does not parse: {line!r}") from None
        if not math.isfinite(figures[name]):
            raise DatasheetError(f"{path}: line {number}: {name} is not finite")
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{path}: no line for {', '.join(missing)}")
    return figures


# long-thd records (model figures)

@dataclass
class ThdRun:
    level: float
    peak: float
    freq: float
    periods: int
    thd_db: float
    failure: str


def read_long_thd(path):
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: can't be read ({error})") from None

    header = False
    runs = []
    for number, line in enumerate(lines, start=1):
        if line.startswith(("$ ", "# ")) or line in ("$", "#") or not line.strip():
            continue
        fields = line.split()
        if not header:
            if fields != LONG_THD_HEADER:
                raise DatasheetError(f"{path}: line {number} is {line!r}, expected the header "
                                     f"{' '.join(LONG_THD_HEADER)}")
            header = True
            continue
        runs.append(thd_run(path, number, line, fields))
    if not header:
        raise DatasheetError(f"{path}: no header line {' '.join(LONG_THD_HEADER)}")
    if not runs:
        raise DatasheetError(f"{path}: no runs under the header")
    return runs


def thd_run(path, number, line, fields):
    garbled = DatasheetError(f"{path}: line {number} does not parse: {line!r}")
    if len(fields) < 6:
        raise garbled
    try:
        level, peak, freq, thd_db = (float(fields[index]) for index in (0, 1, 2, 4))
        periods = int(fields[3])
    except ValueError:
        raise garbled from None
    if not all(math.isfinite(value) and value > 0 for value in (level, peak, freq)) or periods <= 0:
        raise garbled

    status = fields[5]
    if status == "ok":
        if len(fields) != 6 or not math.isfinite(thd_db):
            raise garbled
        return ThdRun(level, peak, freq, periods, thd_db, "")
    if status.startswith("failed:"):
        reason = line.split("failed:", 1)[1].strip()
        if not reason or not math.isnan(thd_db):
            raise garbled
        return ThdRun(level, peak, freq, periods, thd_db, reason)
    raise garbled


def read_long_thd_records(records, corners):
    if not Path(records).is_dir():
        raise DatasheetError(f"{records}: no such folder")
    found = {}
    for corner in corners:
        path = Path(records) / f"long-thd-{corner}.txt"
        if path.exists():
            found[corner] = read_long_thd(path)
    return found


# numbers

def number(value, digits=4):
    """Four significant digits, never in exponent form."""
    if value == 0:
        return "0"
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    text = f"{value:.{decimals}f}"
    return "0" if float(text) == 0 else text


def limit_text(spec, corners):
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g}"
    elif "min" in spec:
        text = f">= {spec['min']:g}"
    elif "max" in spec:
        text = f"<= {spec['max']:g}"
    else:
        text = "reported"
    only = spec.get("corners")
    if only and only != corners:
        text += ", " + " and ".join(only) + " only"
    return text


# tables

RESULT_COLUMNS = ["Row", "Limit", "Typical (tt)", "Worst (where)", "Margin", "Unit", "View", "Bench", "Status"]


def table(columns, rows):
    lines = ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def result_row(summary, corners, mark_own=False):
    spec = summary.spec
    title = f"`{summary.name}`: {spec.get('about', '')}".rstrip(": ")
    if spec.get("stretch"):
        title += " (stretch)"
    if mark_own and summary.own:
        title += " (own row)"

    typical = summary.typical() if not is_area(spec) else summary.figures
    values = sorted(figure.value for figure in typical)
    if not values:
        typical_text = "not run"
    elif len(values) == 1:
        typical_text = number(values[0])
    else:
        typical_text = f"{number(values[0])} to {number(values[-1])}"

    least = summary.worst()
    worst_text = margin_text = ""
    if least is not None:
        worst_text = f"{number(least.value)} ({least.place})"
        margin_text = number(margin(spec, least.value))
    elif summary.figures:
        margin_text = "no limit"

    bench = "layout" if is_area(spec) else f"`{summary.bench}`"
    return [title, limit_text(spec, corners), typical_text, worst_text, margin_text,
            spec.get("unit", ""), summary.view, bench, summary.status()]


def results_table(summaries, corners, own=None):
    chosen = [summary for summary in summaries if own is None or summary.own == own]
    return table(RESULT_COLUMNS, [result_row(summary, corners, mark_own=own is None) for summary in chosen])


def not_run_text(summaries):
    lines = []
    for summary in summaries:
        if not summary.figures:
            reason = f" ({summary.reason})" if summary.reason else ""
            lines.append(f"Row `{summary.name}` has no figure in this run{reason}, so it is shown as not run.")
        elif summary.missing:
            lines.append(f"Row `{summary.name}` has no figure at {', '.join(summary.missing)} in this run.")
    return " ".join(lines)


def corners_table(config):
    rows = []
    for corner in config.corners:
        passives = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner)
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:.1f} V", f"{corner['temp']:g} C",
                     passives or "typical"])
    return table(["Corner", "MOS", "Supply", "Temperature", "Passives and HBT"], rows)


def model_table(curves, corners):
    rows = []
    for key, title, unit in MODEL_FIGURES:
        rows.append([f"{title} ({unit})"] + [number(curves["model"][corner][key]) for corner in corners])
    return table(["Figure at 1 uA"] + corners, rows)


# plots

def corner_colors(corners):
    palette = plt.get_cmap("tab10").colors
    return {corner: palette[index % len(palette)] for index, corner in enumerate(corners)}


def new_plot():
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    return figure, axes


def plain_log_ticks(axis):
    axis.set_major_locator(ticker.LogLocator(subs=(1.0, 2.0, 5.0)))
    axis.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axis.set_minor_formatter(ticker.NullFormatter())


def png(figure):
    buffer = io.BytesIO()
    figure.tight_layout()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    return buffer.getvalue()


def plot_gain(curves, corners):
    figure, axes = new_plot()
    colors = corner_colors(corners)
    for corner in corners:
        ipd, iout, ipin = curves["dc"][corner].T
        axes.semilogx(ipd * 1e6, iout / ipd, color=colors[corner], label=corner)
        axes.semilogx(ipd * 1e6, iout / ipin, color=colors[corner], linestyle="--")
    axes.plot([], [], color="black", label="ai")
    axes.plot([], [], color="black", linestyle="--", label="ai_pin")
    plain_log_ticks(axes.xaxis)
    axes.set_xlabel("photodiode current Ipd (uA)")
    axes.set_ylabel("current gain (A/A)")
    axes.legend(fontsize="small", ncol=2)
    return png(figure)


def plot_ac(curves, corners, spec_rows):
    figure, axes = new_plot()
    colors = corner_colors(corners)
    for corner in corners:
        frequency, gain = curves["ac"][corner].T
        axes.loglog(frequency, gain, color=colors[corner], label=corner)
    bandwidth = next((spec for spec in spec_rows if spec["figure"] == "ac.bw_khz" and "min" in spec), None)
    if bandwidth:
        axes.axvline(bandwidth["min"] * 1e3, color="grey", linestyle=":",
                     label=f"{bandwidth['min']:g} kHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|Iout / Ipd| (A/A)")
    axes.legend(fontsize="small")
    return png(figure)


def plot_step(curves, corners):
    figure, axes = new_plot()
    colors = corner_colors(corners)
    start, stop = STEP_WINDOW_US
    for corner in corners:
        time, iout = curves["step"][corner].T
        shown = (time >= start * 1e-6) & (time <= stop * 1e-6)
        axes.plot(time[shown] * 1e6, iout[shown] * 1e6, color=colors[corner], label=corner)
    axes.set_xlim(start, stop)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("output current (uA)")
    axes.legend(fontsize="small")
    return png(figure)


def plot_noise(curves, corners):
    figure, axes = new_plot()
    colors = corner_colors(corners)
    for corner in corners:
        frequency, density = curves["noise"][corner].T
        axes.loglog(frequency, density * 1e12, color=colors[corner], label=corner)
    plain_log_ticks(axes.yaxis)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (pA/sqrt(Hz))")
    axes.legend(fontsize="small")
    return png(figure)


def plot_thd(records, corners, spec_rows):
    figure, axes = new_plot()
    frequencies = sorted({run.freq for runs in records.values() for run in runs})
    palette = plt.get_cmap("tab10").colors
    styles = ["-", "--", ":", "-."]
    for corner_index, corner in enumerate(corner for corner in corners if corner in records):
        for index, frequency in enumerate(frequencies):
            runs = sorted((run for run in records[corner] if run.freq == frequency and not run.failure),
                          key=lambda run: run.level)
            if not runs:
                continue
            axes.semilogx([run.level * 1e6 for run in runs], [run.thd_db for run in runs],
                          color=palette[index % len(palette)], linestyle=styles[corner_index % len(styles)],
                          marker="o", markersize=3, label=f"{frequency / 1e3:g} kHz, {corner}")
    thd = next((spec for spec in spec_rows if spec["figure"] == "thd.thd_db" and "max" in spec
                and not spec.get("stretch")), None)
    if thd:
        axes.axhline(thd["max"], color="grey", linestyle=":", label=f"{thd['max']:g} dB")
    plain_log_ticks(axes.xaxis)
    axes.set_xlabel("input level (uA)")
    axes.set_ylabel("THD (dB)")
    axes.legend(fontsize="small", ncol=2)
    return png(figure)


# the datasheet

def and_list(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def cells_text(cells):
    return and_list([f"`{cell}`" for cell in cells])


def views_text(config):
    if not config.drawn:
        return ("No cell is drawn yet, so every bench of the whole circuit runs on the schematics "
                f"of {cells_text(config.schematic)}.")
    text = (f"{cells_text(config.drawn)} are drawn, and every bench of the whole circuit simulates "
            "their extracted netlists")
    if config.schematic:
        text += (f" with {cells_text(config.schematic)} from their schematics. The `values.csv` of signoff "
                 "marks these rows \"schematic\" because those cells have no layout, and the tables below "
                 "call them \"extracted core\"")
    text += (". The model rows are figures of the real-number model, compared with the extracted core. "
             "The areas are the bounding boxes of the drawn layout.")
    return text


def long_thd_text(records, corners):
    missing = [corner for corner in corners if corner not in records]
    if not records:
        return ("No long-thd record exists yet (`records/long-thd-CORNER.txt`, written by `make long-thd`), "
                "so there is no curve of THD against input level. These records are the only input that "
                "may be absent, and the rest of the datasheet stands without them.")
    paths = ", ".join(f"`records/long-thd-{corner}.txt`" for corner in records)
    text = (f"The next plot shows the THD of the long spectra against input level, one line for each frequency, "
            f"from {paths} (`make long-thd`). These are model figures, from the real-number model.")
    if missing:
        text += f" No record exists for {and_list(missing)}."
    failed = [(corner, run) for corner, runs in records.items() for run in runs if run.failure]
    for corner, run in failed:
        text += (f" The run at {amps(run.level)} and {run.freq / 1e3:g} kHz ({corner}) failed "
                 f"({run.failure}) and is left out of the plot.")
    return text


def datasheet(config, summaries, report, curves, records, run_dir):
    corners = corner_names(config)
    command = f"signoff run {config.path}"
    verdict = report["verdict"]
    own = [summary for summary in summaries if summary.own]
    thd_row = next((spec for spec in config.spec_rows if spec["figure"] == "thd.thd_db"), None)

    parts = [WRITTEN_BY.format(what="file"), "", "# Danmir datasheet", ""]
    parts += [
        "Danmir is a current-mode photodiode amplifier in IHP SG13G2. It sinks the photodiode current "
        "at `in` and sources 100 times that current at `out`. The gain is split into two mirrors of 1:10. "
        "The first, `drccm`, is a dynamically regulated cascode NMOS mirror whose regulator holds the "
        "drain of the output array at the VDS of the input device, so channel-length modulation drops "
        "out of the ratio. The second, `pmirror`, is a wide-swing PMOS cascode mirror that sources the "
        "output. `ibias` and `bias` derive the bias of both from the reference current at `iref`.",
        "",
        "## Pins",
        "",
        table(["Pin", "Direction", "Use"], [
            ["`in`", "input", "sinks the photodiode current, and sits at the VGS of the input device"],
            ["`out`", "output", "sources 100 times the current into `in`"],
            ["`iref`", "input", "sinks the 1 uA reference current"],
            ["`vdd`", "supply", "3.0 V to 3.6 V"],
            ["`vss`", "ground", "0 V"],
        ]),
        "",
        "## Conditions of use",
        "",
        table(["Condition", "Range"], [
            ["supply `vdd`", "3.0 V to 3.6 V"],
            ["temperature", "-40 C to 105 C"],
            ["input current into `in`", "20 nA to 2 uA"],
            ["photodiode", "1 pF in parallel with 100 MOhm"],
            ["output load", "2 kOhm (rppd) and 0.5 pF, returned to 1.0 V"],
            ["reference current into `iref`", "1 uA"],
        ]),
        "",
        backflow_text(curves, corners),
        "",
        f"The benches hold these conditions. Every row is judged at the corners below, taken from "
        f"`{config.limits_path}`, unless the row names fewer.",
        "",
        corners_table(config),
        "",
        "## Results",
        "",
        f"Every figure below comes from one run of `{command}`, whose files are in `{run_dir}`. "
        f"The run ended in `SIGNOFF {verdict}`."
        + ("" if verdict == "PASS" else " Only `SIGNOFF PASS` is signed off, so this is not a sign-off yet."),
        "",
        views_text(config),
        "",
        "The typical column holds the figures at tt, and the worst column the figure nearest its limit over "
        "every corner of the row, with where it was taken. The margin is the distance of that figure from "
        "the limit in the row's unit, positive when the limit is met. For a row with two limits it is the "
        "distance to the nearer one.",
        "",
        results_table(summaries, corners, own=False),
        "",
    ]
    note = not_run_text(summaries)
    if note:
        parts += [note, ""]
    if own:
        parts += [f"The rows below are the project's own, from `{config.path}`.", "",
                  results_table(summaries, corners, own=True), ""]

    parts += [
        "### Model against transistors",
        "",
        "The `model` bench fits the real-number model at each corner from transistor runs on the extracted "
        "core and compares the two at 1 uA (`spec/model/CORNER/command.log`). The rows marked model are "
        "figures of the real-number model, and those marked transistors come from the extracted core.",
        "",
        model_table(curves, corners),
        "",
        "## Curves",
        "",
        f"The plots are drawn by `{SCRIPT}` from the files of the same run, with one colour for each corner.",
        "",
        "The first plot shows the gain against photodiode current, `ai` = I(out)/Ipd (solid) and "
        "`ai_pin` = I(out)/I(in) (dashed), from the DC sweep of the `model` bench on the extracted core "
        "(`spec/model/CORNER/dc.txt`). `ai` falls at low current because the 100 MOhm shunt of the "
        "photodiode takes part of its current.",
        "",
        "![gain against input current](gain.png)",
        "",
        "The AC response |Iout/Ipd| at 1 uA comes from the `ac` bench on the extracted core "
        "(`spec/ac/CORNER/ac.txt`). The dotted line is the bandwidth limit.",
        "",
        "![AC response](ac.png)",
        "",
        "The step response shows the output current for an input step from 0.1 uA to 1 uA at 40 us, from "
        "the `step` bench on the extracted core (`spec/step/CORNER/step.txt`).",
        "",
        "![step response](step.png)",
        "",
        long_thd_text(records, corners),
        "",
    ]
    if records:
        limit = f" The dotted line is the THD limit of {thd_row['max']:g} dB." if thd_row and "max" in thd_row else ""
        parts += [("The level is the DC input current, and each run adds the sine peak given in its record. "
                   "The THD rises towards low levels and high frequencies, because the pole of the input "
                   "node falls with the current and moves within each period of a deep modulation. The "
                   "THD row of the specification is taken at 1 uA and 10 kHz." + limit).strip(),
                  "", "![THD against input level](thd.png)", ""]
    parts += [
        "The input-referred noise density from 1 kHz to 1 MHz at 1 uA comes from the `noise` bench on the "
        "extracted core (`spec/noise/CORNER/noise.txt`).",
        "",
        "![input noise density](noise.png)",
        "",
        "## Layout",
        "",
        "The pictures of the drawn cells come from `make pictures`.",
        "",
        table([f"`{cell}`" for cell in config.drawn], [[f"![{cell}]({cell}.png)" for cell in config.drawn]]),
        "",
    ]
    return "\n".join(parts)


def readme_block(summaries, corners):
    return "\n".join([WRITTEN_BY.format(what="table"), "", results_table(summaries, corners), "", ""])


def replace_block(text, block, path="README.md"):
    """The README with the lines between the two markers replaced, and every other byte kept."""
    lines = text.splitlines(keepends=True)
    begins = [index for index, line in enumerate(lines) if line.rstrip("\r\n") == BEGIN]
    ends = [index for index, line in enumerate(lines) if line.rstrip("\r\n") == END]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise DatasheetError(f"{path}: expected one line {BEGIN!r} and after it one line {END!r}, "
                             f"found {len(begins)} and {len(ends)}")
    newline = "\r\n" if lines[begins[0]].endswith("\r\n") else "\n"
    block = block.replace("\n", newline)
    return "".join(lines[:begins[0] + 1]) + block + "".join(lines[ends[0]:])


# output

def write_all(files, removed):
    """Write every file next to its target first, then move them all into place."""
    staged = []
    try:
        for path, content in files.items():
            handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
            staged.append((Path(temporary), path))
            with os.fdopen(handle, "wb") as output:
                output.write(content)
            if path.exists():
                shutil.copymode(path, temporary)
            else:
                os.chmod(temporary, 0o644)
    except OSError:
        for temporary, _ in staged:
            temporary.unlink(missing_ok=True)
        raise
    for temporary, path in staged:
        os.replace(temporary, path)
    for path in removed:
        path.unlink(missing_ok=True)


def generate(run, records, doc, readme, config_path):
    run, records, doc, readme = map(Path, (run, records, doc, readme))
    config = load_config(config_path)
    corners = corner_names(config)

    # inputs
    if not run.is_dir():
        raise DatasheetError(f"{run}: no such folder (run signoff run {config_path} first)")
    report = read_report(run / "report.json")
    values_path = run / "spec" / "values.csv"
    summaries = summarise_all(config, read_values(values_path), values_path)
    check_report(report, summaries, run / "report.json")
    curves = read_curves(run / "spec", corners)
    thd_records = read_long_thd_records(records, corners)
    if not doc.is_dir():
        raise DatasheetError(f"{doc}: no such folder")
    for cell in config.drawn:
        picture = doc / f"{cell}.png"
        if not picture.is_file() or picture.read_bytes()[:8] != PNG_SIGNATURE:
            raise DatasheetError(f"{picture}: no PNG picture of {cell} (run make pictures)")
    try:
        readme_text = readme.read_bytes().decode()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{readme}: can't be read ({error})") from None

    # outputs, in memory until every one is made
    files = {
        doc / "datasheet.md": datasheet(config, summaries, report, curves, thd_records, run).encode(),
        readme: replace_block(readme_text, readme_block(summaries, corners), readme).encode(),
        doc / "gain.png": plot_gain(curves, corners),
        doc / "ac.png": plot_ac(curves, corners, config.spec_rows),
        doc / "step.png": plot_step(curves, corners),
        doc / "noise.png": plot_noise(curves, corners),
    }
    removed = []
    if thd_records:
        files[doc / "thd.png"] = plot_thd(thd_records, corners, config.spec_rows)
    else:
        # a THD plot of an earlier record would outlive the text that described it
        removed.append(doc / "thd.png")
    write_all(files, removed)
    return files


def main():
    parser = argparse.ArgumentParser(description="Write the Danmir datasheet and README results table.")
    parser.add_argument("--run", required=True, help="the folder of the last signoff run")
    parser.add_argument("--records", required=True, help="the folder of the recorded long runs")
    parser.add_argument("--doc", required=True, help="the folder of the datasheet and its plots")
    parser.add_argument("--readme", required=True, help="the README whose results table is rewritten")
    parser.add_argument("--config", default="signoff/danmir.toml", help="the signoff configuration of the run")
    arguments = parser.parse_args()
    try:
        files = generate(arguments.run, arguments.records, arguments.doc, arguments.readme, arguments.config)
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        print("datasheet: nothing written", file=sys.stderr)
        sys.exit(1)
    for path in files:
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
