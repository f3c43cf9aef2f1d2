#!/usr/bin/env python3
"""Sweep the regulator ratio wN of drccm or pdrccm in ngspice DC and pick it by the cost function CF."""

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


# Each regulated mirror: its input, mirror, sense and drain-node devices, the
# cascode node of the mirror devices, its ports, and the cells that load it.
MIRRORS = {
    "drccm": dict(input="n1", mirror="n2", sense="n5", node="y", ports="in yf vss",
                  loads=("pmirror", "ibias", "bias")),
    "pdrccm": dict(input="m1", mirror="m2", sense="m5", node="yp", ports="inp yf vdd",
                   loads=("nmirror", "nibias", "bias")),
}


def sweep_cells(body, cell="drccm"):
    """The cell with its sense device as one device of (1 + wN) units, and its
    input and mirror devices alone with the cascode node forced."""
    mirror = MIRRORS[cell]
    first, ten, sense = (instances(body, mirror[key]) for key in ("input", "mirror", "sense"))
    if len(first) != 4 or len(ten) != 10 or not sense:
        raise SweepError(f"{cell} has {len(first)} {mirror['input'].upper()}, {len(ten)} "
                         f"{mirror['mirror'].upper()} and {len(sense)} {mirror['sense'].upper()} "
                         f"devices, expected 4, 10 and some")
    unit = sense[0]
    terminals = unit.split()[1:5]
    model = unit.split()[5]
    wide = (f"X{mirror['sense'].upper()} {' '.join(terminals)} {model} "
            f"w={{(1+wn)*{size(unit, 'w')}}} l={size(unit, 'l')} ng=1")
    lines = [line for line in body.split("\n") if line not in sense]
    lines.insert(1, wide)
    variable = "\n".join(lines).replace(f".subckt {cell} ", f".subckt {cell}_sweep ", 1)

    node = mirror["node"]
    forced = [re.sub(rf"^(\S+) {node} ", r"\1 yf ", line) for line in ten]
    if any(" yf " not in line for line in forced):
        raise SweepError(f"a {mirror['mirror'].upper()} device of {cell} has no drain on node {node}")
    reference = "\n".join([f".subckt {cell}_ref {mirror['ports']}", *first, *forced, ".ends"])
    return variable, reference


FIXTURES = {
    # stage 2 as the load of x, ibias turning the sense current into IB
    "drccm": """Iin 0 in {iin}
Xd in xd rg rg sense 0 drccm_sweep
Vx xp xd 0
Xp xp out vcp vdd pmirror
Vib regi rg 0
Xi sense regi vcp vdd ibias
Xb iref vcp sense vdd 0 bias
XRload out load 0 rppd w=1u l=7.51u b=0
Vload load 0 1.0

* the same N1 and N2 with the cascode node held at V(in)
Iref2 0 inr {iin}
Xr inr yf 0 drccm_ref
Eyf yf 0 inr 0 1
""",
    # nmirror as the load of xp, nibias sinking IB, bias for vcp alone
    "pdrccm": """Iin inp 0 {iin}
Xd inp xd rg rg sensep vdd pdrccm_sweep
Vx xd xn 0
Xn xn outn vcn 0 nmirror
Vib rg regi 0
Xi sensep regi vcp vcn vdd 0 nibias
Xb iref vcp imin vdd 0 bias
Vimin vdd imin 0
XRload load outn 0 rppd w=1u l=7.51u b=0
Vload load 0 1.0

* the same M1 and M2 with the cascode node held at V(inp)
Iref2 inr 0 {iin}
Xr inr yf vdd pdrccm_ref
Eyf yf 0 inr 0 1
""",
}

# sign of the current that the forced node takes from the reference
REFERENCE_CURRENT = {"drccm": "-i(eyf)", "pdrccm": "i(eyf)"}


def deck(entry, cells, cell="drccm"):
    return f"""* cf-sweep of {cell} at {entry['name']}
{models(entry)}
.param vdd={entry['vdd']} wn=1 iin=1u
{cells}

* regulated stage 1 with stage 2 as its load
Vdd vdd 0 {{vdd}}
Iref vdd iref 1u
{FIXTURES[cell]}
.control
set num_threads=1
foreach wn {' '.join(f'{step:g}' for step in STEPS)}
  alterparam wn = $wn
  foreach iin {' '.join(CURRENTS)}
    alterparam iin = $iin
    reset
    op
    let ix = i(vx)
    let ixref = {REFERENCE_CURRENT[cell]}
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
    parser.add_argument("--cell", default="drccm", choices=sorted(MIRRORS))
    args = parser.parse_args()

    entry = corner(args.corner)
    variable, reference = sweep_cells(subcircuit(args.cell), args.cell)
    cells = "\n".join([variable, reference, *(subcircuit(name) for name in MIRRORS[args.cell]["loads"])])

    folder = ROOT / "build/cf-sweep" / args.cell / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(kit, folder / ".spiceinit")
    (folder / "sweep.sp").write_text(deck(entry, cells, args.cell))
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
    names = {key: MIRRORS[args.cell][key].upper() for key in ("input", "sense")}
    print(f"cf-sweep of {args.cell} at {args.corner}: {names['sense']} = (1 + wN) units of "
          f"{names['input']}'s W/L, the regulator fixed")
    print(epsilon.table(steps))
    print(f"wn_chosen = {chosen:g}")
    print(f"cf_chosen = {cost:.4g}")
    print(f"{MIRRORS[args.cell]['sense']}_units = {max(1, round(1 + chosen))}  "
          f"(1 + wN rounded to whole units of {names['input']}'s W/L)")


if __name__ == "__main__":
    try:
        main()
    except (SweepError, MeasError, subprocess.TimeoutExpired) as error:
        print(f"cf-sweep: {error}", file=sys.stderr)
        sys.exit(1)
