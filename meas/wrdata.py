"""Reader for ngspice wrdata files (wr_singlescale and wr_vecnames set)."""

from pathlib import Path

import numpy as np


class MeasError(Exception):
    """The input can't be measured, or the measurement has no valid result."""


def read(path, columns, scale=None, strict=True):
    """Return (names, data) of a wrdata file with exactly `columns` columns.

    `scale` is the expected name of the first column (for example "time").
    The scale must increase from row to row, or only never decrease when
    `strict` is false (a sweep table with several rows a step).
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasError(f"{path}: no such file") from None
    except IsADirectoryError:
        raise MeasError(f"{path}: is a folder, not a wrdata file") from None
    except UnicodeDecodeError:
        raise MeasError(f"{path}: not a text file") from None
    except OSError as error:
        raise MeasError(f"{path}: {error.strerror}") from None

    lines = text.rstrip().splitlines()
    if not lines:
        raise MeasError(f"{path}: empty file")

    # header line
    names = lines[0].split()
    if not names:
        raise MeasError(f"{path}: line 1 is blank, expected the vector names")
    if all(_is_number(name) for name in names):
        raise MeasError(f"{path}: no header line of vector names (wr_vecnames not set?)")
    if len(names) != columns:
        raise MeasError(
            f"{path}: header has {len(names)} columns ({' '.join(names)}), expected {columns}")
    if scale is not None and names[0].lower() != scale:
        raise MeasError(f"{path}: first column is '{names[0]}', expected the scale '{scale}'")

    # data rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            # ngspice separates the blocks of a multi-dimensional vector by a blank line
            raise MeasError(f"{path}: line {number} is blank (several sweeps in one file?)")
        if len(fields) != columns:
            raise MeasError(f"{path}: line {number} has {len(fields)} fields, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasError(f"{path}: line {number} does not parse: {line.strip()!r}") from None
        if not all(np.isfinite(values)):
            raise MeasError(f"{path}: line {number} holds a non-finite value: {line.strip()!r}")
        rows.append(values)

    if len(rows) < 2:
        raise MeasError(f"{path}: {len(rows)} data rows, at least 2 needed")
    data = np.array(rows)

    # scale order
    step = np.diff(data[:, 0])
    bad = np.flatnonzero(step <= 0 if strict else step < 0)
    if bad.size:
        number = bad[0] + 3
        order = "increasing" if strict else "non-decreasing"
        raise MeasError(f"{path}: line {number}: scale '{names[0]}' is not {order}")

    return names, data


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
