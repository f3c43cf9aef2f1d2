import importlib.util
import json
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, write_wrdata

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts/datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

CASE = CASES / "datasheet"
CONFIG = "tests/cases/datasheet/danmir.toml"
VIEW = "extracted, `ibias` and `bias` from schematic"
README = f"# Danmir\n\nText before.\n\n{datasheet.BEGIN}\nold table\n{datasheet.END}\n\nText after.\n"

# columns after the row's name: limit, typical, worst (where), unit, view, bench, status
EXPECTED = {
    "gain": ["92 to 108", "94.50 to 104.5", "106.5 (ss, 3sigma of 30 samples)", "A/A", VIEW, "`gain`", "met"],
    "bandwidth": [">= 700", "1302", "650.0 (ss)", "kHz", VIEW, "`ac`", "missed"],
    "thd": ["<= -40", "-48.55", "-47.19 (ss)", "dB", VIEW, "`thd`", "met"],
    "phase_margin": [">= 45", "69.27 to 82.16", "67.03 (ss iin=2u)", "deg", VIEW, "`loop`", "met"],
    "model_agreement": ["<= 0.3", "0.0001390", "0.0001910 (ss)", "dB", "model", "`model`", "met"],
    "gain_range": ["97 to 103, tt only", "76.85 to 100.1", "76.85 (tt)", "A/A", VIEW, "`transfer`", "missed"],
    "area_drccm": ["reported", "", "1712 (the bounding box of drccm)", "um2", "drawn layout", "layout", "measured"],
    "regulation": ["-10 to 10", "4.375", "7.613 (ss)", "mV", VIEW, "`gain`", "met"],
}


# a run folder, records, doc and README as make datasheet finds them

def write_corner(spec_dir, corner, backflow):
    for bench in ("model", "ac", "step", "noise", "startup"):
        (spec_dir / bench / corner).mkdir(parents=True)
    ipd = np.geomspace(20e-9, 2e-6, 20)
    write_wrdata(spec_dir / "model" / corner / "dc.txt", ["i-sweep", "i(vout)", "i(vpin)"],
                 np.column_stack([ipd, 99 * ipd, 0.99 * ipd]))
    frequency = np.geomspace(1e3, 1e8, 20)
    write_wrdata(spec_dir / "ac" / corner / "ac.txt", ["frequency", "gain"],
                 np.column_stack([frequency, 100 / np.hypot(1, frequency / 1.3e6)]))
    time = np.linspace(0, 50e-6, 501)
    write_wrdata(spec_dir / "step" / corner / "step.txt", ["time", "iout"],
                 np.column_stack([time, np.where(time < 40e-6, 10e-6, 100e-6)]))
    write_wrdata(spec_dir / "noise" / corner / "noise.txt", ["frequency", "inoise_spectrum"],
                 np.column_stack([frequency, np.full(20, 0.5e-12)]))
    figures = ["gain_model", "gain_transistors", "bw_model_khz", "bw_transistors_khz", "thd_model_db",
               "thd_transistors_db", "k2_per_a", "gain_error_db"]
    (spec_dir / "model" / corner / "command.log").write_text("".join(f"{name} = 1.5\n" for name in figures))
    (spec_dir / "startup" / corner / "run.log").write_text(f"iq_ua = 2.05\nout_backflow_ua = {backflow}\n")


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    paths = {name: tmp_path / name for name in ("run", "records", "doc")}
    for path in paths.values():
        path.mkdir()
    shutil.copy(CASE / "report.json", paths["run"])
    (paths["run"] / "spec").mkdir()
    shutil.copy(CASE / "values.csv", paths["run"] / "spec")
    for corner, backflow in (("tt", 150.0), ("ss", 250.0)):
        write_corner(paths["run"] / "spec", corner, backflow)
    shutil.copy(CASE / "long-thd-tt.txt", paths["records"])
    for cell in ("drccm", "pmirror"):
        (paths["doc"] / f"{cell}.png").write_bytes(datasheet.PNG_SIGNATURE + b"picture")
    paths["readme"] = tmp_path / "README.md"
    paths["readme"].write_text(README)
    paths["config"] = CONFIG
    return paths


def generate(project):
    return datasheet.generate(**project)


def results(project):
    text = project["readme"].read_text()
    rows = [line.split(" | ") for line in text.splitlines() if line.startswith("| `")]
    return {row[0][3:].split("`")[0]: row[1:-1] + [row[-1].rstrip(" |")] for row in rows}


def edit_json(path, change):
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


# known answers

@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_figures_land_in_their_cells(project, order):
    if order == "reversed":
        values = project["run"] / "spec/values.csv"
        header, *lines = values.read_text().splitlines()
        values.write_text("\n".join([header] + lines[::-1]) + "\n")
        for corner, backflow in (("tt", 250.0), ("ss", 150.0)):
            (project["run"] / "spec/startup" / corner / "run.log").write_text(f"out_backflow_ua = {backflow}\n")
    generate(project)

    assert results(project) == EXPECTED
    readme = project["readme"].read_text()
    assert readme.startswith("# Danmir\n\nText before.\n\n") and readme.endswith(f"{datasheet.END}\n\nText after.\n")
    low, high = ("tt", "ss") if order == "as written" else ("ss", "tt")
    assert f"its peak is 150 uA ({low}) to 250 uA ({high})" in (project["doc"] / "datasheet.md").read_text()


def test_datasheet_names_the_run_the_view_and_the_pictures(project):
    generate(project)
    text = (project["doc"] / "datasheet.md").read_text()
    assert f"one run of `signoff run {CONFIG}`" in text
    assert "The run ended in `SIGNOFF FAIL`. Only `SIGNOFF PASS` is signed off." in text
    assert ("`drccm` and `pmirror` are drawn, and every bench simulates their extracted netlists with `ibias` and "
            "`bias` from their schematics.") in text
    assert "runs that failed (1, see the records)" in text and "No record exists for `ss`." in text
    assert "| ![drccm](drccm.png) | ![pmirror](pmirror.png) |" in text and "danmir.png" not in text
    for plot in ("gain", "ac", "step", "noise", "thd"):
        assert (project["doc"] / f"{plot}.png").read_bytes().startswith(datasheet.PNG_SIGNATURE)


def test_view_follows_the_configuration(project, tmp_path):
    config = tmp_path / "danmir.toml"
    config.write_text((ROOT / CONFIG).read_text().replace('schematic = "build', 'layout = "build/layout/{cell}.gds"\n'
                                                                               'schematic = "build'))
    edit_json(project["run"] / "report.json", lambda report: report["inputs"].update(
        {f"build/layout/{cell}.gds": "" for cell in ("ibias", "bias")}))
    for cell in ("ibias", "bias", "danmir"):
        (project["doc"] / f"{cell}.png").write_bytes(datasheet.PNG_SIGNATURE)
    generate(project | {"config": str(config)})

    assert {row[4] for row in results(project).values()} == {"extracted", "model", "drawn layout"}
    text = (project["doc"] / "datasheet.md").read_text()
    assert "| `drccm` | `pmirror` | `ibias` | `bias` | `danmir` |" in text
    assert "`danmir` is the assembled IP" in text


def test_without_long_thd_records(project):
    (project["records"] / "long-thd-tt.txt").unlink()
    (project["doc"] / "thd.png").write_bytes(b"an earlier plot")
    generate(project)
    assert "No long-thd record exists yet" in (project["doc"] / "datasheet.md").read_text()
    assert not (project["doc"] / "thd.png").exists()


# missing or garbled inputs

def drop_item(name):
    return lambda report: report["checks"]["spec"].update(
        items=[item for item in report["checks"]["spec"]["items"] if item["name"] != name])


BROKEN = {
    "no report": lambda paths: (paths["run"] / "report.json").unlink(),
    "report not json": lambda paths: (paths["run"] / "report.json").write_text("{"),
    "no spec check": lambda paths: edit_json(paths["run"] / "report.json", lambda report: report["checks"].clear()),
    "row missing": lambda paths: edit_json(paths["run"] / "report.json", drop_item("thd")),
    "stretch row missing": lambda paths: edit_json(paths["run"] / "report.json",
                                                   lambda report: report["checks"]["spec"]["notes"].pop()),
    "unparsed text": lambda paths: edit_json(paths["run"] / "report.json", lambda report: report["checks"]["spec"]
                                             ["items"][0].update(text="no line 'ai = number' was printed")),
    "unit differs": lambda paths: edit_json(paths["run"] / "report.json", lambda report: report["checks"]["spec"]
                                            ["items"][1].update(text="650 MHz (at least 700) at ss")),
    "layout not in the run": lambda paths: edit_json(paths["run"] / "report.json",
                                                     lambda report: report["inputs"].clear()),
    "no values": lambda paths: (paths["run"] / "spec/values.csv").unlink(),
    "garbled values": lambda paths: (paths["run"] / "spec/values.csv").write_text("row,where,value\ngain,tt,high\n"),
    "no curve": lambda paths: (paths["run"] / "spec/ac/ss/ac.txt").unlink(),
    "garbled curve": lambda paths: (paths["run"] / "spec/noise/tt/noise.txt").write_text("frequency x\n1 2\n3 4\n"),
    "no model figure": lambda paths: (paths["run"] / "spec/model/ss/command.log").write_text("gain_model = 1\n"),
    "no backflow": lambda paths: (paths["run"] / "spec/startup/tt/run.log").write_text("iq_ua = 2.05\n"),
    "garbled long-thd": lambda paths: (paths["records"] / "long-thd-tt.txt").write_text("level_a thd\n1 2\n"),
    "no cell picture": lambda paths: (paths["doc"] / "pmirror.png").unlink(),
    "no markers": lambda paths: paths["readme"].write_text("# Danmir\n"),
}


def snapshot(project):
    return {path: path.read_bytes() for path in [project["readme"], *project["doc"].iterdir()]}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_input_writes_nothing(project, monkeypatch, case):
    BROKEN[case](project)
    before = snapshot(project)
    arguments = [f"--{name}={project[name]}" for name in ("run", "records", "doc", "readme", "config")]
    monkeypatch.setattr(sys, "argv", ["datasheet.py", *arguments])
    with pytest.raises(SystemExit) as stop:
        datasheet.main()
    assert str(stop.value.code).startswith("datasheet: error: ")
    assert snapshot(project) == before


def test_command_line_reports_on_stderr(project):
    (project["run"] / "spec/values.csv").unlink()
    arguments = [f"--{name}={project[name]}" for name in ("run", "records", "doc", "readme", "config")]
    result = subprocess.run([sys.executable, "scripts/datasheet.py", *arguments], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0 and result.stdout == ""
    assert "values.csv: no such file" in result.stderr


# the second channel

CONFIG2 = "tests/cases/datasheet/danmir2.toml"
VIEW2 = "extracted, `pdrccm` from schematic"
README2 = README + f"\n{datasheet.BEGIN2}\nold table of danmir2\n{datasheet.END2}\n"

EXPECTED2 = {
    "gain_p": ["92 to 108", "98.71", "97.25 (ss)", "A/A", VIEW2, "`gain_p`", "met"],
    "regulation_p": ["-10 to 10", "-1.832", "-1.832 (tt)", "mV", VIEW2, "`gain_p`", "met"],
    "stage2_sigma_p": ["<= 0.012, ss only", "", "0.009330 (ss, sigma/mean of 30 samples)", "", VIEW2,
                       "`nmirror_ratio`", "met"],
}


@pytest.fixture
def project2(project, tmp_path):
    run2 = tmp_path / "run2"
    (run2 / "spec").mkdir(parents=True)
    shutil.copy(CASE / "report2.json", run2 / "report.json")
    shutil.copy(CASE / "values2.csv", run2 / "spec/values.csv")
    time = np.linspace(0, 50e-6, 501)
    for corner, vinp in (("tt", 2.52), ("ss", 2.05)):
        for bench in ("gain_p", "step_p"):
            (run2 / "spec" / bench / corner).mkdir(parents=True)
        (run2 / "spec/gain_p" / corner / "run.log").write_text(f"ai_p = 98.7\nvinp = {vinp}\n")
        write_wrdata(run2 / "spec/step_p" / corner / "step.txt", ["time", "iout"],
                     np.column_stack([time, np.where(time < 40e-6, 10e-6, 100e-6)]))
    project["readme"].write_text(README2)
    return project | {"run2": run2, "config2": CONFIG2}


def results_after(project, marker):
    text = project["readme"].read_text().split(marker, 1)[1]
    rows = [line.split(" | ") for line in text.splitlines() if line.startswith("| `")]
    return {row[0][3:].split("`")[0]: row[1:-1] + [row[-1].rstrip(" |")] for row in rows}


def test_second_channel_lands_in_its_own_block(project2):
    generate(project2)
    assert results_after(project2, datasheet.BEGIN2) == EXPECTED2
    first = project2["readme"].read_text().split(datasheet.BEGIN2)[0]
    assert "gain_p" not in first and "| `gain`" in first

    text = (project2["doc"] / "datasheet.md").read_text()
    assert "## danmir2, the complementary channel" in text
    assert f"one run of `signoff run {CONFIG2}`" in text
    assert "V(inp) of 2.05 V to 2.52 V at 1 uA" in text
    assert "that is 20 nA to 25 nA, and 2.05 uA to 2.52 uA more current sunk at `outn`" in text
    assert "The model rows" not in text.split("## danmir2")[1]
    assert (project2["doc"] / "step_p.png").read_bytes().startswith(datasheet.PNG_SIGNATURE)


def test_without_the_second_run_the_block_stays(project2):
    generate(project2 | {"run2": None, "config2": None})
    assert "old table of danmir2" in project2["readme"].read_text()
    assert "danmir2" not in (project2["doc"] / "datasheet.md").read_text()


BROKEN2 = {
    "no second report": lambda paths: (paths["run2"] / "report.json").unlink(),
    "second report of danmir": lambda paths: shutil.copy(CASE / "report.json", paths["run2"] / "report.json"),
    "no vinp": lambda paths: (paths["run2"] / "spec/gain_p/ss/run.log").write_text("ai_p = 98.7\n"),
    "no step curve": lambda paths: (paths["run2"] / "spec/step_p/tt/step.txt").unlink(),
    "no second markers": lambda paths: paths["readme"].write_text(README),
    "run without configuration": lambda paths: paths.update(config2=None),
}


@pytest.mark.parametrize("case", BROKEN2)
def test_broken_second_input_writes_nothing(project2, case):
    BROKEN2[case](project2)
    before = snapshot(project2)
    with pytest.raises(datasheet.DatasheetError):
        generate(project2)
    assert snapshot(project2) == before


def drawn_pdrccm(project2, tmp_path):
    config = tmp_path / "danmir2.toml"
    config.write_text((ROOT / CONFIG2).read_text().replace(
        '[[cell]]\nname = "drccm"', '[[cell]]\nname = "pdrccm"\nlayout = "build/layout/pdrccm.gds"\n\n'
                                    '[[cell]]\nname = "drccm"'))
    edit_json(project2["run2"] / "report.json",
              lambda report: report["inputs"].update({"build/layout/pdrccm.gds": "0" * 64}))
    return project2 | {"config2": str(config)}


def test_second_channel_shows_its_drawn_leaves(project2, tmp_path):
    project2 = drawn_pdrccm(project2, tmp_path)
    for cell in ("pdrccm", "danmir2"):
        (project2["doc"] / f"{cell}.png").write_bytes(datasheet.PNG_SIGNATURE)
    generate(project2)
    text = (project2["doc"] / "datasheet.md").read_text().split("## danmir2")[1]
    assert "| `pdrccm` | `danmir2` |" in text and "`danmir2` is the assembled IP" in text
    assert "`drccm`" not in text.split("### Layout of danmir2")[1]


def test_second_channel_without_its_leaf_picture_writes_nothing(project2, tmp_path):
    project2 = drawn_pdrccm(project2, tmp_path)
    before = snapshot(project2)
    with pytest.raises(datasheet.DatasheetError, match="pdrccm.png"):
        generate(project2)
    assert snapshot(project2) == before


# the zero-bias connection

CONFIG3 = "tests/cases/datasheet/danmir_zb.toml"
VIEW3 = "extracted, `pdbias` from schematic"
README3 = README2 + f"\n{datasheet.BEGIN3}\nold table of the zero-bias connection\n{datasheet.END3}\n"


@pytest.fixture
def project3(project2, tmp_path):
    run3 = tmp_path / "run3"
    (run3 / "spec").mkdir(parents=True)
    shutil.copy(CASE / "report3.json", run3 / "report.json")
    shutil.copy(CASE / "values3.csv", run3 / "spec/values.csv")
    ipd = np.geomspace(20e-9, 2e-6, 20)
    # levels 2 uA, 1 uA, 200 nA, 20 nA; the last one is the gain at 20 nA
    for corner, low_vss, low_zero in (("tt", 76.9, 99.9), ("ss", 71.2, 99.2)):
        (project2["run"] / "spec/transfer" / corner).mkdir(parents=True)
        (project2["run"] / "spec/transfer" / corner / "run.log").write_text(
            "".join(f"ai_pin = 100.5\nai = {value}\n" for value in (100.1, 99.9, 97.0, low_vss)))
        (run3 / "spec/transfer_zb" / corner).mkdir(parents=True)
        (run3 / "spec/transfer_zb" / corner / "run.log").write_text(
            "".join(f"ai = {value}\nai_pin = 100.4\noffset_mv = 1.0\n" for value in (100.3, 100.2, 100.0, low_zero)))
        write_wrdata(run3 / "spec/transfer_zb" / corner / "dc.txt", ["i-sweep", "i(vout)", "i(vpin)"],
                     np.column_stack([ipd, 100 * ipd, ipd]))
    # the worst 2 pF peaking comes first at tt and last at ss
    for corner, peaking in (("tt", (1.25, 0.5)), ("ss", (0.25, 0.75))):
        for wiring, value in zip(("cwire_0_ipd_2u", "cwire_5p_ipd_200n"), peaking):
            point = run3 / "spec/ac_zb_load" / f"{corner}_cpd_1p_{wiring}"
            point.mkdir(parents=True)
            (point / "run.log").write_text(f"peaking_db = 0.1\npeaking_2p_db = {value}\n")
        point = run3 / "spec/ac_zb_load" / f"{corner}_cpd_0.5p_cwire_0_ipd_2u"
        point.mkdir(parents=True)
        (point / "run.log").write_text("peaking_db = 3.0\n")
        (run3 / "spec/step_zb_load" / corner).mkdir(parents=True)
        (run3 / "spec/step_zb_load" / corner / "post.log").write_text(
            f"settle_us = 1.5\novershoot_pct = 10.0\nsettle_2p_us = {2 if corner == 'tt' else 3}.5\n"
            f"overshoot_2p_pct = {14 if corner == 'tt' else 19}.0\n")
    project2["readme"].write_text(README3)
    return project2 | {"run3": run3, "config3": CONFIG3}


def test_zero_bias_lands_in_its_own_block(project3):
    generate(project3)
    rows = results_after(project3, datasheet.BEGIN3)
    assert rows == {
        "gain_zb": ["97 to 103", "99.80 to 100.1", "99.20 (ss)", "A/A", VIEW3, "`transfer_zb`", "met"],
        "offset_zb": ["-10 to 10", "1.200", "-6.500 (ss)", "mV", VIEW3, "`gain_zb`", "met"],
    }
    text = (project3["doc"] / "datasheet.md").read_text().split("## Zero-bias photodiode return")[1]
    assert "| tt | 76.90 | 99.90 |" in text and "| ss | 71.20 | 99.20 |" in text
    assert (project3["doc"] / "gain_zb.png").read_bytes().startswith(datasheet.PNG_SIGNATURE)


def test_load_range_takes_the_worst_2p_peaking_of_each_corner(project3):
    generate(project3)
    text = (project3["doc"] / "datasheet.md").read_text().split("### Load range of pdbias")[1]
    assert "| tt | 1.250 (cwire 0 ipd 2u) | 14.00 | 2.500 |" in text
    assert "| ss | 0.7500 (cwire 5p ipd 200n) | 19.00 | 3.500 |" in text


BROKEN3 = {
    "no zero-bias report": lambda paths: (paths["run3"] / "report.json").unlink(),
    "no transfer log of danmir": lambda paths: (paths["run"] / "spec/transfer/ss/run.log").unlink(),
    "no gain in the zero-bias log": lambda paths: (paths["run3"] / "spec/transfer_zb/tt/run.log").write_text(
        "ai_pin = 100\n"),
    "no zero-bias curve": lambda paths: (paths["run3"] / "spec/transfer_zb/ss/dc.txt").unlink(),
    "no zero-bias markers": lambda paths: paths["readme"].write_text(README2),
    "no 2 pF peaking run": lambda paths: [shutil.rmtree(point) for point in
                                          (paths["run3"] / "spec/ac_zb_load").glob("ss_cpd_1p_*")],
    "garbled 2 pF peaking": lambda paths: (paths["run3"] / "spec/ac_zb_load/tt_cpd_1p_cwire_0_ipd_2u/run.log")
    .write_text("peaking_2p_db = failed\n"),
    "no 2 pF step": lambda paths: (paths["run3"] / "spec/step_zb_load/ss/post.log").unlink(),
    "configuration without run": lambda paths: paths.update(run3=None),
}


@pytest.mark.parametrize("case", BROKEN3)
def test_broken_zero_bias_input_writes_nothing(project3, case):
    BROKEN3[case](project3)
    before = snapshot(project3)
    with pytest.raises(datasheet.DatasheetError):
        generate(project3)
    assert snapshot(project3) == before


# the pair at zero bias

CONFIG4 = "tests/cases/datasheet/danmir2_zb.toml"
VIEW4 = "extracted, `npdbias` from schematic"
README4 = README3 + f"\n{datasheet.BEGIN4}\nold table of the pair at zero bias\n{datasheet.END4}\n"


@pytest.fixture
def project4(project3, tmp_path):
    run4 = tmp_path / "run4"
    (run4 / "spec").mkdir(parents=True)
    shutil.copy(CASE / "report4.json", run4 / "report.json")
    shutil.copy(CASE / "values4.csv", run4 / "spec/values.csv")
    ip = np.geomspace(20e-9, 2e-6, 20)
    # levels 2 uA, 1 uA, 200 nA, 20 nA; the last one is the gain at 20 nA
    for corner, low_vdd, low_zero in (("tt", 74.2, 99.5), ("ss", 65.0, 99.6)):
        (project3["run2"] / "spec/transfer_p" / corner).mkdir(parents=True)
        (project3["run2"] / "spec/transfer_p" / corner / "run.log").write_text(
            "".join(f"ai_pin_p = 99.5\nai_p = {value}\n" for value in (99.3, 99.0, 96.0, low_vdd)))
        for bench, gain in (("transfer_zb_p", 99.5), ("open_zb_p", 80.0)):
            (run4 / "spec" / bench / corner).mkdir(parents=True)
            write_wrdata(run4 / "spec" / bench / corner / "dc.txt", ["i-sweep", "i(voutn)", "i(vpinp)"],
                         np.column_stack([ip, gain * ip, ip]))
        (run4 / "spec/transfer_zb_p" / corner / "run.log").write_text(
            "".join(f"ai_p = {value}\n" for value in (99.9, 99.8, 99.7, low_zero)))
    # the worst 2 pF peaking comes last at tt and first at ss
    for corner, peaking in (("tt", (0.5, 1.5)), ("ss", (1.0, 0.25))):
        for wiring, value in zip(("cwirep_0_ip_2u", "cwirep_5p_ip_200n"), peaking):
            point = run4 / "spec/ac_zb_p_load" / f"{corner}_cpdp_1p_{wiring}"
            point.mkdir(parents=True)
            (point / "run.log").write_text(f"peaking_db = 0.1\npeaking_2p_db = {value}\n")
        (run4 / "spec/step_zb_p_load" / corner).mkdir(parents=True)
        (run4 / "spec/step_zb_p_load" / corner / "post.log").write_text(
            f"settle_us = 1.5\novershoot_pct = 10.0\nsettle_2p_us = {1 if corner == 'tt' else 2}.5\n"
            f"overshoot_2p_pct = {21 if corner == 'tt' else 16}.0\n")
    project3["readme"].write_text(README4)
    return project3 | {"run4": run4, "config4": CONFIG4}


def test_pair_at_zero_bias_lands_in_its_own_block(project4):
    generate(project4)
    rows = results_after(project4, datasheet.BEGIN4)
    assert rows["gain_zb_p"] == ["97 to 103", "99.60 to 99.90", "99.40 (ss)", "A/A", VIEW4, "`transfer_zb_p`", "met"]
    assert rows["common_mode_zb_low_spread"][2:4] == ["-275.0 (tt icm=20n, 3sigma of 30 samples)", "nA"]
    assert "old table of the zero-bias connection" not in project4["readme"].read_text()

    text = (project4["doc"] / "datasheet.md").read_text().split("## The pair at zero bias")[1]
    assert "| tt | 74.20 | 99.50 |" in text and "| ss | 65.00 | 99.60 |" in text
    assert "-346.7 nA to 371.2 nA as mean -3 and +3 sigma" in text
    assert (project4["doc"] / "gain_zb_p.png").read_bytes().startswith(datasheet.PNG_SIGNATURE)


def test_load_range_of_npdbias_takes_the_worst_2p_peaking_of_each_corner(project4):
    generate(project4)
    text = (project4["doc"] / "datasheet.md").read_text().split("### Load range of npdbias")[1]
    assert "| tt | 1.500 (cwirep 5p ip 200n) | 21.00 | 1.500 |" in text
    assert "| ss | 1.000 (cwirep 0 ip 2u) | 16.00 | 2.500 |" in text


BROKEN4 = {
    "no pair report": lambda paths: (paths["run4"] / "report.json").unlink(),
    "no transfer log of danmir2": lambda paths: (paths["run2"] / "spec/transfer_p/ss/run.log").unlink(),
    "no gain in the pair log": lambda paths: (paths["run4"] / "spec/transfer_zb_p/tt/run.log").write_text(
        "ai_p = failed\n"),
    "no curve to vdd": lambda paths: (paths["run4"] / "spec/open_zb_p/ss/dc.txt").unlink(),
    "no pair markers": lambda paths: paths["readme"].write_text(README3),
    "no 2 pF peaking run of npdbias": lambda paths: [shutil.rmtree(point) for point in
                                                     (paths["run4"] / "spec/ac_zb_p_load").glob("tt_cpdp_1p_*")],
    "no 2 pF step of npdbias": lambda paths: (paths["run4"] / "spec/step_zb_p_load/tt/post.log").unlink(),
    "spread without its range": lambda paths: edit_json(
        paths["run4"] / "report.json", lambda report: report["checks"]["spec"]["notes"].__setitem__(
            0, "stretch row common_mode_zb_low_spread, measured: -275 nA (no limit) at tt icm=20n")),
    "configuration without run": lambda paths: paths.update(run4=None),
    "without the run of danmir2": lambda paths: paths.update(run2=None, config2=None),
}


@pytest.mark.parametrize("case", BROKEN4)
def test_broken_pair_input_writes_nothing(project4, case):
    BROKEN4[case](project4)
    before = snapshot(project4)
    with pytest.raises(datasheet.DatasheetError):
        generate(project4)
    assert snapshot(project4) == before
