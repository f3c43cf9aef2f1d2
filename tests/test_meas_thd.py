import math

import numpy as np
import pytest

from conftest import BROKEN_REASONS, assert_fails, broken_inputs, figures, run_meas, write_wrdata
from meas.thd import harmonics, thd_db
from meas.wrdata import MeasError

FREQ = 10e3


def uneven_time(periods, seed=2):
    """About 400 points a period at random spacing, ending exactly on the last period."""
    stop = periods / FREQ
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, periods * 400) / (400 * FREQ)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def output(time, levels_db, peak=80e-6, offset=100e-6):
    """Offset plus a sine of `peak` and harmonics {n: dB under the fundamental}."""
    phase = 2 * math.pi * FREQ * time
    signal = offset + peak * np.sin(phase)
    for order, level in levels_db.items():
        signal += peak * 10 ** (level / 20) * np.sin(order * phase + 0.3 * order)
    return signal


def expected_db(*levels):
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))


# known answers

def test_second_and_third():
    time = uneven_time(6)
    result = thd_db(time, output(time, {2: -40, 3: -46}), FREQ)
    assert result == pytest.approx(expected_db(-40, -46), abs=0.02)


def test_amplitudes():
    time = uneven_time(6)
    amplitude = harmonics(time, output(time, {2: -40, 3: -46}), FREQ)
    assert amplitude[0] == pytest.approx(80e-6, rel=1e-4)
    assert amplitude[1] == pytest.approx(0.8e-6, rel=1e-3)
    assert amplitude[2] == pytest.approx(80e-6 * 10 ** (-46 / 20), rel=1e-3)


def test_tenth_counts_eleventh_does_not():
    time = uneven_time(6)
    result = thd_db(time, output(time, {2: -50, 10: -45, 11: -20}), FREQ)
    assert result == pytest.approx(expected_db(-50, -45), abs=0.05)


def test_skip_drops_the_start():
    time = uneven_time(6)
    clean = output(time, {2: -40})
    disturbed = clean + np.where(time < 1.9 / FREQ, 20e-6 * np.sign(np.sin(3 * math.pi * FREQ * time)), 0)
    assert thd_db(time, disturbed, FREQ) == pytest.approx(expected_db(-40), abs=0.02)
    assert thd_db(time, disturbed, FREQ, skip=0) > expected_db(-40) + 3


def test_window_follows_skip_and_periods():
    time = uneven_time(9)
    signal = np.where(time < 7 / FREQ, output(time, {3: -60}), output(time, {3: -30}))
    assert thd_db(time, signal, FREQ, skip=3, periods=4) == pytest.approx(-60, abs=0.02)
    assert thd_db(time, signal, FREQ, skip=4, periods=4) > -45


# errors

def test_short_record():
    time = uneven_time(6)
    time = time[time < 5.9 / FREQ]
    with pytest.raises(MeasError, match="2 \\+ 4 periods"):
        thd_db(time, output(time, {2: -40}), FREQ)


def test_no_signal():
    time = uneven_time(6)
    with pytest.raises(MeasError, match="no signal"):
        thd_db(time, np.full_like(time, 100e-6), FREQ)


# command line

def test_cli(tmp_path):
    time = uneven_time(6)
    path = write_wrdata(tmp_path / "thd.dat", ["time", "iout"],
                        zip(time, output(time, {2: -40, 3: -46})))
    result = run_meas("thd", path, "--freq", "10k", "--skip", "2", "--periods", "4")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx({"thd_db": expected_db(-40, -46)}, abs=0.02)
    assert result.stdout.count("=") == 1


def test_cli_short_record(tmp_path):
    time = uneven_time(5)
    path = write_wrdata(tmp_path / "thd.dat", ["time", "iout"], zip(time, output(time, {2: -40})))
    result = run_meas("thd", path, "--freq", "1e4")
    assert_fails(result)
    assert "periods" in result.stderr


@pytest.mark.parametrize("kind", ["missing", "empty", "garbled", "header"])
def test_cli_bad_input(tmp_path, kind):
    path = broken_inputs(tmp_path, ["time", "iout"])[kind]
    result = run_meas("thd", path, "--freq", "10k")
    assert_fails(result)
    assert BROKEN_REASONS[kind] in result.stderr
