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


M1 = ["XM1a m1a inp vdd vdd sg13_hv_pmos w=6u l=2u ng=1 m=1",
      "XM1b inp inp m1a vdd sg13_hv_pmos w=6u l=2u ng=1 m=1",
      "XM1c m1c inp vdd vdd sg13_hv_pmos w=6u l=2u ng=1 m=1",
      "XM1d inp inp m1c vdd sg13_hv_pmos w=6u l=2u ng=1 m=1"]
M2 = [f"XM2_{index} yp inp vdd vdd sg13_hv_pmos w=6u l=2u ng=1 m=1" for index in range(10)]
M5 = [f"XM5_{index} sensep inp vdd vdd sg13_hv_pmos w=3u l=1u ng=1 m=1" for index in range(2)]
REST_P = ["XM4_0 xp g4p yp vdd sg13_hv_pmos w=3u l=1u ng=1 m=1",
          "XM3_0 regp yp vdd vdd sg13_hv_pmos w=3u l=1u ng=1 m=1"]


def pdrccm(lines):
    return "\n".join([".subckt pdrccm inp xp regp g4p sensep vdd", *lines, ".ends"])


def test_m5_of_pdrccm_becomes_one_pmos_of_one_plus_wn_units():
    variable, _ = cf_sweep.sweep_cells(pdrccm(M1 + M2 + REST_P + M5), "pdrccm")
    assert variable.startswith(".subckt pdrccm_sweep inp xp regp g4p sensep vdd")
    assert not re.search(r"(?m)^XM5_", variable)
    devices = re.findall(r"(?m)^XM5 sensep inp vdd vdd sg13_hv_pmos w=\{\(1\+wn\)\*3u\} l=1u", variable)
    assert len(devices) == 1
    for line in M1 + M2 + REST_P:
        assert line in variable


def test_reference_of_pdrccm_forces_yp():
    _, reference = cf_sweep.sweep_cells(pdrccm(M5 + REST_P + M2 + M1), "pdrccm")
    lines = reference.split("\n")
    assert lines[0] == ".subckt pdrccm_ref inp yf vdd" and lines[-1] == ".ends"
    assert sorted(lines[1:-1]) == sorted(M1 + [line.replace(" yp ", " yf ", 1) for line in M2])


def test_pdrccm_read_as_drccm_fails():
    with pytest.raises(cf_sweep.SweepError, match="0 N1"):
        cf_sweep.sweep_cells(pdrccm(M1 + M2 + REST_P + M5), "drccm")


def test_m2_off_node_yp_fails():
    moved = [M2[3].replace(" yp ", " xp ")] + M2[:3] + M2[4:]
    with pytest.raises(cf_sweep.SweepError, match="node yp"):
        cf_sweep.sweep_cells(pdrccm(M1 + moved + M5), "pdrccm")

