"""The xschem symbols against their .subckt lines, and the testbenches run at tt."""

import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT

VIEWS = ROOT / "views"
RUN = ROOT / "build/views"
# The returns are read from build/leaves3.spice, the netlist the testbench simulates: the
# xschem netlists in build/xschem carry their .subckt line commented out.
NETLISTS = {"danmir": ROOT / "netlist/danmir.spice", "danmir2": ROOT / "netlist/danmir2.spice",
            "pdbias": ROOT / "build/leaves3.spice", "npdbias": ROOT / "build/leaves3.spice"}

# instance nets by port
DUT = {"vdd": "vdd", "vss": "0", "in": "in", "out": "out", "iref": "iref", "inp": "inp", "outn": "outn"}
RETURN = {"sense": "in", "fb": "pdj", "pdb": "pdj", "iref": "iref2", "vdd": "vdd", "vss": "0"}
RETURN_P = {"sense": "inp", "fb": "pdjp", "pdb": "pdjp", "iref": "iref3", "vdd": "vdd", "vss": "0"}

# leaves, instances, printed gains and their limits
BENCHES = {
    "danmir": (["leaves.spice", "leaves2.spice"], {"x1": ("danmir", DUT)}, ["ai"], (92, 108)),
    "danmir2": (["leaves.spice", "leaves2.spice"], {"x1": ("danmir2", DUT)}, ["ai", "ai_p"], (92, 108)),
    "danmir2_zb": (["leaves.spice", "leaves2.spice", "leaves3.spice"],
                   {"x1": ("danmir2", DUT), "x2": ("pdbias", RETURN), "x3": ("npdbias", RETURN_P)},
                   ["ai", "ai_p"], (97, 103)),
}

spec = importlib.util.spec_from_file_location("testbenches", VIEWS / "testbenches.py")
testbenches = importlib.util.module_from_spec(spec)
spec.loader.exec_module(testbenches)


def symbol_pins(path):
    """Pin names of an xschem symbol in netlist order: by sim_pinnumber where every pin has one."""
    pins = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("B 5 "):
            name = re.search(r"\bname=(\S+)", line)
            number = re.search(r"\bsim_pinnumber=(\d+)", line)
            if not name:
                raise ValueError(f"{path}: pin without a name: {line!r}")
            pins.append((int(number[1]) if number else None, len(pins), name[1]))
    if not pins:
        raise ValueError(f"{path}: no pins")
    numbered = [pin for pin in pins if pin[0] is not None]
    if numbered and len(numbered) != len(pins):
        raise ValueError(f"{path}: sim_pinnumber on some pins only")
    return [name for _, _, name in sorted(pins, key=lambda pin: (pin[0] or 0, pin[1]))]


def netlist_of(cell):
    path = NETLISTS[cell]
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make netlists")
    return path


def subckt_ports(path, cell):
    match = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", Path(path).read_text())
    if not match:
        raise ValueError(f"{path}: no .subckt {cell}")
    return match[1].split()


@pytest.mark.parametrize("cell", NETLISTS)
def test_symbol_pins_follow_the_subckt_line(cell):
    assert symbol_pins(VIEWS / f"{cell}.sym") == subckt_ports(netlist_of(cell), cell)


# fb and pdb of a return share one net in every testbench, so only this test tells them apart
@pytest.mark.parametrize("cell, first, second", [("danmir2", 6, 7), ("pdbias", 2, 3), ("npdbias", 2, 3)])
def test_swapped_pins_are_caught(tmp_path, cell, first, second):
    text = (VIEWS / f"{cell}.sym").read_text()
    swapped = text.replace(f"sim_pinnumber={first}}}", "sim_pinnumber=X}").replace(
        f"sim_pinnumber={second}}}", f"sim_pinnumber={first}}}").replace(
        "sim_pinnumber=X}", f"sim_pinnumber={second}}}")
    (tmp_path / f"{cell}.sym").write_text(swapped)
    pins = symbol_pins(tmp_path / f"{cell}.sym")
    ports = subckt_ports(netlist_of(cell), cell)
    expected = list(ports)
    expected[first - 1], expected[second - 1] = ports[second - 1], ports[first - 1]
    assert pins == expected
    assert pins != ports


@pytest.mark.parametrize("text, message", [
    ("v {}\nK {}\n", "no pins"),
    ("B 5 0 0 1 1 {dir=in}\n", "without a name"),
    ("B 5 0 0 1 1 {name=a sim_pinnumber=1}\nB 5 0 0 1 1 {name=b}\n", "some pins only"),
])
def test_garbled_symbol_fails(tmp_path, text, message):
    (tmp_path / "bad.sym").write_text(text)
    with pytest.raises(ValueError, match=message):
        symbol_pins(tmp_path / "bad.sym")


def test_subckt_of_another_cell_fails():
    with pytest.raises(ValueError, match="no .subckt danmir2"):
        subckt_ports(NETLISTS["danmir"], "danmir2")


@pytest.mark.parametrize("text", [
    ".subckt npdbias sense fb pdb iref vdd vss\n.ends\n",
    "**.subckt pdbias sense fb pdb iref vdd vss\n**.ends\n",
])
def test_return_without_its_subckt_fails(tmp_path, text):
    (tmp_path / "leaves3.spice").write_text(text)
    with pytest.raises(ValueError, match="no .subckt pdbias"):
        subckt_ports(tmp_path / "leaves3.spice", "pdbias")


def test_missing_leaf_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setitem(NETLISTS, "pdbias", tmp_path / "leaves3.spice")
    with pytest.raises(pytest.fail.Exception, match="leaves3.spice is missing"):
        netlist_of("pdbias")


@pytest.mark.parametrize("name", BENCHES)
def test_committed_testbench_is_the_generated_one(name):
    assert (VIEWS / f"tb_{name}.sch").read_text() == testbenches.testbench(name)


@pytest.mark.parametrize("name", BENCHES)
def test_testbench_netlists_and_simulates_at_tt(name):
    leaves_needed, instances, expected, (low, high) = BENCHES[name]
    for leaves in leaves_needed:
        if not (ROOT / "build" / leaves).is_file():
            pytest.fail(f"build/{leaves} is missing: run make netlists")
    RUN.mkdir(parents=True, exist_ok=True)
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    rcfile = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/xschem/xschemrc"
    netlist = RUN / f"tb_{name}.spice"
    netlist.unlink(missing_ok=True)
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
                    "--tcl", "set undo_type memory", "--tcl", f"append XSCHEM_LIBRARY_PATH :{VIEWS}",
                    "-o", str(RUN), "-N", netlist.name, str(VIEWS / f"tb_{name}.sch")],
                   check=True, capture_output=True, timeout=120)
    text = netlist.read_text()

    # each instance takes the bench nets in the order of the .subckt line
    for instance, (cell, nets) in instances.items():
        ports = subckt_ports(netlist_of(cell), cell)
        line = f"{instance} {' '.join(nets[port] for port in ports)} {cell}"
        assert re.search(rf"(?m)^{line}$", text), f"no line {line!r} in {netlist.name}"

    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", RUN)
    done = subprocess.run(["ngspice", "-b", netlist.name], cwd=RUN, capture_output=True, text=True,
                          env=os.environ | {"PDK": "ihp-sg13g2"}, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]

    # ngspice falls back to a transient op when the op fails, which can leave a loop in a false state
    assert "transient op" not in (done.stdout + done.stderr).lower(), done.stdout[-2000:]

    figures = dict(re.findall(r"(?m)^(ai\w*) = (\S+)$", done.stdout))
    assert sorted(figures) == expected, done.stdout[-2000:]
    for figure in expected:
        assert low <= float(figures[figure]) <= high, f"{figure} = {figures[figure]}"
