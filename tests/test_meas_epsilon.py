import re

import numpy as np
import pytest

from conftest import BROKEN_REASONS, assert_fails, broken_inputs, figures, run_meas, write_wrdata
from meas.epsilon import CURRENTS, choose, evaluate, steps
from meas.wrdata import MeasError

NAMES = ["wn", "iin", "ix", "ix_ref", "ib"]


def point(wn, iin, cf, sign=1.0):
    """One row whose CF is `cf`, with Ix_ref off 10 Iin so that epsilon and eps_raw differ."""
    ib = 2 * iin + 5e-9
    ix_ref = 10.3 * iin
    epsilon = sign * cf * iin / (2 * ib)
    return [wn, iin, ix_ref * (1 + epsilon), ix_ref, ib]


def table(cf_by_step, signs=None):
    rows = []
    for wn, cfs in cf_by_step.items():
        for index, (iin, cf) in enumerate(zip(CURRENTS, cfs)):
            sign = signs[wn][index] if signs else 1.0
            rows.append(point(wn, iin, cf, sign))
    return np.array(rows)


def chosen(rows):
    return choose(steps(*rows.T))


# known answers

def test_formulas():
    iin, ix, ix_ref, ib = 1e-6, 10.1e-6, 10.3e-6, 2.005e-6
    epsilon, eps_raw, cf = evaluate([iin], [ix], [ix_ref], [ib])
    assert epsilon[0] == pytest.approx(10.1 / 10.3 - 1, rel=1e-12)
    assert eps_raw[0] == pytest.approx(0.01, rel=1e-9)
    assert cf[0] == pytest.approx(abs(10.1 / 10.3 - 1) * 2 * 2.005, rel=1e-12)


def test_negative_epsilon_counts_by_size():
    rows = table({1.0: [0.1, 0.2, 0.3], 2.0: [0.1, 0.2, 0.4]},
                 signs={1.0: [1, 1, 1], 2.0: [1, 1, -1]})
    step_list = steps(*rows.T)
    assert step_list[1].epsilon[2] < 0
    assert step_list[1].worst_cf == pytest.approx(0.4)
    assert chosen(rows) == pytest.approx((1.0, 0.3))


@pytest.mark.parametrize("worse, better", [([5, 1, 1], [1, 1, 4]), ([1, 1, 5], [4, 1, 1])])
@pytest.mark.parametrize("better_wn", [1.0, 2.0])
def test_worst_current_in_either_position(worse, better, better_wn):
    worse_wn = 3.0 - better_wn
    rows = table(dict(sorted({better_wn: better, worse_wn: worse}.items())))
    assert chosen(rows) == pytest.approx((better_wn, 4.0))


def test_worst_not_mean_nor_best():
    # step 1 has the lowest mean and the lowest best CF but the highest worst
    rows = table({1.0: [0.1, 0.1, 3.5], 2.0: [3.0, 3.0, 3.0], 3.0: [0.5, 3.2, 0.5]})
    assert chosen(rows) == pytest.approx((2.0, 3.0))


def test_rows_of_a_step_in_any_order():
    rows = table({1.0: [1, 2, 3], 2.0: [2.5, 2, 0.5]})
    shuffled = rows[[2, 0, 1, 4, 5, 3]]
    assert chosen(shuffled) == pytest.approx((2.0, 2.5))


def test_tie_takes_the_first():
    rows = table({1.0: [1, 2, 3], 2.0: [3, 2, 1]})
    assert chosen(rows) == pytest.approx((1.0, 3.0))


def test_construction_error_does_not_pull_to_the_lowest_wn():
    # The series N1 against single N2 units leaves +0.5 % at every wN. Against
    # 10 Iin that offset makes the lowest wN the cheapest; against the forced
    # reference the regulation error crosses zero at wN = 1, which must win.
    rows = []
    for wn in (0.0, 0.5, 1.0, 1.5, 2.0):
        for iin in CURRENTS:
            ix_ref = 10.05 * iin
            ix = ix_ref * (1 + 2e-3 * (wn - 1))
            rows.append([wn, iin, ix, ix_ref, (1 + wn) * iin + 3.5e-9])
    rows = np.array(rows)
    step_list = steps(*rows.T)
    raw_cost = [max(abs(step.eps_raw) * 2 * (1 + step.wn)) for step in step_list]
    assert int(np.argmin(raw_cost)) == 0
    assert chosen(rows)[0] == pytest.approx(1.0)


# errors

def test_missing_current():
    rows = table({1.0: [1, 2, 3], 2.0: [3, 2, 1]})[:-1]
    with pytest.raises(MeasError, match="wn = 2 has currents 2e-08, 1e-06, expected"):
        steps(*rows.T)


def test_repeated_current():
    rows = table({1.0: [1, 2, 3]})
    rows[2, 1] = 1e-6
    with pytest.raises(MeasError, match="has currents"):
        steps(*rows.T)


def test_negative_current():
    rows = table({1.0: [1, 2, 3]})
    rows[0, 4] = -rows[0, 4]
    with pytest.raises(MeasError, match="ib must be a positive"):
        steps(*rows.T)


# command line

@pytest.mark.parametrize("best_last", [True, False])
def test_cli(tmp_path, best_last):
    cfs = {1e-6: [0.8, 0.2, 0.1], 2e-6: [0.1, 0.3, 0.5], 3e-6: [0.2, 0.2, 0.9]}
    if best_last:
        cfs = {1e-6: [0.2, 0.2, 0.9], 2e-6: [0.8, 0.2, 0.1], 3e-6: [0.1, 0.3, 0.5]}
    path = write_wrdata(tmp_path / "eps.dat", NAMES, table(cfs))
    result = run_meas("epsilon", path)
    assert result.returncode == 0, result.stderr
    expected = 3e-6 if best_last else 2e-6
    assert figures(result.stdout) == pytest.approx({"wn_chosen": expected, "cf_chosen": 0.5},
                                                   rel=1e-5)

    lines = result.stdout.splitlines()
    assert lines[0].split() == ["wn", "iin", "epsilon", "eps_raw", "cf"]
    rows = [line for line in lines[1:] if "=" not in line]
    assert len(rows) == 9
    assert sum("worst" in line for line in rows) == 3
    assert len([line for line in lines if re.match(r"^\s*\w+\s*=", line)]) == 2


def test_cli_incomplete_last_step(tmp_path):
    rows = table({1e-6: [1, 2, 3], 2e-6: [3, 2, 1]})[:-1]
    path = write_wrdata(tmp_path / "eps.dat", NAMES, rows)
    result = run_meas("epsilon", path)
    assert_fails(result)
    assert "has currents" in result.stderr


def test_cli_other_currents(tmp_path):
    rows = table({1e-6: [1, 2, 3]})
    rows[:, 1] = [10e-9, 500e-9, 1e-6]
    path = write_wrdata(tmp_path / "eps.dat", NAMES, rows)
    assert_fails(run_meas("epsilon", path))
    result = run_meas("epsilon", path, "--currents", "10n", "500n", "1u")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["wn_chosen"] == pytest.approx(1e-6)


@pytest.mark.parametrize("kind", ["missing", "empty", "garbled", "header"])
def test_cli_bad_input(tmp_path, kind):
    path = broken_inputs(tmp_path, NAMES)[kind]
    result = run_meas("epsilon", path)
    assert_fails(result)
    assert BROKEN_REASONS[kind] in result.stderr
