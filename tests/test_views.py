"""The xschem symbols of the IPs against their .subckt lines, and their testbenches run at tt."""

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
NETLISTS = {"danmir": ROOT / "netlist/danmir.spice", "danmir2": ROOT / "netlist/danmir2.spice"}
GAIN = (92, 108)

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


def subckt_ports(path, cell):
    match = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", Path(path).read_text())
    if not match:
        raise ValueError(f"{path}: no .subckt {cell}")
    return match[1].split()


@pytest.mark.parametrize("ip", NETLISTS)
def test_symbol_pins_follow_the_subckt_line(ip):
    assert symbol_pins(VIEWS / f"{ip}.sym") == subckt_ports(NETLISTS[ip], ip)


def test_swapped_pins_are_caught(tmp_path):
    text = (VIEWS / "danmir2.sym").read_text()
    swapped = text.replace("sim_pinnumber=6}", "sim_pinnumber=X}").replace(
        "sim_pinnumber=7}", "sim_pinnumber=6}").replace("sim_pinnumber=X}", "sim_pinnumber=7}")
    (tmp_path / "danmir2.sym").write_text(swapped)
    pins = symbol_pins(tmp_path / "danmir2.sym")
    assert pins[5:] == ["outn", "inp"]
    assert pins != subckt_ports(NETLISTS["danmir2"], "danmir2")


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


@pytest.mark.parametrize("ip", NETLISTS)
def test_committed_testbench_is_the_generated_one(ip):
    assert (VIEWS / f"tb_{ip}.sch").read_text() == testbenches.testbench(ip)


@pytest.mark.parametrize("ip", NETLISTS)
def test_testbench_netlists_and_simulates_at_tt(ip):
    for leaves in ("leaves.spice", "leaves2.spice"):
        if not (ROOT / "build" / leaves).is_file():
            pytest.fail(f"build/{leaves} is missing: run make netlists")
    RUN.mkdir(parents=True, exist_ok=True)
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    rcfile = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/xschem/xschemrc"
    netlist = RUN / f"tb_{ip}.spice"
    netlist.unlink(missing_ok=True)
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
                    "--tcl", "set undo_type memory", "--tcl", f"append XSCHEM_LIBRARY_PATH :{VIEWS}",
                    "-o", str(RUN), "-N", netlist.name, str(VIEWS / f"tb_{ip}.sch")],
                   check=True, capture_output=True, timeout=120)
    text = netlist.read_text()

    # the instance takes the bench nets in the order of the .subckt line
    nets = {"vdd": "vdd", "vss": "0", "in": "in", "out": "out", "iref": "iref", "inp": "inp", "outn": "outn"}
    ports = subckt_ports(NETLISTS[ip], ip)
    assert re.search(rf"(?m)^x1 {' '.join(nets[port] for port in ports)} {ip}$", text)

    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", RUN)
    done = subprocess.run(["ngspice", "-b", netlist.name], cwd=RUN, capture_output=True, text=True,
                          env=os.environ | {"PDK": "ihp-sg13g2"}, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    figures = dict(re.findall(r"(?m)^(ai\w*) = (\S+)$", done.stdout))
    expected = ["ai", "ai_p"] if ip == "danmir2" else ["ai"]
    assert sorted(figures) == expected, done.stdout[-2000:]
    for name in expected:
        assert GAIN[0] <= float(figures[name]) <= GAIN[1], f"{name} = {figures[name]}"
