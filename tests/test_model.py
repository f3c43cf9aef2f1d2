"""Model fit, the danmir_model module and the model bench flow."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, write_wrdata
from meas.wrdata import MeasError
from model import fit, flow

GAIN = 100.0
POLE = 1e6
K2 = 2e3
IDC, AMP, FREQ = 1e-6, 0.8e-6, 10e3

def single_pole(freq, pole=POLE, gain=GAIN):
    return gain / np.sqrt(1 + (np.asarray(freq) / pole) ** 2)


def sine_response(time, k2=K2):
    """Steady-state output of gain GAIN through POLE plus k2 (i - IDC)^2."""
    response = 1 / (1 + 1j * FREQ / POLE)
    phase = 2 * math.pi * FREQ * np.asarray(time)
    linear = GAIN * IDC + GAIN * AMP * abs(response) * np.sin(phase + np.angle(response))
    return linear + k2 * (AMP * np.sin(phase)) ** 2


def table_file(path, rows, idc=IDC, k2=0.0):
    rows = np.array(rows, dtype=float)
    fit.write_table(path, fit.Table(idc, k2, rows[:, 0], rows[:, 1], rows[:, 2]), "a test")
    return path


# table

def test_table_round_trip(tmp_path):
    path = table_file(tmp_path / "a.tab", [[1e-8, 80, 1e5], [1e-6, 100, 1e6]], k2=12.5)
    table = fit.read_table(path)
    assert table.idc == IDC and table.k2 == 12.5
    assert list(table.gain) == [80, 100] and list(table.pole) == [1e5, 1e6]


@pytest.mark.parametrize("text", ["", "something else\n1 2 3\n",
                                  f"{fit.TITLE}\n1e-6 0 3\n1e-8 80 1e5\n1e-6 100 1e6\n",
                                  f"{fit.TITLE}\n1e-6 0 2\n1e-8 80 1e5\n1e-6 1O0 1e6\n"])
def test_bad_table_fails(tmp_path, text):
    path = tmp_path / "bad.tab"
    path.write_text(text)
    with pytest.raises(fit.FitError):
        fit.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(fit.FitError, match="No such file"):
        fit.read_table(tmp_path / "none.tab")


# fit from known answers

def test_gain_rows_recover_a_known_gain():
    current = np.arange(20e-9, 2e-6 + 1e-12, 2e-9)
    gain = 100 * (1 - 0.25 * np.exp(-current / 50e-9))
    rows = fit.grid()
    expected = 100 * (1 - 0.25 * np.exp(-rows / 50e-9))
    assert np.allclose(fit.gain_rows(current, gain, rows), expected, rtol=2e-3)


def test_gain_rows_need_the_whole_range():
    current = np.linspace(100e-9, 2e-6, 50)
    with pytest.raises(fit.FitError, match="covers"):
        fit.gain_rows(current, np.full(50, 100.0), fit.grid())


def test_pole_of_one_run():
    freq = np.logspace(3, 8, 201)
    assert fit.pole(freq, single_pole(freq, 1.3e6)) == pytest.approx(1.3e6, rel=2e-3)
    assert fit.pole(freq, single_pole(freq, 40e3)) == pytest.approx(40e3, rel=2e-3)


def test_pole_rows_recover_a_known_pole_in_either_order():
    currents = np.array([20e-9, 100e-9, 1e-6, 2e-6])
    poles = 1e6 * np.sqrt(currents / 1e-6)
    rows = fit.grid()
    expected = 1e6 * np.sqrt(rows / 1e-6)
    assert np.allclose(fit.pole_rows(currents, poles, rows), expected, rtol=1e-9)
    assert np.allclose(fit.pole_rows(currents[::-1], poles[::-1], rows), expected, rtol=1e-9)


def test_k2_recovered_from_a_known_residual():
    time = np.arange(0, 600e-6 + 1e-12, 20e-9)
    measured = (time, sine_response(time, K2))
    linear = (time, sine_response(time, 0.0))
    assert fit.fit_k2(measured, linear, IDC, AMP, FREQ) == pytest.approx(K2, rel=1e-6)
    assert fit.fit_k2(measured, measured, IDC, AMP, FREQ) == pytest.approx(0, abs=1e-3)
    upside = (time, sine_response(time, -K2))
    assert fit.fit_k2(upside, linear, IDC, AMP, FREQ) == pytest.approx(-K2, rel=1e-6)


def test_k2_needs_the_whole_window():
    time = np.arange(0, 300e-6, 20e-9)
    with pytest.raises(fit.FitError, match="record runs"):
        fit.fit_k2((time, sine_response(time)), (time, sine_response(time, 0)), IDC, AMP, FREQ)


# danmir_model in Icarus, against a table with a known answer

def model_run(folder, rows, *plusargs, step_ns=1.0, k2=0.0, idc=IDC):
    table_file(folder / "known.tab", rows, idc=idc, k2=k2)
    return flow.icarus(folder, "known.tab", step_ns, "known", *plusargs)


KNOWN = [[1e-8, 80, 1e5], [1e-6, 100, 1e6], [1e-4, 120, 1e7]]


@pytest.mark.parametrize("current, gain", [(1e-8, 80), (1e-7, 90), (1e-6, 100), (1e-5, 110),
                                           (1e-9, 80), (1e-3, 120)])
def test_model_gain_interpolates_in_log_current(tmp_path, current, gain):
    stdout = model_run(tmp_path, KNOWN, "+mode=dc", f"+idc={current}")
    assert float(stdout.split("gain = ")[1].split()[0]) == pytest.approx(gain, rel=1e-6)


@pytest.mark.parametrize("current, pole", [(1e-6, 1e6), (1e-7, 5.5e5)])
def test_model_bandwidth_is_its_pole(tmp_path, current, pole):
    model_run(tmp_path, KNOWN, "+mode=sweep", f"+idc={current}", "+settle_us=5", "+out=sweep.txt",
              step_ns=2.0)
    from meas.wrdata import read
    _, data = read(tmp_path / "sweep.txt", 2, scale="frequency")
    assert fit.pole(data[:, 0], data[:, 1]) == pytest.approx(pole, rel=1e-2)


def test_model_sine_carries_k2(tmp_path):
    rows = [[1e-8, GAIN, POLE], [1e-5, GAIN, POLE]]
    model_run(tmp_path, rows, "+mode=sine", f"+idc={IDC}", f"+amp={AMP}", f"+freq={FREQ}",
              "+periods=6", "+every=10", "+out=sine.txt", step_ns=2.0, k2=K2)
    from meas.wrdata import read
    _, data = read(tmp_path / "sine.txt", 2, scale="time")
    expected = sine_response(data[:, 0], K2)
    late = data[:, 0] > 100e-6
    assert np.max(np.abs(data[late, 1] - expected[late])) < 1e-3 * GAIN * AMP


@pytest.mark.parametrize("text, reason", [("", "is empty"), ("title\n1e-6 0\n", "no 'Idc k2 points'"),
                                          ("title\n1e-6 0 2\n1e-8 80 1e5\n", "row 2"),
                                          ("title\n1e-6 0 2\n1e-6 80 1e5\n1e-8 90 1e6\n", "do not rise")])
def test_model_stops_on_a_bad_table(tmp_path, text, reason):
    (tmp_path / "bad.tab").write_text(text)
    with pytest.raises(flow.FlowError):
        flow.icarus(tmp_path, "bad.tab", 1.0, "bad", "+mode=dc", "+idc=1e-6")
    assert reason in (tmp_path / "bad.log").read_text()


# the flow on synthetic transistor runs

def synthetic_runs(folder, k2=K2):
    current = np.arange(20e-9, 2e-6 + 1e-12, 2e-9)
    write_wrdata(folder / "dc.txt", ["i-sweep", "i(vout)", "i(vpin)"],
                 np.column_stack([current, GAIN * current, 0.99 * current]))
    freq = np.logspace(3, 8, 201)
    for name in flow.ac_currents():
        write_wrdata(folder / f"ac_{name}.txt", ["frequency", "gain"],
                     np.column_stack([freq, single_pole(freq)]))
    time = np.arange(0, 600e-6 + 1e-12, 20e-9)
    write_wrdata(folder / "sine.txt", ["time", "iout"], np.column_stack([time, sine_response(time, k2)]))
    (folder / "gain.out").write_text(f"ai = {GAIN:.6e}\n")


def test_flow_recovers_a_known_amplifier(tmp_path):
    synthetic_runs(tmp_path)
    transistors, model, table = flow.fit_and_compare(tmp_path, "a test")
    assert np.allclose(table.gain, GAIN) and np.allclose(table.pole, POLE)
    assert table.k2 == pytest.approx(K2, rel=2e-2)
    assert transistors["bw_khz"] == pytest.approx(POLE / 1e3, rel=2e-3)
    assert model["bw_khz"] == pytest.approx(POLE / 1e3, rel=1e-2)
    assert model["gain"] == pytest.approx(GAIN, rel=1e-6)
    assert model["thd_db"] == pytest.approx(transistors["thd_db"], abs=0.2)
    assert fit.read_table(tmp_path / "danmir_model.tab").k2 == pytest.approx(table.k2, rel=1e-8)


@pytest.mark.parametrize("name", ["dc.txt", "ac_1u.txt", "sine.txt", "gain.out"])
def test_flow_fails_on_a_missing_run(tmp_path, name):
    synthetic_runs(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasError, match="no such file"):
        flow.read_runs(tmp_path)


@pytest.mark.parametrize("name", ["dc.txt", "ac_20n.txt", "sine.txt"])
def test_flow_fails_on_a_garbled_run(tmp_path, name):
    synthetic_runs(tmp_path)
    lines = (tmp_path / name).read_text().splitlines()
    lines[5] = lines[5].replace("e", "q", 1)
    (tmp_path / name).write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasError, match="does not parse"):
        flow.read_runs(tmp_path)


@pytest.mark.parametrize("text", ["", "ai = nan\n", "ai = 100\nai = 101\n", "ai = -3\n"])
def test_flow_fails_on_a_bad_gain_run(tmp_path, text):
    synthetic_runs(tmp_path)
    (tmp_path / "gain.out").write_text(text)
    with pytest.raises(flow.FlowError):
        flow.read_runs(tmp_path)


@pytest.mark.parametrize("log, failed", [
    ("Error: no such vector ai\n", True),
    ("  error: singular matrix\n", True),
    ("run simulation(s) aborted\n", True),
    ("Note: No compatibility mode selected!\nNo. of Data Rows : 7\n", False),
    ("Warning: reltol is 1e-4\n", False),
])
def test_ngspice_errors_are_seen(log, failed):
    assert bool(flow.NGSPICE_ERROR.search(log)) is failed


def test_deck_inputs_read():
    currents = flow.ac_currents()
    assert "1u" in currents and currents[0] == "20n" and currents[-1] == "2u"
    assert flow.sine_input() == pytest.approx((1e-6, 0.8e-6, 10e3))


def test_flow_outside_signoff_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "model.flow"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert "gain_error_db" not in result.stdout


# long model spectra

def test_long_sine_thd_of_a_known_k2(tmp_path):
    from model import long_thd
    k2 = 1e6
    table_file(tmp_path / "danmir_model.tab", [[1e-8, GAIN, POLE], [1e-5, GAIN, POLE]], k2=k2)
    # k2 (peak sin)^2 puts k2 peak^2 / 2 on the second harmonic alone
    fundamental = GAIN * AMP / math.sqrt(1 + (FREQ / POLE) ** 2)
    expected = 20 * math.log10(k2 * AMP ** 2 / 2 / fundamental)
    thd = long_thd.long_sine(tmp_path, tmp_path / "danmir_model.tab", IDC, AMP, FREQ)
    assert thd == pytest.approx(expected, abs=0.05)


def test_long_sine_fails_on_a_bad_table(tmp_path):
    from model import long_thd
    (tmp_path / "danmir_model.tab").write_text("title\n1e-6 0 2\n")
    with pytest.raises(MeasError):
        long_thd.long_sine(tmp_path, tmp_path / "danmir_model.tab", IDC, AMP, FREQ)
