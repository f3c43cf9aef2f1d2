"""Long model spectra: THD of danmir_model over input level and frequency.

Fits the model at one corner through the model bench of signoff, then runs
long sines in Icarus and writes one record, failed runs included.
"""

import argparse
import math
import shutil
import subprocess
import sys
from pathlib import Path

from meas import cli
from meas.thd import harmonics
from meas.wrdata import MeasError, read
from model import fit, flow

# (level, peak): 80 % modulation where the input range allows, less at the two
# lowest levels, so that the input never falls under 20 nA
LEVELS = [(25e-9, 5e-9), (50e-9, 30e-9), (100e-9, 80e-9), (200e-9, 160e-9),
          (500e-9, 400e-9), (1e-6, 800e-9), (1.1e-6, 880e-9)]
FREQUENCIES = [10e3, 30e3, 100e3, 300e3]
PERIODS = 64
SKIP = 2
STEPS_PER_PERIOD = 4000
EVERY = 10
FIT_COMMAND = "signoff sim signoff/danmir.toml model --corner {corner}"


def fitted_table(corner, folder):
    """Fit the model at `corner` through signoff; return the table's path or raise."""
    command = FIT_COMMAND.format(corner=corner)
    print(f"$ {command}", flush=True)
    try:
        result = subprocess.run(command.split(), cwd=flow.ROOT, capture_output=True, text=True,
                                timeout=flow.NGSPICE_TIMEOUT)
    except FileNotFoundError:
        raise flow.FlowError("signoff is not installed") from None
    except subprocess.TimeoutExpired:
        raise flow.FlowError(f"the model fit ran past {flow.NGSPICE_TIMEOUT} s") from None
    for line in result.stdout.splitlines():
        if line.startswith(("model ", "row model", "Not a sign-off")):
            print(f"# {line}")
    if result.returncode != 0:
        print(result.stdout + result.stderr, file=sys.stderr)
        raise flow.FlowError(f"the model fit exited with {result.returncode}")
    source = flow.ROOT / "build" / "signoff" / "danmir.sim.model" / "spec" / "model" / corner / "danmir_model.tab"
    fit.read_table(source)
    folder.mkdir(parents=True, exist_ok=True)
    table = folder / "danmir_model.tab"
    shutil.copyfile(source, table)
    return table


def long_sine(folder, table, level, peak, freq):
    """THD in dB of one long sine, harmonics 2 to 10 over PERIODS after SKIP."""
    step_ns = 1e9 / freq / STEPS_PER_PERIOD
    name = f"long_{level:.3g}_{freq:.3g}".replace("+", "")
    out = folder / f"{name}.txt"
    flow.icarus(folder, table.name, f"{step_ns:.9g}", name, "+mode=sine", f"+idc={level:.9e}",
                f"+amp={peak:.9e}", f"+freq={freq:.9e}", f"+periods={SKIP + PERIODS}",
                f"+every={EVERY}", f"+out={out.name}")
    _, data = read(out, 2, scale="time")
    amplitude = harmonics(data[:, 0], data[:, 1], freq, SKIP, PERIODS)
    out.unlink()
    return 10 * math.log10(sum(amplitude[1:] ** 2) / amplitude[0] ** 2)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model.long_thd",
                                     description="Long model spectra at one corner, as a record.")
    parser.add_argument("--corner", required=True, help="corner of signoff/danmir.toml to fit at")
    parser.add_argument("--work", type=Path, help="run folder (default build/model/CORNER)")
    args = parser.parse_args()
    folder = args.work or flow.ROOT / "build" / "model" / args.corner

    print("$ make long-thd")
    table = fitted_table(args.corner, folder)
    print(f"# model figures: danmir_model with the table fitted at corner {args.corner} from the "
          "transistor runs of the model bench, on the netlists that signoff's last line above names")
    print(f"# {PERIODS} periods after {SKIP} settling periods, {STEPS_PER_PERIOD} model steps a "
          "period, THD over harmonics 2 to 10")
    print("level_a peak_a freq_hz periods thd_db status")
    failures = 0
    for level, peak in LEVELS:
        for freq in FREQUENCIES:
            try:
                thd = long_sine(folder, table, level, peak, freq)
                status = "ok"
            except MeasError as error:
                thd, status = math.nan, f"failed: {error}"
                failures += 1
            print(f"{level:.3e} {peak:.3e} {freq:.3e} {PERIODS} {thd:.2f} {status}", flush=True)
    if failures:
        raise flow.FlowError(f"{failures} of {len(LEVELS) * len(FREQUENCIES)} runs failed")


if __name__ == "__main__":
    cli.run(main, "model.long_thd")
