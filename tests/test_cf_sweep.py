import importlib.util
import re

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("cf_sweep", ROOT / "scripts/cf_sweep.py")
cf_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cf_sweep)

N1 = ["XN1a in in n1a vss sg13_hv_nmos w=6u l=3u ng=1 m=1",
      "XN1b n1a in vss vss sg13_hv_nmos w=6u l=3u ng=1 m=1",
      "XN1c in in n1c vss sg13_hv_nmos w=6u l=3u ng=1 m=1",
      "XN1d n1c in vss vss sg13_hv_nmos w=6u l=3u ng=1 m=1"]
N2 = [f"XN2_{index} y in vss vss sg13_hv_nmos w=6u l=3u ng=1 m=1" for index in range(10)]
N5 = [f"XN5_{index} sense in vss vss sg13_hv_nmos w=3u l=1.5u ng=1 m=1" for index in range(2)]
REST = ["XN4_0 x g4 y vss sg13_hv_nmos w=3u l=1.5u ng=1 m=1",
        "XN3_0 reg y vss vss sg13_hv_nmos w=3u l=1.5u ng=1 m=1"]


def drccm(lines):
    return "\n".join([".subckt drccm in x reg g4 sense vss", *lines, ".ends"])


def test_n5_becomes_one_device_of_one_plus_wn_units():
    variable, _ = cf_sweep.sweep_cells(drccm(N1 + N2 + REST + N5))
    assert variable.startswith(".subckt drccm_sweep in x reg g4 sense vss")
    assert not re.search(r"(?m)^XN5_", variable)
    devices = re.findall(r"(?m)^XN5 sense in vss vss sg13_hv_nmos w=\{\(1\+wn\)\*3u\} l=1.5u", variable)
    assert len(devices) == 1
    for line in N1 + N2 + REST:
        assert line in variable


def test_reference_holds_n1_and_n2_with_the_drain_forced():
    _, reference = cf_sweep.sweep_cells(drccm(N5 + REST + N2 + N1))
    lines = reference.split("\n")
    assert lines[0] == ".subckt drccm_ref in yf vss" and lines[-1] == ".ends"
    assert sorted(lines[1:-1]) == sorted(N1 + [line.replace(" y ", " yf ", 1) for line in N2])
    assert "g4" not in reference and "sense" not in reference


@pytest.mark.parametrize("lines", [N1[:3] + N2 + N5, N1 + N2[:9] + N5, N1 + N2, []])
def test_incomplete_drccm_fails(lines):
    with pytest.raises(cf_sweep.SweepError):
        cf_sweep.sweep_cells(drccm(lines))


def test_n2_off_node_y_fails():
    moved = [N2[0].replace(" y ", " x ")] + N2[1:]
    with pytest.raises(cf_sweep.SweepError, match="node y"):
        cf_sweep.sweep_cells(drccm(N1 + moved + N5))


def test_unknown_corner_fails():
    with pytest.raises(cf_sweep.SweepError, match="slow_nowhere"):
        cf_sweep.corner("slow_nowhere")
