"""IF output offset and supply current of one transient record with the LO running and no RF.

The supply current still falls when the window opens, as M1's gate bias settles through its
feeds after the LO starts, so the window's mean is an upper bound. The mean over as many IF
periods before the window is printed beside it, and idd_drift_ratio (window over the periods
before) stays at or below 1 while that holds.
"""

import argparse

from meas import cli, current, offset, rawfile

START = 20e-9
PERIODS = 2


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.idle", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("raw")
    cli.add_window(parser, start=START, periods=PERIODS)
    args = parser.parse_args(argv)

    path = cli.locate(args.raw)
    vectors = rawfile.read(path)
    before_start = args.start - args.periods * args.period
    if before_start < 0:
        raise ValueError(f"the window starts {args.start:g} s after zero, less than its own length")
    idd = current.supply_current(vectors, args.start, args.periods, args.period, path)
    before = current.supply_current(vectors, before_start, args.periods, args.period, path)
    cli.report({
        "offset_mv": offset.offset(vectors, args.start, args.periods, args.period, path) * 1e3,
        "idd_ma": idd * 1e3,
        "idd_before_ma": before * 1e3,
        "idd_drift_ratio": idd / before,
    })


if __name__ == "__main__":
    cli.run(main)
