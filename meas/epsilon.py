"""Regulator-ratio cost of the drccm over a sweep of wN, and the wN it picks."""

import argparse
from dataclasses import dataclass

import numpy as np

from meas import cli
from meas.wrdata import MeasError, read

RATIO = 10
CURRENTS = (20e-9, 1e-6, 2e-6)


@dataclass
class Step:
    wn: float
    iin: np.ndarray
    epsilon: np.ndarray
    eps_raw: np.ndarray
    cf: np.ndarray

    @property
    def worst(self):
        return int(np.argmax(self.cf))

    @property
    def worst_cf(self):
        return float(self.cf[self.worst])


def evaluate(iin, ix, ix_ref, ib):
    """Return epsilon, eps_raw and CF for each point.

    epsilon is measured against the same block with its cascode node forced
    to V(in), so the fixed error of the N1/N2 construction drops out of it.
    eps_raw against the ideal 10 Iin is kept for reference only.
    """
    iin, ix, ix_ref, ib = (np.asarray(value, dtype=float) for value in (iin, ix, ix_ref, ib))
    for name, value in (("iin", iin), ("ix", ix), ("ix_ref", ix_ref), ("ib", ib)):
        if np.any(value <= 0):
            raise MeasError(f"{name} must be a positive current at every point")
    epsilon = ix / ix_ref - 1
    eps_raw = (ix - RATIO * iin) / (RATIO * iin)
    cf = np.abs(epsilon) * 2 * ib / iin
    return epsilon, eps_raw, cf


def steps(wn, iin, ix, ix_ref, ib, currents=CURRENTS):
    """Group the points by wN, checking that each step holds every current once."""
    wn = np.asarray(wn, dtype=float)
    iin = np.asarray(iin, dtype=float)
    if wn.shape != iin.shape or wn.size == 0:
        raise MeasError("no points, or columns of unequal length")
    epsilon, eps_raw, cf = evaluate(iin, ix, ix_ref, ib)

    expected = np.sort(np.asarray(currents, dtype=float))
    result = []
    for value in dict.fromkeys(wn.tolist()):
        rows = np.flatnonzero(wn == value)
        if rows[-1] - rows[0] + 1 != rows.size:
            raise MeasError(f"rows of wn = {value:g} are not together")
        found = np.sort(iin[rows])
        if found.size != expected.size or not np.allclose(found, expected, rtol=1e-3, atol=0):
            raise MeasError(f"wn = {value:g} has currents {', '.join(f'{i:g}' for i in found)}, "
                            f"expected {', '.join(f'{i:g}' for i in expected)}")
        result.append(Step(value, iin[rows], epsilon[rows], eps_raw[rows], cf[rows]))
    return result


def choose(step_list):
    """The step whose worst CF is the smallest; the first one on a tie."""
    if not step_list:
        raise MeasError("no wN step to choose from")
    best = min(step_list, key=lambda step: step.worst_cf)
    return best.wn, best.worst_cf


def table(step_list):
    lines = [f"{'wn':>11} {'iin':>11} {'epsilon':>11} {'eps_raw':>11} {'cf':>11}"]
    for step in step_list:
        for row in range(step.iin.size):
            mark = "  worst" if row == step.worst else ""
            lines.append(f"{step.wn:11.4g} {step.iin[row]:11.4g} {step.epsilon[row]:11.3e} "
                         f"{step.eps_raw[row]:11.3e} {step.cf[row]:11.3e}{mark}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.epsilon",
        description="Regulator-ratio cost CF = |epsilon| 2 IB / Iin of the drccm over wN.")
    parser.add_argument("file", help="wrdata file with columns wn, iin, ix, ix_ref, ib")
    parser.add_argument("--currents", nargs="+", type=cli.number, default=list(CURRENTS),
                        metavar="IIN", help="input currents every step must hold "
                                            "(default 20n 1u 2u)")
    args = parser.parse_args()

    _, data = read(args.file, 5, scale="wn", strict=False)
    step_list = steps(*data.T, currents=args.currents)
    wn, cf = choose(step_list)
    print(table(step_list), flush=True)
    cli.figure("wn_chosen", wn)
    cli.figure("cf_chosen", cf)


if __name__ == "__main__":
    cli.run(main, "meas.epsilon")
