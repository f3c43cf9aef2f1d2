import csv
import importlib.util
import json
import shutil
import struct
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, ROOT, write_wrdata

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts/datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

CONFIG = "signoff/danmir.toml"
LIMITS = tomllib.loads((ROOT / "signoff/danmir.limits.toml").read_text())
OWN = tomllib.loads((ROOT / CONFIG).read_text()).get("spec", [])
CORNERS = [corner["name"] for corner in LIMITS["corner"]]
LONG_THD = CASES / "datasheet" / "long-thd-tt.txt"
PLOTS = ["gain", "ac", "step", "noise", "thd"]
FAKE_PNG = datasheet.PNG_SIGNATURE + b"picture"


# a whole run folder, as signoff run leaves it

def known_value(row):
    """A figure inside the row's limits, 1 from the nearer one."""
    if "min" in row and "max" in row:
        return (row["min"] + row["max"]) / 2
    if "min" in row:
        return row["min"] + 1
    if "max" in row:
        return row["max"] - 1
    return 1234.5


def value_lines(row):
    if row["figure"].endswith(".area_um2"):
        cell = row["figure"].split(".")[0]
        return [[row["name"], f"the bounding box of {cell}", known_value(row), row["unit"], "configured"]]
    lines = []
    for corner in row.get("corners", CORNERS):
        value = known_value(row)
        if row.get("samples"):
            wheres = [(f"{corner}, 3sigma of 30 samples", value - 2), (f"{corner}, 3sigma of 30 samples", value + 3)]
        elif "at" in row:
            wheres = [(f"{corner} iin={current}", value + index) for index, current in enumerate(row["at"]["iin"])]
        elif row["figure"].startswith("transfer."):
            wheres = [(corner, value + index / 10) for index in range(4)]
        else:
            wheres = [(corner, value)]
        lines += [[row["name"], where, each, row["unit"], "schematic"] for where, each in wheres]
    return lines


def write_values(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as output:
        writer = csv.writer(output, lineterminator="\n")
        writer.writerow(datasheet.VALUES_HEADER)
        writer.writerows(lines)
    return path


def write_curves(spec_dir, corner):
    ipd = np.geomspace(20e-9, 2e-6, 60)
    ipin = ipd - 0.47 / 100e6
    folder = spec_dir / "model" / corner
    folder.mkdir(parents=True)
    write_wrdata(folder / "dc.txt", ["i-sweep", "i(vout)", "i(vpin)"], np.column_stack([ipd, 100 * ipin, ipin]))
    figures = {"gain_model": 100.1, "gain_transistors": 100.0, "bw_model_khz": 1290.0,
               "bw_transistors_khz": 1302.2, "thd_model_db": -48.1, "thd_transistors_db": -48.5,
               "k2_per_a": 1520.0, "gain_error_db": 0.0087}
    log = ["figure at 1 uA        model      transistors"] + [f"{name} = {value:g}" for name, value in figures.items()]
    (folder / "command.log").write_text("\n".join(log) + "\n")

    frequency = np.geomspace(1e3, 100e6, 81)
    (spec_dir / "ac" / corner).mkdir(parents=True)
    write_wrdata(spec_dir / "ac" / corner / "ac.txt", ["frequency", "gain"],
                 np.column_stack([frequency, 100 / np.sqrt(1 + (frequency / 1.3e6) ** 2)]))

    time = np.linspace(0, 52e-6, 521)
    iout = np.where(time < 40e-6, 10e-6, 100e-6 - 90e-6 * np.exp(-np.clip(time - 40e-6, 0, None) / 0.15e-6))
    (spec_dir / "step" / corner).mkdir(parents=True)
    write_wrdata(spec_dir / "step" / corner / "step.txt", ["time", "iout"], np.column_stack([time, iout]))

    # the startup log with the backflow peak, 150 uA at tt and 100 uA more at every other corner
    (spec_dir / "startup" / corner).mkdir(parents=True)
    peak = 150.0 if corner == "tt" else 250.0 + 10 * len(corner)
    (spec_dir / "startup" / corner / "run.log").write_text(
        f"Note: No compatibility mode selected!\niq_ua = 2.05\nout_backflow_ua = {peak:.6e}\n")

    frequency = np.geomspace(1e3, 1e6, 61)
    (spec_dir / "noise" / corner).mkdir(parents=True)
    write_wrdata(spec_dir / "noise" / corner / "noise.txt", ["frequency", "inoise_spectrum"],
                 np.column_stack([frequency, 0.5e-12 * (1 + 1e4 / frequency)]))


def make_project(folder, rows=None):
    """Run folder, records, doc and README of a complete run, with every row of the specification met."""
    run = folder / "run"
    spec_dir = run / "spec"
    lines = [line for row in rows or LIMITS["spec"] + OWN for line in value_lines(row)]
    write_values(spec_dir / "values.csv", lines)
    figures = {}
    for name, _, value, _, _ in lines:
        figures[f"spec.{name}"] = {"value": value, "recorded": False, "scale": None}
    report = {"version": "1.6c", "name": "danmir", "verdict": "PASS", "figures": figures,
              "checks": {"spec": {"status": "pass", "items": []}}}
    (run / "report.json").write_text(json.dumps(report))
    for corner in CORNERS:
        write_curves(spec_dir, corner)

    records = folder / "records"
    records.mkdir()
    shutil.copy(LONG_THD, records)

    doc = folder / "doc"
    doc.mkdir()
    for cell in ("drccm", "pmirror"):
        (doc / f"{cell}.png").write_bytes(FAKE_PNG)

    readme = folder / "README.md"
    shutil.copy(ROOT / "README.md", readme)
    return {"run": run, "records": records, "doc": doc, "readme": readme}


def snapshot(paths):
    state = {}
    for name in ("doc", "records", "run"):
        for path in sorted(paths[name].rglob("*")):
            state[path] = path.read_bytes() if path.is_file() else None
    state[paths["readme"]] = paths["readme"].read_bytes()
    return state


def generate(paths, monkeypatch):
    monkeypatch.chdir(ROOT)
    return datasheet.generate(paths["run"], paths["records"], paths["doc"], paths["readme"], CONFIG)


def run_script(paths):
    arguments = [f"--{name}={paths[name]}" for name in ("run", "records", "doc", "readme")]
    return subprocess.run([sys.executable, "scripts/datasheet.py", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


def png_size(path):
    header = Path(path).read_bytes()[:24]
    assert header[:8] == datasheet.PNG_SIGNATURE and header[12:16] == b"IHDR"
    return struct.unpack(">II", header[16:24])


@pytest.fixture
def project(tmp_path):
    return make_project(tmp_path)


# worst corner and margin on known values

def config(corners=("tt", "ss", "ff")):
    return datasheet.Config(Path("danmir.toml"), Path("danmir.limits.toml"), [{"name": name} for name in corners],
                            [], [], ["drccm", "pmirror"], ["ibias", "bias"])


GAIN = {"name": "gain", "figure": "gain.ai", "min": 92, "max": 108, "unit": "A/A", "samples": 30,
        "statistic": "3sigma"}
BANDWIDTH = {"name": "bandwidth", "figure": "ac.bw_khz", "min": 700, "unit": "kHz"}
THD = {"name": "thd", "figure": "thd.thd_db", "max": -40, "unit": "dB"}
PHASE = {"name": "phase_margin", "figure": "loop.pm_deg", "min": 45, "unit": "deg", "at": {"iin": ["20n", "2u"]}}


def summarise(tmp_path, row, lines):
    path = write_values(tmp_path / "values.csv", lines)
    entries = [entry for entry in datasheet.read_values(path) if entry.row == row["name"]]
    return datasheet.summarise(row, entries, config(), path)


def orders(lines):
    return [lines, lines[::-1]]


GAIN_HIGH_WORST = [["gain", f"{corner}, 3sigma of 30 samples", value, "A/A", "schematic"]
                   for corner, value in [("tt", 95.0), ("tt", 104.0), ("ss", 93.5), ("ss", 104.5),
                                         ("ff", 96.0), ("ff", 107.0)]]
GAIN_LOW_WORST = [["gain", f"{corner}, 3sigma of 30 samples", value, "A/A", "schematic"]
                  for corner, value in [("tt", 95.0), ("tt", 104.0), ("ss", 92.5), ("ss", 104.5),
                                        ("ff", 96.0), ("ff", 107.0)]]


@pytest.mark.parametrize("lines", orders(GAIN_HIGH_WORST))
def test_two_sided_row_worst_near_the_upper_limit(tmp_path, lines):
    summary = summarise(tmp_path, GAIN, lines)
    least = summary.worst()
    assert (least.corner, least.label, least.value) == ("ff", "mean +3 sigma", 107.0)
    assert datasheet.margin(GAIN, least.value) == pytest.approx(1.0)
    row = datasheet.result_row(summary, ["tt", "ss", "ff"])
    assert row[1:6] == ["92 to 108", "95.00 to 104.0", "107.0 (ff, mean +3 sigma)", "1.000", "A/A"]
    assert row[8] == "met"


@pytest.mark.parametrize("lines", orders(GAIN_LOW_WORST))
def test_two_sided_row_worst_near_the_lower_limit(tmp_path, lines):
    summary = summarise(tmp_path, GAIN, lines)
    least = summary.worst()
    assert (least.corner, least.label, least.value) == ("ss", "mean -3 sigma", 92.5)
    assert datasheet.margin(GAIN, least.value) == pytest.approx(0.5)


@pytest.mark.parametrize("lines", orders([["bandwidth", "tt", 1300, "kHz", "schematic"],
                                          ["bandwidth", "ss", 900, "kHz", "schematic"],
                                          ["bandwidth", "ff", 1100, "kHz", "schematic"]]))
def test_lower_limit_takes_the_smallest(tmp_path, lines):
    summary = summarise(tmp_path, BANDWIDTH, lines)
    row = datasheet.result_row(summary, ["tt", "ss", "ff"])
    assert row[1:5] == [">= 700", "1300", "900.0 (ss)", "200.0"]


@pytest.mark.parametrize("lines", orders([["thd", "tt", -48, "dB", "schematic"],
                                          ["thd", "ss", -43, "dB", "schematic"],
                                          ["thd", "ff", -45, "dB", "schematic"]]))
def test_upper_limit_takes_the_largest(tmp_path, lines):
    summary = summarise(tmp_path, THD, lines)
    row = datasheet.result_row(summary, ["tt", "ss", "ff"])
    assert row[1:5] == ["<= -40", "-48.00", "-43.00 (ss)", "3.000"]


@pytest.mark.parametrize("lines", orders([["phase_margin", f"{corner} iin={current}", value, "deg", "schematic"]
                                          for corner, current, value in
                                          [("tt", "20n", 80), ("tt", "2u", 69), ("ss", "20n", 82),
                                           ("ss", "2u", 67), ("ff", "20n", 70), ("ff", "2u", 75)]]))
def test_conditions_are_named(tmp_path, lines):
    summary = summarise(tmp_path, PHASE, lines)
    row = datasheet.result_row(summary, ["tt", "ss", "ff"])
    assert row[2:5] == ["69.00 to 80.00", "67.00 (ss, 2 uA)", "22.00"]


def test_transfer_levels_in_printed_order(tmp_path):
    row = {"name": "function", "figure": "transfer.ai_pin", "min": 92, "max": 108, "unit": "A/A",
           "corners": ["tt"]}
    lines = [["function", "tt", value, "A/A", "schematic"] for value in (100.2, 100.7, 106.5, 99.0)]
    summary = summarise(tmp_path, row, lines)
    assert [(figure.label, figure.value) for figure in summary.figures] == [
        ("2 uA", 100.2), ("1 uA", 100.7), ("200 nA", 106.5), ("20 nA", 99.0)]
    assert summary.worst().place == "tt, 200 nA"


def test_missed_row_has_a_negative_margin(tmp_path):
    row = {"name": "settling", "figure": "step.settle_us", "max": 3, "unit": "us"}
    lines = [["settling", corner, value, "us", "schematic"] for corner, value in (("tt", 0.7), ("ss", 3.5), ("ff", 1))]
    summary = summarise(tmp_path, row, lines)
    assert summary.status() == "missed"
    assert datasheet.result_row(summary, ["tt", "ss", "ff"])[3:5] == ["3.500 (ss)", "-0.5000"]


def test_row_without_figures_is_not_run(tmp_path):
    lines = [["thd", "tt", -48, "dB", "schematic"]]
    path = write_values(tmp_path / "values.csv", lines)
    summary = datasheet.summarise(BANDWIDTH, [], config(), path)
    assert summary.status() == "not run"
    assert datasheet.result_row(summary, ["tt", "ss", "ff"])[2:5] == ["not run", "", ""]


def test_row_missing_a_corner_is_not_met(tmp_path):
    lines = [["thd", "tt", -48, "dB", "schematic"], ["thd", "ff", -45, "dB", "schematic"]]
    assert summarise(tmp_path, THD, lines).status() == "not run at ss"


@pytest.mark.parametrize("lines, reason", [
    ([["gain", "tt, 3sigma of 30 samples", 95, "A/A", "schematic"]], "has 1 lines at tt"),
    ([["thd", "tt", -48, "dB", "schematic"], ["thd", "tt", -47, "dB", "schematic"]], "has 2 lines at tt"),
    ([["thd", "nokit", -48, "dB", "schematic"]], "is not at a corner"),
    ([["thd", "tt", -48, "dBc", "schematic"]], "unit 'dBc'"),
    ([["phase_margin", "tt iin=20n", 80, "deg", "schematic"],
      ["phase_margin", "tt iin=1u", 70, "deg", "schematic"]], "conditions"),
])
def test_unexpected_lines_fail(tmp_path, lines, reason):
    row = {"gain": GAIN, "thd": THD, "phase_margin": PHASE}[lines[0][0]]
    with pytest.raises(datasheet.DatasheetError, match=reason):
        summarise(tmp_path, row, lines)


@pytest.mark.parametrize("text, reason", [
    ("row,where,value,unit\nthd,tt,-48,dB\n", "expected the header"),
    ("row,where,value,unit,netlist\nthd,tt,-4q8,dB,schematic\n", "line 2: value '-4q8' does not parse"),
    ("row,where,value,unit,netlist\nthd,tt,-48,dB\n", "line 2 has 4 fields"),
    ("row,where,value,unit,netlist\nthd,tt,nan,dB,schematic\n", "line 2 does not hold a finite figure"),
    ("row,where,value,unit,netlist\n", "no figures"),
    ("", "empty file"),
])
def test_garbled_values_fail(tmp_path, text, reason):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=reason):
        datasheet.read_values(path)


def test_number_format():
    assert [datasheet.number(value) for value in (1302.2, 0.50762, -47.1874, 67.0292, 2240.27, 0.0)] == [
        "1302", "0.5076", "-47.19", "67.03", "2240", "0"]


# long-thd records

def test_long_thd_fixture():
    runs = datasheet.read_long_thd(LONG_THD)
    assert len(runs) == 12
    failed = [run for run in runs if run.failure]
    assert len(failed) == 1 and failed[0].failure == "vvp ran past its time-out"
    assert (failed[0].level, failed[0].freq) == (2e-6, 1e5)
    assert runs[0].thd_db == -51.8 and runs[0].periods == 64


@pytest.mark.parametrize("change", [
    lambda lines: [line.replace("-48.9", "-48,9") for line in lines],
    lambda lines: [line.replace(" ok", " done") for line in lines],
    lambda lines: [line.replace("-47.6 ok", "nan ok") for line in lines],
    lambda lines: [line.replace("nan failed:", "-40 failed:") for line in lines],
    lambda lines: [line for line in lines if not line.startswith("level_a")],
    lambda lines: [line for line in lines if not line[0].isdigit()],
    lambda lines: lines + ["stray words"],
])
def test_garbled_long_thd_fails(tmp_path, change):
    path = tmp_path / "long-thd-tt.txt"
    path.write_text("\n".join(change(LONG_THD.read_text().splitlines())) + "\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_long_thd(path)


# README block

README = ("# Block\n\nSome text  \nwith trailing spaces.\n\n## Results\n\n" + datasheet.BEGIN + "\n"
          "| old | table |\n|---|---|\n" + datasheet.END + "\n\nMore text, no final newline")


@pytest.mark.parametrize("newline", ["\n", "\r\n"])
def test_readme_block_leaves_the_rest_byte_identical(newline):
    text = README.replace("\n", newline)
    result = datasheet.replace_block(text, "| new | table |\n")
    before, after = text.split(datasheet.BEGIN)[0], text.split(datasheet.END)[1]
    assert result.startswith(before + datasheet.BEGIN + newline + "| new | table |" + newline + datasheet.END)
    assert result.endswith(datasheet.END + after)
    assert "old" not in result


@pytest.mark.parametrize("text", [README.replace(datasheet.BEGIN, "begin"), README.replace(datasheet.END, "end"),
                                  README + "\n" + datasheet.BEGIN + "\n",
                                  README.replace(datasheet.BEGIN, "x").replace(datasheet.END, datasheet.BEGIN)
                                  .replace("x", datasheet.END)])
def test_readme_without_one_pair_of_markers_fails(text):
    with pytest.raises(datasheet.DatasheetError, match="expected one line"):
        datasheet.replace_block(text, "| new |\n")


# a whole run

def test_whole_run(project):
    before = project["readme"].read_bytes()
    result = run_script(project)
    assert result.returncode == 0, result.stderr

    sheet = (project["doc"] / "datasheet.md").read_text()
    assert sheet.splitlines()[0] == datasheet.WRITTEN_BY.format(what="file")
    assert "`signoff run signoff/danmir.toml`" in sheet and "`SIGNOFF PASS`" in sheet
    assert "`drccm` and `pmirror` are drawn" in sheet and "`ibias` and `bias` from their schematics" in sheet
    for row in LIMITS["spec"] + OWN:
        assert f"| `{row['name']}`: " in sheet
    assert sheet.count("(stretch)") == sum(1 for row in LIMITS["spec"] if row.get("stretch"))
    assert "| `gain`: output over photodiode current at 1 uA, untrimmed, mean +-3 sigma of 30 mismatch samples " \
           "| 92 to 108 | 98.00 to 103.0 | 103.0 (tt, mean +3 sigma) | 5.000 | A/A | extracted core | `gain` | met |" \
           in sheet
    assert "| gain error of the model (dB) | 0.008700 | 0.008700 |" in sheet
    assert "its peak is 150 uA (tt) to 320 uA (ff_cold)" in sheet
    assert "The run at 2 uA and 100 kHz (tt) failed (vvp ran past its time-out)" in sheet
    assert "No record exists for ss, ss_hot, ff and ff_cold." in sheet
    for name in PLOTS + ["drccm", "pmirror"]:
        assert f"]({name}.png)" in sheet

    # README: the block is the datasheet's table, the rest is untouched
    after = project["readme"].read_bytes()
    begin, end = datasheet.BEGIN.encode() + b"\n", datasheet.END.encode()
    assert after.split(begin)[0] == before.split(begin)[0]
    assert after.split(end)[1] == before.split(end)[1]
    block = after.split(begin)[1].split(end)[0].decode()
    assert block.splitlines()[0] == datasheet.WRITTEN_BY.format(what="table")
    table = [line for line in sheet.splitlines()
             if any(line.startswith(f"| `{row['name']}`: ") for row in LIMITS["spec"] + OWN)]
    assert len(table) == len(LIMITS["spec"] + OWN)
    for line in table:
        own = any(line.startswith(f"| `{row['name']}`") for row in OWN)
        assert (line.replace(" | ", " (own row) | ", 1) if own else line) in block

    for name in PLOTS:
        path = project["doc"] / f"{name}.png"
        assert png_size(path) == (640, 400)
        assert path.stat().st_size < 150_000
    assert sorted(path.name for path in project["doc"].iterdir()) == sorted(
        [f"{name}.png" for name in PLOTS + ["drccm", "pmirror"]] + ["datasheet.md"])


def test_values_shown_as_not_run(tmp_path, monkeypatch):
    rows = [row for row in LIMITS["spec"] + OWN if row["name"] != "model_agreement"]
    paths = make_project(tmp_path, rows)
    generate(paths, monkeypatch)
    sheet = (paths["doc"] / "datasheet.md").read_text()
    line = next(line for line in sheet.splitlines() if line.startswith("| `model_agreement`"))
    assert line.endswith("| <= 0.3 | not run |  |  | dB | model | `model` | not run |")
    assert "Row `model_agreement` has no figure in this run" in sheet


def test_no_long_thd_record_is_said(project, monkeypatch):
    (project["records"] / LONG_THD.name).unlink()
    (project["doc"] / "thd.png").write_bytes(FAKE_PNG)
    generate(project, monkeypatch)
    sheet = (project["doc"] / "datasheet.md").read_text()
    assert "No long-thd record exists yet" in sheet
    assert "thd.png" not in sheet
    assert not (project["doc"] / "thd.png").exists()


def garble_line(path, number=3):
    lines = path.read_text().splitlines()
    lines[number - 1] = lines[number - 1].replace("e", "q", 1)
    path.write_text("\n".join(lines) + "\n")


BROKEN = {
    "values.csv missing": (lambda paths: (paths["run"] / "spec/values.csv").unlink(), "values.csv: no such file"),
    "values.csv garbled": (lambda paths: (paths["run"] / "spec/values.csv").write_text(
        (paths["run"] / "spec/values.csv").read_text().replace("100.0", "1O0.0", 1)), "does not parse"),
    "report.json missing": (lambda paths: (paths["run"] / "report.json").unlink(), "report.json: no such file"),
    "report.json garbled": (lambda paths: (paths["run"] / "report.json").write_text("{\"verdict\": "),
                            "report.json: can't be read"),
    "report of another run": (lambda paths: (paths["run"] / "report.json").write_text(
        (paths["run"] / "report.json").read_text().replace("\"value\": 100.0", "\"value\": 99.5", 1)),
        "files of two runs"),
    "ac.txt missing": (lambda paths: (paths["run"] / "spec/ac/ss/ac.txt").unlink(), "ac.txt: no such file"),
    "step.txt garbled": (lambda paths: garble_line(paths["run"] / "spec/step/ff/step.txt"),
                         "step.txt: line 3 does not parse"),
    "noise.txt missing": (lambda paths: (paths["run"] / "spec/noise/tt/noise.txt").unlink(),
                          "noise.txt: no such file"),
    "dc.txt garbled": (lambda paths: garble_line(paths["run"] / "spec/model/ff_cold/dc.txt", 10),
                       "dc.txt: line 10 does not parse"),
    "command.log short": (lambda paths: (paths["run"] / "spec/model/ss/command.log").write_text("gain_model = 1\n"),
                          "no line for gain_transistors"),
    "backflow missing": (lambda paths: (paths["run"] / "spec/startup/ss_hot/run.log").write_text("iq_ua = 2\n"),
                         "no line for out_backflow_ua"),
    "backflow garbled": (lambda paths: (paths["run"] / "spec/startup/ff/run.log").write_text(
        "out_backflow_ua = 1.2e+0x\n"), "does not parse"),
    "backflow twice": (lambda paths: (paths["run"] / "spec/startup/ss/run.log").write_text(
        "out_backflow_ua = 120\nout_backflow_ua = 130\n"), "printed twice"),
    "backflow negative": (lambda paths: (paths["run"] / "spec/startup/tt/run.log").write_text(
        "out_backflow_ua = -5\n"), "not a current into out"),
    "long-thd garbled": (lambda paths: garble_line(paths["records"] / LONG_THD.name, 7), "does not parse"),
    "picture missing": (lambda paths: (paths["doc"] / "pmirror.png").unlink(), "pmirror.png: no PNG picture"),
    "README markers missing": (lambda paths: paths["readme"].write_text("# Danmir\n"), "expected one line"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_input_writes_nothing(project, monkeypatch, case):
    breaking, reason = BROKEN[case]
    breaking(project)
    before = snapshot(project)
    with pytest.raises(datasheet.DatasheetError, match=reason):
        generate(project, monkeypatch)
    assert snapshot(project) == before


def test_broken_input_exits_non_zero(project):
    (project["run"] / "spec/values.csv").unlink()
    before = snapshot(project)
    result = run_script(project)
    assert result.returncode != 0
    assert "datasheet: error:" in result.stderr and "values.csv: no such file" in result.stderr
    assert "nothing written" in result.stderr
    assert result.stdout == ""
    assert snapshot(project) == before
