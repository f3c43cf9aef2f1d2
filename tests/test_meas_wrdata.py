import math
import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES, write_wrdata
from meas.wrdata import MeasError, read

TAU = 1e3 * 300e-12
POLE = 1 / (2 * math.pi * TAU)


# files written by ngspice itself

def test_ngspice_transient_sample():
    names, data = read(CASES / "rc_step.dat", 2, scale="time")
    assert names == ["time", "iout"]
    time, iout = data.T
    # the 1 ns input ramp acts as a step at its middle
    later = time > 5.001e-6
    expected = 100e-6 - 90e-6 * np.exp(-(time[later] - 5.0005e-6) / TAU)
    assert np.allclose(iout[later], expected, rtol=0, atol=0.2e-6)
    assert np.allclose(iout[time < 5e-6], 10e-6, rtol=1e-6)


def test_ngspice_ac_sample():
    names, data = read(CASES / "rc_ac.dat", 2, scale="frequency")
    assert names == ["frequency", "mag(i(vout))"]
    freq, magnitude = data.T
    assert np.allclose(magnitude, 100 / np.sqrt(1 + (freq / POLE) ** 2), rtol=1e-6)


def test_samples_match_ngspice_on_this_machine(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    shutil.copy(CASES / "rc_bench.cir", tmp_path)
    subprocess.run([ngspice, "-b", "rc_bench.cir"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)
    for name, scale in (("rc_step.dat", "time"), ("rc_ac.dat", "frequency")):
        fresh_names, fresh = read(tmp_path / name, 2, scale=scale)
        stored_names, stored = read(CASES / name, 2, scale=scale)
        assert fresh_names == stored_names
        assert fresh.shape == stored.shape
        assert np.allclose(fresh, stored, rtol=1e-6, atol=1e-15)


# good input written here

def test_reads_columns_by_position(tmp_path):
    path = write_wrdata(tmp_path / "a.dat", ["time", "i(vout)", "v(x)"],
                        [[0, 1, -1], [1e-9, 2, -2], [3e-9, 3, -3]])
    names, data = read(path, 3, scale="time")
    assert names == ["time", "i(vout)", "v(x)"]
    assert data[:, 0].tolist() == [0, 1e-9, 3e-9]
    assert data[:, 2].tolist() == [-1, -2, -3]


def test_sweep_table_may_repeat_the_scale(tmp_path):
    path = write_wrdata(tmp_path / "a.dat", ["wn", "iin"], [[1, 1], [1, 2], [2, 1]])
    assert read(path, 2, scale="wn", strict=False)[1].shape == (3, 2)
    with pytest.raises(MeasError, match="line 3: scale 'wn' is not increasing"):
        read(path, 2, scale="wn")


# bad input

def bad_file(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    return path


GOOD_HEADER = " time            iout           \n"


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("\n  \n", "empty file"),
    (GOOD_HEADER, "0 data rows"),
    (GOOD_HEADER + " 0 1\n", "1 data rows"),
    (" 0 1\n 1 2\n 2 3\n", "no header line"),
    (" time iout extra\n 0 1 2\n 1 2 3\n", "header has 3 columns"),
    (" time\n 0\n 1\n", "header has 1 columns"),
    (" frequency mag\n 0 1\n 1 2\n", "expected the scale 'time'"),
    (GOOD_HEADER + " 0 1\n 1 2 3\n 2 3\n", "line 3 has 3 fields"),
    (GOOD_HEADER + " 0 1\n 1\n 2 3\n", "line 3 has 1 fields"),
    (GOOD_HEADER + " 0 1\n 1 2x\n 2 3\n", "line 3 does not parse"),
    (GOOD_HEADER + " 0 1\n 1 nan\n 2 3\n", "line 3 holds a non-finite"),
    (GOOD_HEADER + " 0 1\n 1 -inf\n 2 3\n", "line 3 holds a non-finite"),
    (GOOD_HEADER + " 0 1\n\n 1 2\n", "line 3 is blank"),
    (GOOD_HEADER + " 0 1\n 2 2\n 1 3\n", "line 4: scale 'time' is not increasing"),
    (GOOD_HEADER + " 0 1\n 1 2\n 1 3\n", "line 4: scale 'time' is not increasing"),
])
def test_rejects(tmp_path, text, message):
    with pytest.raises(MeasError, match=message):
        read(bad_file(tmp_path, text), 2, scale="time")


def test_rejects_missing_file(tmp_path):
    with pytest.raises(MeasError, match="no such file"):
        read(tmp_path / "nothing.dat", 2)


def test_rejects_binary_file(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_bytes(b"\xff\xfe\x00time")
    with pytest.raises(MeasError, match="not a text file"):
        read(path, 2)
