"""Shared parts of the command-line entries."""

import math
import os
import sys
from pathlib import Path

IF_HZ = 300e6
RF_HZ = 5.4e9


def run_dir():
    """The run folder, $SIGNOFF_DIR, or the current folder when it is unset."""
    return Path(os.environ.get("SIGNOFF_DIR") or ".")


def locate(name):
    """A file that the deck wrote, looked up in the run folder unless the path is absolute."""
    path = Path(name)
    if not path.is_absolute():
        path = (run_dir() / path).absolute()
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    return path


def report(figures):
    """Print figures as "name = number" lines, all or none."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is not a finite number ({value})")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def add_window(parser, start=20e-9, periods=4, period=1 / IF_HZ):
    parser.add_argument("--start", type=float, default=start,
                        help=f"window start in seconds (default {start:g})")
    parser.add_argument("--periods", type=int, default=periods,
                        help=f"whole periods in the window (default {periods})")
    parser.add_argument("--period", type=float, default=period,
                        help=f"base period in seconds (default {period:.6g})")


def run(main):
    """Run a command-line entry, turning every failure into a message and exit status 1."""
    try:
        main()
    except (ValueError, OSError, ArithmeticError) as error:
        name = Path(sys.argv[0]).stem
        print(f"meas.{name}: error: {error}", file=sys.stderr)
        sys.exit(1)
