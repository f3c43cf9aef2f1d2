"""Total harmonic distortion of the output current under a sine input."""

import argparse
import math

import numpy as np

from meas import cli
from meas.wrdata import MeasError, read

HARMONICS = 10
MIN_POINTS = 64


def harmonics(time, signal, freq, skip=2, periods=4):
    """Amplitudes of harmonics 1 to 10 over `periods` whole periods after `skip`."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if freq <= 0:
        raise MeasError(f"frequency must be positive, got {freq:g} Hz")
    if skip < 0 or periods < 1:
        raise MeasError(f"need skip >= 0 and periods >= 1, got {skip} and {periods}")

    period = 1.0 / freq
    start = time[0] + skip * period
    stop = time[0] + (skip + periods) * period
    # A stop time written as a rounded decimal can end a hair short of the
    # last period, so we allow a millionth of a period.
    if time[-1] < stop - 1e-6 * period:
        raise MeasError(f"record ends at {time[-1]:g} s, {skip} + {periods} periods "
                        f"of {freq:g} Hz need {stop - time[0]:g} s")

    # uniform resampling
    inside = np.count_nonzero((time >= start) & (time <= stop))
    per_period = max(MIN_POINTS, math.ceil(inside / periods))
    points = per_period * periods
    grid = start + (stop - start) * np.arange(points) / points
    uniform = np.interp(grid, time, signal)

    spectrum = np.abs(np.fft.rfft(uniform)) * 2 / points
    result = spectrum[periods * np.arange(1, HARMONICS + 1)]
    if result[0] <= 1e-9 * np.max(np.abs(uniform)):
        raise MeasError(f"no signal at {freq:g} Hz in the window")
    return result


def thd_db(time, signal, freq, skip=2, periods=4):
    amplitude = harmonics(time, signal, freq, skip, periods)
    distortion = np.sum(amplitude[1:] ** 2)
    if distortion == 0:
        raise MeasError("harmonics 2 to 10 are exactly zero, no THD figure")
    return 10 * math.log10(distortion / amplitude[0] ** 2)


def main():
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.thd",
        description="THD of the output current (harmonics 2 to 10) over whole periods.")
    parser.add_argument("file", help="wrdata file with columns time, iout")
    parser.add_argument("--freq", type=cli.number, required=True, metavar="F",
                        help="input frequency in Hz (SPICE suffixes allowed)")
    parser.add_argument("--skip", type=int, default=2, help="periods dropped at the start (default %(default)s)")
    parser.add_argument("--periods", type=int, default=4, help="whole periods analysed (default %(default)s)")
    args = parser.parse_args()

    _, data = read(args.file, 2, scale="time")
    cli.figure("thd_db", thd_db(data[:, 0], data[:, 1], args.freq, args.skip, args.periods))


if __name__ == "__main__":
    cli.run(main, "meas.thd")
