"""Model bench: fit danmir_model from one corner's transistor runs and compare.

Runs as the command bench `model` of signoff/danmir.toml, in $SIGNOFF_DIR,
with the corner's models in $SIGNOFF_HEADER and the cells in $SIGNOFF_NETLIST.
"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from meas import cli
from meas.thd import thd_db
from meas.wrdata import MeasError, read
from model import fit

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "model" / "decks"
SOURCES = [ROOT / "model" / "danmir_model.sv", ROOT / "model" / "danmir_model_tb.sv"]
ORDER = ["gain", "dc", "ac", "sine"]
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|run simulation\(s\) aborted",
                           re.IGNORECASE | re.MULTILINE)

# hang guards, far above a normal run
NGSPICE_TIMEOUT = 1800
ICARUS_TIMEOUT = 1800

# model benches: time steps, sine samples kept
SINE_STEP_NS = 2.0
SWEEP_STEP_NS = 2.0
SINE_EVERY = 10
THD_SKIP = 2
THD_PERIODS = 4


class FlowError(MeasError):
    """A simulation or the model run failed."""


# transistor runs

def write_corner(folder, header, netlist):
    """The corner's models and cells, the top level and the bench fixture."""
    lines = ["* models and cells of this corner, then the top level, the fixture and the track loads",
             f'.include "{header}"',
             f'.include "{netlist}"',
             f'.include "{ROOT / "netlist" / "danmir.spice"}"',
             f'.include "{ROOT / "benches" / "fixture.spice"}"',
             f'.include "{ROOT / "netlist" / "wires.spice"}"']
    (folder / "corner.spice").write_text("\n".join(lines) + "\n")

    # The kit's OSDI devices load from .spiceinit beside the deck.
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise FlowError(f"no ngspice start-up file of the kit at {kit} (is PDK_ROOT set?)")
    shutil.copyfile(kit, folder / ".spiceinit")


def ngspice(folder, deck):
    shutil.copyfile(DECKS / f"{deck}.sp", folder / f"{deck}.sp")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    log = folder / f"{deck}.log"
    try:
        result = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=NGSPICE_TIMEOUT)
    except FileNotFoundError:
        raise FlowError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise FlowError(f"ngspice {deck}.sp ran past {NGSPICE_TIMEOUT} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"ngspice {deck}.sp exited with {result.returncode} (see {log})")
    found = NGSPICE_ERROR.search(result.stdout + result.stderr)
    if found:
        raise FlowError(f"ngspice {deck}.sp: {found.group(0).strip()} (see {log})")
    return result.stdout


def ac_currents(deck=DECKS / "ac.sp"):
    """The currents that the AC deck steps through, from its foreach line."""
    match = re.search(r"^\s*foreach\s+current\s+(.+)$", Path(deck).read_text(), re.MULTILINE)
    if not match:
        raise FlowError(f"{deck}: no 'foreach current' line")
    return match.group(1).split()


def sine_input(deck=DECKS / "sine.sp"):
    """(idc, amp, freq) of the deck's Ipd sin() source."""
    match = re.search(r"^Ipd\s+\S+\s+\S+\s+sin\(\s*(\S+)\s+(\S+)\s+(\S+)\s*\)", Path(deck).read_text(),
                      re.MULTILINE | re.IGNORECASE)
    if not match:
        raise FlowError(f"{deck}: no 'Ipd ... sin(idc amp freq)' line")
    return tuple(cli.number(value) for value in match.groups())


def simulate(folder, header, netlist):
    write_corner(folder, header, netlist)
    outputs = {}
    for deck in ORDER:
        outputs[deck] = ngspice(folder, deck)
    (folder / "gain.out").write_text(outputs["gain"])


# reading the transistor runs

def transistor_gain(folder):
    path = folder / "gain.out"
    if not path.is_file():
        raise FlowError(f"{path}: no such file")
    values = re.findall(r"^ai\s*=\s*(\S+)\s*$", path.read_text(), re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"{path}: expected one 'ai = value' line, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise FlowError(f"{path}: 'ai = {values[0]}' does not parse") from None
    if not math.isfinite(value) or value <= 0:
        raise FlowError(f"{path}: gain {value} is not a positive number")
    return value


def read_runs(folder):
    """Transistor figures and the table (with k2 still zero) from the run files."""
    _, dc = read(folder / "dc.txt", 3, scale="i-sweep")
    rows = fit.grid()
    gain_rows = fit.gain_rows(dc[:, 0], dc[:, 1] / dc[:, 0], rows)

    currents, poles = [], []
    for name in ac_currents():
        _, ac = read(folder / f"ac_{name}.txt", 2, scale="frequency")
        currents.append(cli.number(name))
        poles.append(fit.pole(ac[:, 0], ac[:, 1]))
    pole_rows = fit.pole_rows(currents, poles, rows)
    at_1u = [pole for current, pole in zip(currents, poles) if math.isclose(current, 1e-6)]
    if not at_1u:
        raise FlowError("the AC deck has no run at 1 uA")
    bandwidth = at_1u[0]

    idc, amp, freq = sine_input()
    _, sine = read(folder / "sine.txt", 2, scale="time")
    transistors = {
        "gain": transistor_gain(folder),
        "bw_khz": bandwidth / 1e3,
        "thd_db": thd_db(sine[:, 0], sine[:, 1], freq, THD_SKIP, THD_PERIODS),
    }
    table = fit.Table(idc, 0.0, rows, gain_rows, pole_rows)
    return transistors, table, (sine[:, 0], sine[:, 1]), (idc, amp, freq)


# model runs

def icarus(folder, table, step_ns, name, *plusargs):
    binary = folder / f"{name}.vvp"
    compile_command = ["iverilog", "-g2012", "-o", str(binary),
                       "-P", f'danmir_model_tb.TABLE="{table}"',
                       "-P", f"danmir_model_tb.STEP_NS={step_ns}", *map(str, SOURCES)]
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(compile_command, cwd=folder, capture_output=True, text=True,
                                timeout=ICARUS_TIMEOUT)
        text = result.stdout + result.stderr
        if result.returncode == 0:
            result = subprocess.run(["vvp", "-n", str(binary), *plusargs], cwd=folder,
                                    capture_output=True, text=True, timeout=ICARUS_TIMEOUT)
            text += result.stdout + result.stderr
    except FileNotFoundError as error:
        raise FlowError(f"{error.filename} is not installed (Icarus Verilog)") from None
    except subprocess.TimeoutExpired:
        raise FlowError(f"Icarus run {name} ran past {ICARUS_TIMEOUT} s") from None
    log.write_text(text)
    if result.returncode != 0 or re.search(r"^(FATAL|ERROR|VVP ERROR)", text, re.MULTILINE | re.IGNORECASE):
        raise FlowError(f"Icarus run {name} failed (see {log})")
    return result.stdout


def model_sine(folder, table, name, idc, amp, freq, periods):
    out = folder / f"{name}.txt"
    icarus(folder, table, SINE_STEP_NS, name, "+mode=sine", f"+idc={idc:.9e}", f"+amp={amp:.9e}",
           f"+freq={freq:.9e}", f"+periods={periods}", f"+every={SINE_EVERY}", f"+out={out.name}")
    _, data = read(out, 2, scale="time")
    return data[:, 0], data[:, 1]


def model_gain(folder, table, idc):
    stdout = icarus(folder, table, SINE_STEP_NS, "model_dc", "+mode=dc", f"+idc={idc:.9e}")
    values = re.findall(r"^gain = (\S+)$", stdout, re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"model DC run printed {len(values)} gain lines, expected 1")
    return float(values[0])


def model_bandwidth(folder, table, idc, pole_hz):
    out = folder / "model_sweep.txt"
    settle_us = max(1.0, 20 / (2 * math.pi * pole_hz) * 1e6)
    icarus(folder, table, SWEEP_STEP_NS, "model_sweep", "+mode=sweep", f"+idc={idc:.9e}",
           f"+settle_us={settle_us:.6g}", f"+out={out.name}")
    _, data = read(out, 2, scale="frequency")
    return fit.pole(data[:, 0], data[:, 1])


def fit_and_compare(folder, source):
    """Fit the table from the transistor runs in `folder`, run the model, return both figures."""
    transistors, table, measured, (idc, amp, freq) = read_runs(folder)
    periods = THD_SKIP + THD_PERIODS

    linear_table = folder / "danmir_model_linear.tab"
    fit.write_table(linear_table, table, f"{source}, k2 not yet fitted")
    linear = model_sine(folder, linear_table.name, "model_sine_linear", idc, amp, freq, periods)
    table.k2 = fit.fit_k2(measured, linear, idc, amp, freq, THD_SKIP, THD_PERIODS)

    final_table = folder / "danmir_model.tab"
    fit.write_table(final_table, table, source)
    time, iout = model_sine(folder, final_table.name, "model_sine", idc, amp, freq, periods)
    pole_1u = float(np.exp(np.interp(np.log(1e-6), np.log(table.current), np.log(table.pole))))
    model = {
        "gain": model_gain(folder, final_table.name, 1e-6),
        "bw_khz": model_bandwidth(folder, final_table.name, 1e-6, pole_1u) / 1e3,
        "thd_db": thd_db(time, iout, freq, THD_SKIP, THD_PERIODS),
    }
    return transistors, model, table


def report(transistors, model, table):
    print("figure at 1 uA        model      transistors")
    print(f"gain (A/A)            {model['gain']:<10.4f} {transistors['gain']:.4f}")
    print(f"bandwidth (kHz)       {model['bw_khz']:<10.1f} {transistors['bw_khz']:.1f}")
    print(f"THD (dB)              {model['thd_db']:<10.2f} {transistors['thd_db']:.2f}")
    cli.figure("gain_model", model["gain"])
    cli.figure("gain_transistors", transistors["gain"])
    cli.figure("bw_model_khz", model["bw_khz"])
    cli.figure("bw_transistors_khz", transistors["bw_khz"])
    cli.figure("thd_model_db", model["thd_db"])
    cli.figure("thd_transistors_db", transistors["thd_db"])
    cli.figure("k2_per_a", table.k2)

    # signoff takes a figure in dB at its sign, so the error is its magnitude
    cli.figure("gain_error_db", abs(20 * math.log10(model["gain"] / transistors["gain"])))


def main():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise FlowError(f"{', '.join(missing)} not set: run as the model bench of signoff "
                        "(signoff sim signoff/danmir.toml model --corner tt)")
    folder = Path(os.environ["SIGNOFF_DIR"])
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise FlowError(f"{name}: no such file {os.environ[name]}")
    folder.mkdir(parents=True, exist_ok=True)

    simulate(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    source = f"the transistor runs at corner {os.environ['SIGNOFF_CORNER']}"
    report(*fit_and_compare(folder, source))


if __name__ == "__main__":
    cli.run(main, "model.flow")
