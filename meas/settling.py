"""1 % settling time and overshoot of the output current after a step of the photodiode current."""

import argparse
import re
from dataclasses import dataclass, field

import numpy as np

from meas import cli
from meas.wrdata import MeasError, read

BAND = 0.01
FINAL_WINDOW = 2e-6
BEFORE_WINDOW = 1e-6
GAIN_MIN = 92.0
GAIN_MAX = 108.0


@dataclass
class Settling:
    final: float
    ai: float
    settle: float | None = None
    overshoot: float | None = None
    problems: list[str] = field(default_factory=list)


def window_mean(time, value, start, stop):
    """Time average over [start, stop], so uneven steps are weighted right."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, value)], value[inside],
                        [np.interp(stop, time, value)]))
    return np.sum(np.diff(t) * (y[1:] + y[:-1])) / 2 / (stop - start)


def measure(time, iout, before, after, t_step, limit):
    """Settling of iout after the input steps from `before` to `after` at `t_step` (A, s)."""
    time = np.asarray(time, dtype=float)
    iout = np.asarray(iout, dtype=float)

    # arguments against the record
    if after <= 0:
        raise MeasError(f"input after the step must be positive, got {after:g} A")
    if before < 0:
        raise MeasError(f"input before the step must not be negative, got {before:g} A")
    if limit <= 0:
        raise MeasError(f"limit must be positive, got {limit:g} s")
    if not time[0] <= t_step < time[-1]:
        raise MeasError(f"step at {t_step:g} s is outside the record "
                        f"({time[0]:g} s to {time[-1]:g} s)")
    after_step = time[-1] - t_step
    if after_step < 3 * limit:
        raise MeasError(f"record runs {after_step:g} s after the step, "
                        f"at least 3 x limit = {3 * limit:g} s needed")
    if after_step < FINAL_WINDOW:
        raise MeasError(f"record runs {after_step:g} s after the step, "
                        f"the final value needs {FINAL_WINDOW:g} s")

    # level before the step
    if t_step - BEFORE_WINDOW >= time[0]:
        start_level = window_mean(time, iout, t_step - BEFORE_WINDOW, t_step)
    elif before == 0:
        # Start-up from zero input: the mirror carries no current yet, so
        # we take zero as the level when the record has no time before the edge.
        start_level = 0.0
    else:
        raise MeasError(f"record starts {t_step - time[0]:g} s before the step, "
                        f"{BEFORE_WINDOW:g} s needed for the level before it")

    # final value and gain
    final = window_mean(time, iout, time[-1] - FINAL_WINDOW, time[-1])
    result = Settling(final=final, ai=final / after)
    if not GAIN_MIN <= result.ai <= GAIN_MAX:
        result.problems.append(
            f"final value {final:.4g} A is {result.ai:.4g} times the input, "
            f"outside {GAIN_MIN:g} to {GAIN_MAX:g}")

    # trace from the edge on
    later = time > t_step
    t = np.concatenate(([t_step], time[later]))
    y = np.concatenate(([np.interp(t_step, time, iout)], iout[later]))
    band = BAND * abs(final)

    if not np.any(np.abs(y - start_level) > band):
        result.problems.append(
            f"output never leaves the 1 % band around its level before the step "
            f"({start_level:.4g} A)")

    outside = np.flatnonzero(np.abs(y - final) > band)
    if outside.size and outside[-1] == len(y) - 1:
        result.problems.append("output is outside the 1 % band at the end of the record")

    if result.problems:
        return result

    # overshoot past the final value, in the direction of the step
    # The peak is sought before the final window: a trace still creeping
    # towards its end passes the window's own mean, and that is no overshoot.
    step = final - start_level
    early = y[t < time[-1] - FINAL_WINDOW]
    peak = np.max(early, initial=y[0]) if step > 0 else np.min(early, initial=y[0])
    result.overshoot = max(0.0, (peak - final) / step)

    # last exit from the final band
    if not outside.size:
        result.settle = 0.0
        return result
    last = outside[-1]
    edge = final + np.copysign(band, y[last] - final)
    fraction = (edge - y[last]) / (y[last + 1] - y[last])
    result.settle = t[last] + fraction * (t[last + 1] - t[last]) - t_step
    return result


def suffix(text):
    if not re.fullmatch(r"[A-Za-z0-9]+", text):
        raise argparse.ArgumentTypeError(f"suffix must be letters and digits, got {text!r}")
    return text


def main():
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.settling",
        description="1 % settling and overshoot of the output current after an input step. "
                    "Values in A and s, SPICE suffixes allowed (1u, 100n).")
    parser.add_argument("file", help="wrdata file with columns time, iout")
    parser.add_argument("--ipd", nargs=2, type=cli.number, required=True,
                        metavar=("BEFORE", "AFTER"), help="photodiode current around the step")
    parser.add_argument("--t-step", type=cli.number, required=True, metavar="T",
                        help="time of the input edge")
    parser.add_argument("--limit", type=cli.number, required=True, metavar="L",
                        help="settling limit (the record must run 3 L after the edge)")
    parser.add_argument("--suffix", type=suffix, metavar="S",
                        help="name the figures ai_S, settle_S_us and overshoot_S_pct, "
                             "for a second record of the same bench")
    args = parser.parse_args()
    tag = f"_{args.suffix}" if args.suffix else ""

    _, data = read(args.file, 2, scale="time")
    result = measure(data[:, 0], data[:, 1], args.ipd[0], args.ipd[1],
                     args.t_step, args.limit)
    cli.figure(f"ai{tag}", result.ai)
    if result.settle is None:
        raise MeasError("no settling time: " + "; ".join(result.problems))
    cli.figure(f"settle{tag}_us", result.settle * 1e6)
    cli.figure(f"overshoot{tag}_pct", result.overshoot * 100)


if __name__ == "__main__":
    cli.run(main, "meas.settling")
