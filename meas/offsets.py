"""IF output offset of one record over a short and a long window."""

import argparse

from meas import cli, offset, rawfile


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.offsets", description=__doc__)
    parser.add_argument("raw")
    parser.add_argument("--start", type=float, default=20e-9, help="start of both windows, in seconds")
    parser.add_argument("--short", type=int, default=1, help="whole IF periods in the short window")
    parser.add_argument("--long", type=int, default=4, help="whole IF periods in the long window")
    parser.add_argument("--period", type=float, default=1 / cli.IF_HZ, help="IF period in seconds")
    args = parser.parse_args(argv)
    if not args.short < args.long:
        parser.error("the short window must hold fewer periods than the long one")

    path = cli.locate(args.raw)
    vectors = rawfile.read(path)
    short = offset.offset(vectors, args.start, args.short, args.period, path) * 1e3
    long = offset.offset(vectors, args.start, args.long, args.period, path) * 1e3
    cli.report({"offset_short_mv": short, "offset_long_mv": long, "offset_gap_mv": long - short})


if __name__ == "__main__":
    cli.run(main)
