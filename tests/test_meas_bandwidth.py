import math

import numpy as np
import pytest

from conftest import BROKEN_REASONS, CASES, assert_fails, broken_inputs, figures, run_meas, write_wrdata
from meas.bandwidth import bandwidth
from meas.wrdata import MeasError


def sweep(points_per_decade, start=1e3, stop=100e6):
    decades = math.log10(stop / start)
    return start * 10 ** (np.arange(round(decades * points_per_decade) + 1) / points_per_decade)


def low_pass(freq, pole, gain=100.0):
    return gain / np.sqrt(1 + (freq / pole) ** 2)


def resonance(freq, f0, q, gain=100.0):
    x = freq / f0
    return gain / np.sqrt((1 - x ** 2) ** 2 + (x / q) ** 2)


# known answers

@pytest.mark.parametrize("points, tolerance", [(100, 1e-4), (20, 3e-3)])
def test_first_order(points, tolerance):
    freq = sweep(points)
    # the reference is |H| at 1 kHz, a hair under the DC gain
    expected = math.sqrt(800e3 ** 2 + 2 * 1e3 ** 2)
    assert bandwidth(freq, low_pass(freq, 800e3)) == pytest.approx(expected, rel=tolerance)


def test_peaking_uses_the_low_frequency_gain():
    freq = sweep(100)
    q = 2.0
    # |H|^2 = 1/2 of its DC value where x^4 - (2 - 1/q^2) x^2 - 1 = 0
    b = 2 - 1 / q ** 2
    expected = 500e3 * math.sqrt((b + math.sqrt(b ** 2 + 4)) / 2)
    assert bandwidth(freq, resonance(freq, 500e3, q)) == pytest.approx(expected, rel=1e-3)


def test_first_crossing_counts():
    freq = sweep(100)
    magnitude = low_pass(freq, 5e6) * np.where((freq > 20e3) & (freq < 40e3), 0.5, 1.0)
    assert bandwidth(freq, magnitude) == pytest.approx(20e3, rel=0.03)


def test_gain_does_not_matter():
    freq = sweep(50)
    assert bandwidth(freq, low_pass(freq, 1e6, gain=3.0)) == pytest.approx(
        bandwidth(freq, low_pass(freq, 1e6, gain=300.0)), rel=1e-12)


# errors

def test_no_crossing():
    freq = sweep(20, stop=100e3)
    with pytest.raises(MeasError, match="never falls 3 dB"):
        bandwidth(freq, low_pass(freq, 800e3))


def test_zero_magnitude():
    freq = sweep(20)
    magnitude = low_pass(freq, 800e3)
    magnitude[-1] = 0.0
    with pytest.raises(MeasError, match="positive"):
        bandwidth(freq, magnitude)


# command line

def test_cli_on_ngspice_output():
    result = run_meas("bandwidth", CASES / "rc_ac.dat")
    assert result.returncode == 0, result.stderr
    pole = 1 / (2 * math.pi * 1e3 * 300e-12)
    assert figures(result.stdout) == pytest.approx({"bw_khz": pole / 1e3}, rel=3e-3)
    assert result.stdout.count("=") == 1


def test_cli_units(tmp_path):
    freq = sweep(40)
    path = write_wrdata(tmp_path / "ac.dat", ["frequency", "mag(i(vout))"],
                        zip(freq, low_pass(freq, 750e3)))
    result = run_meas("bandwidth", path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["bw_khz"] == pytest.approx(750, rel=1e-3)


def test_cli_no_crossing(tmp_path):
    freq = sweep(20, stop=100e3)
    path = write_wrdata(tmp_path / "ac.dat", ["frequency", "mag(i(vout))"],
                        zip(freq, low_pass(freq, 800e3)))
    result = run_meas("bandwidth", path)
    assert_fails(result)
    assert "never falls" in result.stderr


@pytest.mark.parametrize("kind", ["missing", "empty", "garbled", "header"])
def test_cli_bad_input(tmp_path, kind):
    path = broken_inputs(tmp_path, ["frequency", "mag(i(vout))"])[kind]
    result = run_meas("bandwidth", path)
    assert_fails(result)
    assert BROKEN_REASONS[kind] in result.stderr
