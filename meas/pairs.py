"""Switch-pair currents with the LO running: the mean before the RF starts and the least after."""

import argparse

from meas import cli, compression, rawfile, tone


def pair_currents(vectors, dc_start, dc_periods, rf_start, rf_periods, period, path="record"):
    """Mean current of each pair over the first window and least over the second, in A."""
    time = rawfile.vector(vectors, "time", path)
    figures = {}
    try:
        for name in compression.PAIR_CURRENTS:
            current = rawfile.vector(vectors, name, path)
            figures["dc_" + name.removeprefix("i_")] = tone.mean(time, current, dc_start, period, dc_periods)
        least = compression.least_pair_currents(vectors, rf_start, rf_periods, period, path)
    except tone.RecordError as error:
        raise tone.RecordError(f"{path}: {error}") from None
    for name, value in least.items():
        figures["min_" + name.removeprefix("i_")] = value
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.pairs", description=__doc__)
    parser.add_argument("raw")
    parser.add_argument("--dc-start", type=float, default=40e-9, help="start of the mean, in seconds")
    parser.add_argument("--dc-periods", type=int, default=4, help="whole IF periods in the mean")
    parser.add_argument("--rf-start", type=float, default=60e-9, help="start of the least current, in seconds")
    parser.add_argument("--rf-periods", type=int, default=3, help="whole IF periods searched for the least")
    parser.add_argument("--period", type=float, default=1 / cli.IF_HZ, help="IF period in seconds")
    args = parser.parse_args(argv)

    path = cli.locate(args.raw)
    figures = pair_currents(rawfile.read(path), args.dc_start, args.dc_periods, args.rf_start, args.rf_periods,
                            args.period, path)
    cli.report({name + "_ma": value * 1e3 for name, value in figures.items()})


if __name__ == "__main__":
    cli.run(main)
