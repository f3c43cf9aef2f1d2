import math

import numpy as np
import pytest

from conftest import BROKEN_REASONS, CASES, assert_fails, broken_inputs, figures, run_meas, write_wrdata
from meas.settling import measure
from meas.wrdata import MeasError


def uneven_time(stop, seed=1):
    """Time points 2 ns to 12 ns apart, as a transient run with its own step control."""
    steps = np.random.default_rng(seed).uniform(2e-9, 12e-9, int(stop / 5e-9))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time < stop]


def first_order(time, start, final, t_step, tau):
    later = np.clip(time - t_step, 0, None)
    return final + (start - final) * np.exp(-later / tau)


def second_order(time, start, final, t_step, zeta, f_natural):
    omega = 2 * math.pi * f_natural
    damped = omega * math.sqrt(1 - zeta ** 2)
    later = np.clip(time - t_step, 0, None)
    decay = np.exp(-zeta * omega * later) * (
        np.cos(damped * later) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * later))
    return final + (start - final) * decay


def peak_overshoot(zeta):
    return math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


# known answers

def test_rising_step():
    time = uneven_time(15e-6)
    iout = first_order(time, 10e-6, 100e-6, 5e-6, 0.2e-6)
    result = measure(time, iout, 100e-9, 1e-6, 5e-6, 3e-6)
    assert result.ai == pytest.approx(100, rel=1e-6)
    assert result.settle == pytest.approx(0.2e-6 * math.log(90), rel=2e-3)


def test_falling_step():
    time = uneven_time(15e-6)
    iout = first_order(time, 100e-6, 10e-6, 5e-6, 0.2e-6)
    result = measure(time, iout, 1e-6, 100e-9, 5e-6, 3e-6)
    assert result.ai == pytest.approx(100, rel=1e-6)
    assert result.settle == pytest.approx(0.2e-6 * math.log(900), rel=2e-3)


def test_startup_from_zero():
    time = uneven_time(15e-6)
    iout = first_order(time, 0.0, 100e-6, 2e-6, 0.5e-6)
    result = measure(time, iout, 0.0, 1e-6, 2e-6, 3e-6)
    assert result.settle == pytest.approx(0.5e-6 * math.log(100), rel=2e-3)


def test_startup_at_time_zero():
    time = uneven_time(12e-6)
    iout = first_order(time, 0.0, 100e-6, 0.0, 0.5e-6)
    result = measure(time, iout, 0.0, 1e-6, 0.0, 3e-6)
    assert result.settle == pytest.approx(0.5e-6 * math.log(100), rel=2e-3)


def test_last_exit_counts():
    time = uneven_time(15e-6)
    iout = first_order(time, 10e-6, 100e-6, 5e-6, 0.2e-6)
    glitch = (time > 8e-6) & (time < 8.5e-6)
    iout[glitch] += 5e-6
    result = measure(time, iout, 100e-9, 1e-6, 5e-6, 3e-6)
    assert result.settle == pytest.approx(3.5e-6, abs=15e-9)


def test_gain_limits():
    time = uneven_time(15e-6)
    for gain, settles in ((92.5, True), (107.5, True), (91.5, False), (108.5, False)):
        iout = first_order(time, 0.1 * gain * 1e-6, gain * 1e-6, 5e-6, 0.2e-6)
        result = measure(time, iout, 100e-9, 1e-6, 5e-6, 3e-6)
        assert result.ai == pytest.approx(gain, rel=1e-6)
        assert (result.settle is not None) == settles, gain


# overshoot

@pytest.mark.parametrize("start, final, zeta", [
    (10e-6, 100e-6, 0.5),
    (10e-6, 100e-6, 0.7),
    (100e-6, 10e-6, 0.3),
    (100e-6, 10e-6, 0.6),
])
def test_second_order_overshoot(start, final, zeta):
    time = uneven_time(15e-6)
    iout = second_order(time, start, final, 5e-6, zeta, 1e6)
    result = measure(time, iout, start / 100, final / 100, 5e-6, 3e-6)
    assert result.overshoot == pytest.approx(peak_overshoot(zeta), rel=2e-3)


@pytest.mark.parametrize("tau", [0.2e-6, 1e-6])
@pytest.mark.parametrize("start, final", [(10e-6, 100e-6), (100e-6, 10e-6)])
def test_monotonic_step_has_no_overshoot(start, final, tau):
    time = uneven_time(15e-6)
    iout = first_order(time, start, final, 5e-6, tau)
    result = measure(time, iout, start / 100, final / 100, 5e-6, 3e-6)
    assert result.overshoot == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("start, final, spike", [(10e-6, 100e-6, 150e-6), (100e-6, 10e-6, 0.0)])
def test_overshoot_ignores_the_trace_before_the_edge(start, final, spike):
    time = uneven_time(15e-6)
    iout = second_order(time, start, final, 5e-6, 0.5, 1e6)
    iout[(time > 2e-6) & (time < 2.2e-6)] = spike
    result = measure(time, iout, start / 100, final / 100, 5e-6, 3e-6)
    assert result.overshoot == pytest.approx(peak_overshoot(0.5), rel=2e-3)


# no settling figure

def test_flat_trace():
    time = uneven_time(15e-6)
    result = measure(time, np.full_like(time, 100e-6), 100e-9, 1e-6, 5e-6, 3e-6)
    assert result.ai == pytest.approx(100)
    assert result.settle is None
    assert "never leaves" in result.problems[0]


def test_clean_settle_to_wrong_value():
    time = uneven_time(15e-6)
    iout = first_order(time, 7e-6, 70e-6, 5e-6, 0.2e-6)
    result = measure(time, iout, 100e-9, 1e-6, 5e-6, 3e-6)
    assert result.ai == pytest.approx(70, rel=1e-6)
    assert result.settle is None
    assert "70 times" in result.problems[0]


def test_still_moving_at_the_end():
    time = uneven_time(15e-6)
    iout = first_order(time, 10e-6, 100e-6, 5e-6, 0.2e-6) + 4.0 * np.clip(time - 14e-6, 0, None)
    result = measure(time, iout, 100e-9, 1e-6, 5e-6, 3e-6)
    assert result.settle is None
    assert any("at the end" in problem for problem in result.problems)


@pytest.mark.parametrize("before, t_step, limit, message", [
    (100e-9, 5e-6, 3.5e-6, "at least 3 x limit"),
    (100e-9, 16e-6, 1e-6, "outside the record"),
    (100e-9, 0.5e-6, 1e-6, "1e-06 s needed"),
    (100e-9, 14e-6, 0.1e-6, "final value needs"),
])
def test_input_errors(before, t_step, limit, message):
    time = uneven_time(15e-6)
    iout = first_order(time, 10e-6, 100e-6, t_step, 0.2e-6)
    with pytest.raises(MeasError, match=message):
        measure(time, iout, before, 1e-6, t_step, limit)


# command line

def test_cli_on_ngspice_output():
    result = run_meas("settling", CASES / "rc_step.dat", "--ipd", "100n", "1u",
                      "--t-step", "5u", "--limit", "3u")
    assert result.returncode == 0, result.stderr
    # the bench's 1 ns input ramp acts as a step at its middle
    assert figures(result.stdout) == pytest.approx(
        {"ai": 100, "settle_us": 0.3 * math.log(90) + 0.0005, "overshoot_pct": 0}, rel=2e-3)
    assert result.stdout.count("=") == 3


def test_cli_plain_numbers(tmp_path):
    time = uneven_time(15e-6)
    path = write_wrdata(tmp_path / "step.dat", ["time", "iout"],
                        zip(time, first_order(time, 10e-6, 100e-6, 5e-6, 0.2e-6)))
    result = run_meas("settling", path, "--ipd", "1e-7", "1e-6", "--t-step", "5e-6",
                      "--limit", "3e-6")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["settle_us"] == pytest.approx(0.2 * math.log(90), rel=2e-3)


@pytest.mark.parametrize("suffix", [None, "2p"])
def test_cli_overshoot_and_suffix(tmp_path, suffix):
    time = uneven_time(15e-6)
    path = write_wrdata(tmp_path / "step.dat", ["time", "iout"],
                        zip(time, second_order(time, 100e-6, 10e-6, 5e-6, 0.5, 1e6)))
    options = ["--suffix", suffix] if suffix else []
    result = run_meas("settling", path, "--ipd", "1u", "100n", "--t-step", "5u",
                      "--limit", "3u", *options)
    assert result.returncode == 0, result.stderr
    tag = f"_{suffix}" if suffix else ""
    values = figures(result.stdout)
    assert sorted(values) == sorted([f"ai{tag}", f"settle{tag}_us", f"overshoot{tag}_pct"])
    assert values[f"overshoot{tag}_pct"] == pytest.approx(100 * peak_overshoot(0.5), rel=2e-3)


@pytest.mark.parametrize("suffix", ["", "2 p", "2p_us", "-x"])
def test_cli_bad_suffix(suffix):
    result = run_meas("settling", CASES / "rc_step.dat", "--ipd", "100n", "1u",
                      "--t-step", "5u", "--limit", "3u", f"--suffix={suffix}")
    assert_fails(result)
    assert "--suffix" in result.stderr


@pytest.mark.parametrize("final, reason", [(100e-6, "never leaves"), (70e-6, "70 times")])
def test_cli_no_settling_figure(tmp_path, final, reason):
    time = uneven_time(15e-6)
    iout = first_order(time, 10e-6 if final < 100e-6 else final, final, 5e-6, 0.2e-6)
    path = write_wrdata(tmp_path / "step.dat", ["time", "iout"], zip(time, iout))
    result = run_meas("settling", path, "--ipd", "100n", "1u", "--t-step", "5u",
                      "--limit", "3u")
    assert result.returncode == 1
    assert figures(result.stdout) == pytest.approx({"ai": final / 1e-6})
    assert reason in result.stderr


def test_cli_short_record():
    result = run_meas("settling", CASES / "rc_step.dat", "--ipd", "100n", "1u",
                      "--t-step", "5u", "--limit", "4u")
    assert_fails(result)
    assert "3 x limit" in result.stderr


@pytest.mark.parametrize("options", [[], ["--suffix", "2p"]])
@pytest.mark.parametrize("kind", ["missing", "empty", "garbled", "header"])
def test_cli_bad_input(tmp_path, kind, options):
    path = broken_inputs(tmp_path, ["time", "iout"])[kind]
    result = run_meas("settling", path, "--ipd", "100n", "1u", "--t-step", "1n", "--limit", "1n",
                      *options)
    assert_fails(result)
    assert BROKEN_REASONS[kind] in result.stderr
