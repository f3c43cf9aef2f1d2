"""-3 dB bandwidth from an AC magnitude sweep."""

import argparse
import math

import numpy as np

from meas import cli
from meas.wrdata import MeasError, read


def bandwidth(freq, magnitude):
    """First frequency where the magnitude drops 3 dB under its value at the lowest frequency.

    The crossing is interpolated linearly in log frequency and dB.
    """
    freq = np.asarray(freq, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if freq[0] <= 0:
        raise MeasError(f"frequencies must be positive, sweep starts at {freq[0]:g} Hz")
    if np.any(magnitude <= 0):
        raise MeasError("magnitude must be positive at every frequency (write mag(...))")

    level = 20 * np.log10(magnitude)
    target = level[0] + 20 * math.log10(1 / math.sqrt(2))
    below = np.flatnonzero(level < target)
    if not below.size:
        raise MeasError(f"magnitude never falls 3 dB under its value at {freq[0]:g} Hz "
                        f"up to {freq[-1]:g} Hz")

    upper = below[0]
    lower = upper - 1
    fraction = (target - level[lower]) / (level[upper] - level[lower])
    log_freq = np.log10(freq[lower]) + fraction * (np.log10(freq[upper]) - np.log10(freq[lower]))
    return 10 ** log_freq


def main():
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.bandwidth",
        description="-3 dB bandwidth of |Iout/Ipd| from an AC sweep.")
    parser.add_argument("file", help="wrdata file with columns frequency, magnitude")
    args = parser.parse_args()

    _, data = read(args.file, 2, scale="frequency")
    cli.figure("bw_khz", bandwidth(data[:, 0], data[:, 1]) / 1e3)


if __name__ == "__main__":
    cli.run(main, "meas.bandwidth")
