import subprocess
import sys

import pytest

from conftest import ROOT

PORTS = {"drccm": "in x reg g4 sense vss", "pmirror": "x out vcp vdd",
         "ibias": "sense reg vcp vdd", "bias": "iref vcp imin vdd vss"}

# each leaf port 1 fF to its supply; drccm also couples reg to g4, which the
# IP joins, so that capacitance must drop out of the loop net
LEAF_CAPS = {
    "drccm": ["C0 in vss 1f", "C1 x vss 1f", "C2 reg vss 1f", "C3 g4 vss 1f", "C4 sense vss 1f",
              "C5 reg g4 7f"],
    "pmirror": ["C0 x vdd 1f", "C1 out vdd 1f", "C2 vcp vdd 1f"],
    "ibias": ["C0 sense vdd 1f", "C1 reg vdd 1f", "C2 vcp vdd 1f"],
    "bias": ["C0 iref vss 1f", "C1 vcp vdd 1f", "C2 imin vss 1f"],
}

# the IP: its leaves' capacitance plus a known track load on each net
TRACKS = {"xcore_x": 8.0, "xcore_sense": 0.25, "g4": 12.0, "xcore_vcp": 30.0,
          "in": 2.0, "out": 3.0, "iref": 0.0}
LEAF_TOTALS = {"xcore_x": 2, "xcore_sense": 3, "g4": 3, "xcore_vcp": 3, "in": 1, "out": 1, "iref": 1}
EXPECTED = {"Cw_x xdut.xcore.x": 8.0, "Cw_sense xdut.xcore.sense": 0.25, "Cw_g4 xdut.g4": 12.0,
            "Cw_vcp xdut.xcore.vcp": 30.0, "Cw_in in": 2.0, "Cw_out out": 3.0, "Cw_iref iref": 0.0}


def leaf_netlist(cell, caps):
    return "\n".join([f"* {cell}, extracted", f".subckt {cell} {PORTS[cell]}", *caps, ".ends"]) + "\n"


def top_lines(tracks):
    lines = []
    for index, net in enumerate(tracks):
        # the track half to vss and half to a neighbour, in other units
        half = (tracks[net] + LEAF_TOTALS[net]) / 2
        lines.append(f"C{index}a {net} vss {half}f")
        lines.append(f"C{index}b xcore_xdrccm_y {net} {half / 1000}p")
    return lines


def write_case(folder, tracks=TRACKS, leaf_caps=LEAF_CAPS, top_extra=()):
    for cell, caps in leaf_caps.items():
        (folder / f"{cell}.spice").write_text(leaf_netlist(cell, caps))
    top = [".subckt danmir vdd vss in out iref", *top_lines(tracks), *top_extra, ".ends"]
    (folder / "danmir.spice").write_text("\n".join(top) + "\n")
    return folder


def run(folder):
    out = folder / "wires.spice"
    result = subprocess.run([sys.executable, "scripts/wires.py", "--extracted", str(folder),
                             "--run", "a test run", "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    return result, out


def loads(path):
    found = {}
    for line in path.read_text().splitlines():
        if line.startswith("Cw_"):
            name, node, ground, value = line.split()
            assert ground == "0" and value.endswith("f")
            found[f"{name} {node}"] = float(value[:-1])
    return found


def test_known_track_loads(tmp_path):
    result, out = run(write_case(tmp_path))
    assert result.returncode == 0, result.stderr
    assert loads(out) == pytest.approx(EXPECTED, abs=1e-3)
    assert "a test run" in out.read_text()


def test_leaf_order_does_not_matter(tmp_path):
    reordered = {cell: list(reversed(caps)) for cell, caps in reversed(LEAF_CAPS.items())}
    result, out = run(write_case(tmp_path, leaf_caps=reordered))
    assert result.returncode == 0, result.stderr
    assert loads(out) == pytest.approx(EXPECTED, abs=1e-3)


def test_a_little_shielding_reads_as_zero(tmp_path):
    tracks = dict(TRACKS, iref=-0.3)
    result, out = run(write_case(tmp_path, tracks=tracks))
    assert result.returncode == 0, result.stderr
    assert loads(out)["Cw_iref iref"] == 0.0


def fails(result, out, reason):
    assert result.returncode != 0
    assert reason in result.stderr
    assert not out.exists()


def test_less_capacitance_than_the_leaves_fails(tmp_path):
    result, out = run(write_case(tmp_path, tracks=dict(TRACKS, xcore_x=-1.5)))
    fails(result, out, "less than its leaves")


def test_missing_leaf_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / "bias.spice").unlink()
    fails(*run(tmp_path), "bias.spice")


def test_missing_net_fails(tmp_path):
    tracks = {net: value for net, value in TRACKS.items() if net != "xcore_vcp"}
    fails(*run(write_case(tmp_path, tracks=tracks)), "no net xcore_vcp")


def test_missing_leaf_port_fails(tmp_path):
    leaf_caps = dict(LEAF_CAPS, bias=["C0 iref vss 1f", "C1 vcp vdd 1f"])
    fails(*run(write_case(tmp_path, leaf_caps=leaf_caps)), "no net imin")


def test_garbled_capacitor_fails(tmp_path):
    fails(*run(write_case(tmp_path, top_extra=["C9 out vss 1.2q"])), "does not parse")


def test_no_capacitor_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / "danmir.spice").write_text(".subckt danmir vdd vss in out iref\n.ends\n")
    fails(*run(tmp_path), "no capacitor")


# danmir2: the leaves of danmir and those of the second channel

PORTS2 = {"pdrccm": "inp xp regp g4p sensep vdd", "nmirror": "xp outn vcn vss",
          "nibias": "sensep regp vcp vcn vdd vss"}
LEAF_CAPS2 = dict(LEAF_CAPS, **{
    "pdrccm": ["C0 inp vdd 1f", "C1 xp vdd 1f", "C2 regp vdd 1f", "C3 g4p vdd 1f", "C4 sensep vdd 1f",
               "C5 regp g4p 5f"],
    "nmirror": ["C0 xp vss 1f", "C1 outn vss 1f", "C2 vcn vss 1f"],
    "nibias": ["C0 sensep vss 1f", "C1 regp vss 1f", "C2 vcp vdd 1f", "C3 vcn vss 1f"],
})
TRACKS2 = dict(TRACKS, xcore_xp=6.0, xcore_sensep=1.5, g4p=4.0, xcore_vcn=9.0, inp=0.5, outn=2.5)
# vcp reaches nibias too, so the IP's vcp holds one more leaf femtofarad
LEAF_TOTALS2 = dict(LEAF_TOTALS, xcore_vcp=4, xcore_xp=2, xcore_sensep=2, g4p=3, xcore_vcn=2, inp=1, outn=1)
EXPECTED2 = dict(EXPECTED, **{"Cw_xp xdut.xcore.xp": 6.0, "Cw_sensep xdut.xcore.sensep": 1.5,
                              "Cw_g4p xdut.g4p": 4.0, "Cw_vcn xdut.xcore.vcn": 9.0, "Cw_inp inp": 0.5,
                              "Cw_outn outn": 2.5})


def test_known_track_loads_of_danmir2(tmp_path):
    for cell, caps in LEAF_CAPS2.items():
        ports = PORTS2.get(cell, PORTS.get(cell))
        (tmp_path / f"{cell}.spice").write_text(
            "\n".join([f"* {cell}, extracted", f".subckt {cell} {ports}", *caps, ".ends"]) + "\n")
    lines = []
    for index, net in enumerate(TRACKS2):
        lines.append(f"C{index} {net} vss {TRACKS2[net] + LEAF_TOTALS2[net]}f")
    (tmp_path / "danmir2.spice").write_text(
        "\n".join([".subckt danmir2 vdd vss in out iref inp outn", *lines, ".ends"]) + "\n")
    out = tmp_path / "wires2.spice"
    result = subprocess.run([sys.executable, "scripts/wires.py", "--ip", "danmir2", "--extracted", str(tmp_path),
                             "--run", "a test run", "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert loads(out) == pytest.approx(EXPECTED2, abs=1e-3)

    # the same folder read as danmir has no danmir.spice
    result = subprocess.run([sys.executable, "scripts/wires.py", "--extracted", str(tmp_path),
                             "--run", "a test run", "--out", str(tmp_path / "wires.spice")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    fails(result, tmp_path / "wires.spice", "danmir.spice")
