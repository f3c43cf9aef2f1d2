#!/usr/bin/env python3
"""Sweep the regulator ratio wN of drccm in ngspice DC and pick it by the cost function CF."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import epsilon  # noqa: E402
from meas.wrdata import MeasError, read  # noqa: E402

CELLS = ("drccm", "pmirror", "ibias", "bias")
CURRENTS = ("20n", "1u", "2u")
STEPS = [index / 4 for index in range(13)]  # wN from 0 to 3


class SweepError(Exception):
    pass


def corner(name):
    limits = tomllib.loads((ROOT / "signoff/danmir.limits.toml").read_text())
    for entry in limits["corner"]:
        if entry["name"] == name:
            return entry
    raise SweepError(f"no corner {name!r} in signoff/danmir.limits.toml")


def models(entry):
    return "\n".join([
        f".lib cornerMOShv.lib mos_{entry['process']}",
        f".lib cornerRES.lib res_{entry.get('res', 'typ')}",
        f".lib cornerCAP.lib cap_{entry.get('cap', 'typ')}",
        f".temp {entry['temp']}",
    ])


def subcircuit(name):
    path = ROOT / "build/xschem" / f"{name}.spice"
    if not path.is_file():
        raise SweepError(f"{path} is missing: run make netlists")
    text = path.read_text()
    match = re.search(rf"(?ms)^(?:\*\*)?\.subckt {name}\b.*?^(?:\*\*)?\.ends", text)
    if not match:
        raise SweepError(f"{path} holds no subcircuit {name}")
    body = re.sub(r"(?m)^\*\*\.(subckt|ends)", r".\1", match[0])
    return re.sub(r"\n\+", " ", body)


def instances(body, prefix):
    return [line for line in body.split("\n") if re.match(rf"(?i)x{prefix}(?!\d)", line)]


def size(line, key):
    return re.search(rf"\b{key}=(\S+)", line)[1]


def sweep_cells(drccm):
    """drccm with N5 as one device of (1 + wN) units, and its N1 and N2 alone with y forced."""
    n1, n2, n5 = (instances(drccm, prefix) for prefix in ("n1", "n2", "n5"))
    if len(n1) != 4 or len(n2) != 10 or not n5:
        raise SweepError(f"drccm has {len(n1)} N1, {len(n2)} N2 and {len(n5)} N5 devices, expected 4, 10 and some")
    unit = n5[0]
    wide = f"XN5 sense in vss vss sg13_hv_nmos w={{(1+wn)*{size(unit, 'w')}}} l={size(unit, 'l')} ng=1"
    lines = [line for line in drccm.split("\n") if line not in n5]
    lines.insert(1, wide)
    variable = "\n".join(lines).replace(".subckt drccm ", ".subckt drccm_sweep ", 1)

    forced = [re.sub(r"^(\S+) y ", r"\1 yf ", line) for line in n2]
    if any(" yf " not in line for line in forced):
        raise SweepError("an N2 device of drccm has no drain on node y")
    reference = "\n".join([".subckt drccm_ref in yf vss", *n1, *forced, ".ends"])
    return variable, reference


def deck(entry, cells):
    return f"""* cf-sweep of drccm at {entry['name']}
{models(entry)}
.param vdd={entry['vdd']} wn=1 iin=1u
{cells}

* regulated stage 1 with stage 2 as its load
Vdd vdd 0 {{vdd}}
Iref vdd iref 1u
Iin 0 in {{iin}}
Xd in xd rg rg sense 0 drccm_sweep
Vx xp xd 0
Xp xp out vcp vdd pmirror
Vib regi rg 0
Xi sense regi vcp vdd ibias
Xb iref vcp sense vdd 0 bias
XRload out load 0 rppd w=1u l=7.51u b=0
Vload load 0 1.0

* the same N1 and N2 with the cascode node held at V(in)
Iref2 0 inr {{iin}}
Xr inr yf 0 drccm_ref
Eyf yf 0 inr 0 1

.control
set num_threads=1
foreach wn {' '.join(f'{step:g}' for step in STEPS)}
  alterparam wn = $wn
  foreach iin {' '.join(CURRENTS)}
    alterparam iin = $iin
    reset
    op
    let ix = i(vx)
    let ixref = -i(eyf)
    let ib = i(vib)
    let iin_a = @iref2[dc]
    echo "sweep $wn $&iin_a $&ix $&ixref $&ib"
  end
end
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()

    entry = corner(args.corner)
    drccm = subcircuit("drccm")
    variable, reference = sweep_cells(drccm)
    cells = "\n".join([variable, reference, *(subcircuit(name) for name in CELLS[1:])])

    folder = ROOT / "build/cf-sweep" / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(kit, folder / ".spiceinit")
    (folder / "sweep.sp").write_text(deck(entry, cells))
    done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"PDK": "ihp-sg13g2"}, timeout=1800)
    (folder / "sweep.log").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).split("\n") if re.match(r"(?i)\s*error|.*timestep too small", line)]
    if done.returncode or errors:
        raise SweepError(f"ngspice failed (exit {done.returncode}): {errors[:2]}; see {folder / 'sweep.log'}")

    rows = [line.split()[1:] for line in done.stdout.split("\n") if line.startswith("sweep ")]
    if len(rows) != len(STEPS) * len(CURRENTS):
        raise SweepError(f"ngspice gave {len(rows)} sweep points, expected {len(STEPS) * len(CURRENTS)}")
    table = folder / "sweep.txt"
    table.write_text("wn iin ix ix_ref ib\n" + "".join(" ".join(row) + "\n" for row in rows))

    _, data = read(table, 5, scale="wn", strict=False)
    steps = epsilon.steps(*data.T)
    chosen, cost = epsilon.choose(steps)
    print(f"cf-sweep of drccm at {args.corner}: N5 = (1 + wN) units of N1's W/L, N3 fixed")
    print(epsilon.table(steps))
    print(f"wn_chosen = {chosen:g}")
    print(f"cf_chosen = {cost:.4g}")
    print(f"n5_units = {max(1, round(1 + chosen))}  (1 + wN rounded to whole units of N1's W/L)")


if __name__ == "__main__":
    try:
        main()
    except (SweepError, MeasError, subprocess.TimeoutExpired) as error:
        print(f"cf-sweep: {error}", file=sys.stderr)
        sys.exit(1)
