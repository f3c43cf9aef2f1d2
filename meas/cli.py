"""Command-line plumbing shared by the measurement scripts."""

import argparse
import math
import re
import sys

from meas.wrdata import MeasError

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)


def number(text):
    """A plain or SPICE-style number (1e-6, 1u, 2.5meg)."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def figure(name, value):
    if not math.isfinite(value):
        raise MeasError(f"{name} is not a finite number ({value})")
    print(f"{name} = {value:.6g}", flush=True)


def run(main, program):
    """Call main(); on a measurement error print why on stderr and exit 1."""
    try:
        main()
    except MeasError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        sys.exit(1)
