"""Shared helpers for the measurement tests."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$")

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def write_wrdata(path, names, rows):
    """Write a file the way ngspice wrdata does with wr_singlescale and wr_vecnames."""
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in rows:
        lines.append(" " + "".join(f"{value: .8e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def run_meas(script, *args):
    """Run python3 -m meas.SCRIPT from the project root, as signoff does."""
    return subprocess.run([sys.executable, "-m", f"meas.{script}", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures(stdout):
    return {match[1]: float(match[2])
            for match in map(FIGURE.match, stdout.splitlines()) if match}


BROKEN_REASONS = {"missing": "no such file", "empty": "empty file",
                  "garbled": "line 3 does not parse", "header": "header has"}


def broken_inputs(folder, names):
    """Unusable inputs: missing, empty, a garbled row, a header with one column too many."""
    folder = Path(folder)
    rows = [[1e-9 * (row + 1)] + [1.0 + row] * (len(names) - 1) for row in range(4)]

    empty = folder / "empty.dat"
    empty.write_text("")

    garbled = write_wrdata(folder / "garbled.dat", names, rows)
    lines = garbled.read_text().splitlines()
    lines[2] = lines[2].replace("e-09", "q-09", 1)
    garbled.write_text("\n".join(lines) + "\n")

    header = write_wrdata(folder / "header.dat", names + ["extra"], rows)

    return {"missing": folder / "missing.dat", "empty": empty,
            "garbled": garbled, "header": header}


def assert_fails(result):
    """Non-zero exit, a reason on stderr and no figure of any kind on stdout."""
    assert result.returncode != 0
    assert not re.search(r"^\s*\w+\s*=", result.stdout, re.MULTILINE), result.stdout
    assert "error" in result.stderr
