"""Mean differential IF output of a transient record."""

import argparse

from meas import cli, conversion, rawfile, tone


def offset(vectors, start, periods, period, path="record"):
    """Signed mean of v(if_p) - v(if_n) over the window, in V."""
    time = rawfile.vector(vectors, "time", path)
    wave = conversion.differential(vectors, "v(if_p)", "v(if_n)", path)
    try:
        return tone.mean(time, wave, start, period, periods)
    except tone.RecordError as error:
        raise tone.RecordError(f"{path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.offset", description=__doc__)
    parser.add_argument("raw")
    cli.add_window(parser)
    args = parser.parse_args(argv)

    path = cli.locate(args.raw)
    cli.report({"offset_mv": offset(rawfile.read(path), args.start, args.periods, args.period, path) * 1e3})


if __name__ == "__main__":
    cli.run(main)
