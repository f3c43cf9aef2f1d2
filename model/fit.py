"""Fit of the danmir_model table from the block simulations of one corner."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from meas.bandwidth import bandwidth
from meas.wrdata import MeasError

# table rows: log-spaced over the input range, so that 1 uA falls between rows
TABLE_LOW = 20e-9
TABLE_HIGH = 2e-6
TABLE_POINTS = 20

# sine samples a period for the k2 fit
GRID_PER_PERIOD = 512


class FitError(MeasError):
    """The simulator output can't be fitted."""


@dataclass
class Table:
    idc: float
    k2: float
    current: np.ndarray
    gain: np.ndarray
    pole: np.ndarray


def grid(low=TABLE_LOW, high=TABLE_HIGH, points=TABLE_POINTS):
    return np.geomspace(low, high, points)


def gain_rows(current, gain, rows):
    """Gain of a DC sweep at the table rows, linear in ln(i) between sweep points."""
    current = np.asarray(current, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if current.size < 2:
        raise FitError(f"DC sweep has {current.size} points, at least 2 needed")
    if np.any(current <= 0) or np.any(np.diff(current) <= 0):
        raise FitError("DC sweep currents must be positive and rising")
    if not np.all(np.isfinite(gain)) or np.any(gain <= 0):
        raise FitError("DC sweep gain must be positive at every point")
    rows = np.asarray(rows, dtype=float)
    if rows[0] < current[0] * (1 - 1e-9) or rows[-1] > current[-1] * (1 + 1e-9):
        raise FitError(f"DC sweep covers {current[0]:g} A to {current[-1]:g} A, "
                       f"the table needs {rows[0]:g} A to {rows[-1]:g} A")
    return np.interp(np.log(rows), np.log(current), gain)


def pole_rows(currents, poles, rows):
    """Poles at the table rows, linear in log-log between the AC currents."""
    currents = np.asarray(currents, dtype=float)
    poles = np.asarray(poles, dtype=float)
    order = np.argsort(currents)
    currents, poles = currents[order], poles[order]
    if currents.size < 2:
        raise FitError(f"{currents.size} AC currents, at least 2 needed")
    if np.any(np.diff(currents) <= 0):
        raise FitError("AC currents repeat")
    if np.any(poles <= 0):
        raise FitError("every pole must be positive")
    rows = np.asarray(rows, dtype=float)
    if rows[0] < currents[0] * (1 - 1e-9) or rows[-1] > currents[-1] * (1 + 1e-9):
        raise FitError(f"AC runs cover {currents[0]:g} A to {currents[-1]:g} A, "
                       f"the table needs {rows[0]:g} A to {rows[-1]:g} A")
    return np.exp(np.interp(np.log(rows), np.log(currents), np.log(poles)))


def pole(freq, magnitude):
    """The pole of one AC run: its -3 dB frequency."""
    try:
        return bandwidth(freq, magnitude)
    except MeasError as error:
        raise FitError(str(error)) from None


def _window(time, signal, freq, skip, periods):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    start = skip / freq
    stop = (skip + periods) / freq
    if time[0] > start or time[-1] < stop - 1e-6 / freq:
        raise FitError(f"record runs {time[0]:g} s to {time[-1]:g} s, "
                       f"the fit needs {start:g} s to {stop:g} s")
    samples = np.linspace(start, stop, GRID_PER_PERIOD * periods, endpoint=False)
    return samples, np.interp(samples, time, signal)


def fit_k2(measured, linear, idc, amp, freq, skip=2, periods=4):
    """k2 from what the pole and gain tables leave unexplained under the sine.

    `measured` and `linear` are (time, output) records of the transistors and
    of the model with k2 = 0, under the same input idc + amp sin(2 pi freq t)
    from t = 0. Their difference over whole periods is fitted by least
    squares to c + k2 (i - idc)^2, and k2 is returned.
    """
    if amp <= 0 or freq <= 0:
        raise FitError(f"sine amplitude and frequency must be positive, got {amp:g} A and {freq:g} Hz")
    samples, transistors = _window(*measured, freq, skip, periods)
    _, model = _window(*linear, freq, skip, periods)
    # basis in units of amp^2, so that lstsq sees columns of one scale
    square = np.sin(2 * math.pi * freq * samples) ** 2
    basis = np.column_stack([np.ones_like(square), square])
    solution, *_ = np.linalg.lstsq(basis, transistors - model, rcond=None)
    return float(solution[1]) / amp ** 2


TITLE = "danmir_model table"


def write_table(path, table, source):
    """Write the table in the form that danmir_model reads."""
    rows = [f"{TITLE}, written by the fit from {source}",
            f"{table.idc:.9e} {table.k2:.9e} {len(table.current)}"]
    rows += [f"{i:.9e} {a:.9e} {p:.9e}" for i, a, p in zip(table.current, table.gain, table.pole)]
    Path(path).write_text("\n".join(rows) + "\n")


def read_table(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}") from None
    if not lines or not lines[0].startswith(TITLE):
        raise FitError(f"{path}: not a {TITLE}")
    try:
        idc, k2, count = lines[1].split()
        rows = np.array([[float(field) for field in line.split()] for line in lines[2:]])
        idc, k2, count = float(idc), float(k2), int(count)
    except (IndexError, ValueError):
        raise FitError(f"{path}: does not read as a {TITLE}") from None
    if rows.shape != (count, 3):
        raise FitError(f"{path}: {len(lines) - 2} rows, the table says {count}")
    return Table(idc, k2, rows[:, 0], rows[:, 1], rows[:, 2])
