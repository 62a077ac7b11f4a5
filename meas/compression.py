"""Gain compression between a low-power and a high-power transient record."""

import argparse

from meas import cli, conversion, rawfile, tone

PAIR_CURRENTS = ("i_pair_p", "i_pair_n")


def least_pair_currents(vectors, start, periods, period, path):
    """Least current of each switch pair over the window, in A, or {} if the record has none."""
    present = [name for name in PAIR_CURRENTS if name in vectors]
    if not present:
        return {}
    if len(present) < len(PAIR_CURRENTS):
        missing = sorted(set(PAIR_CURRENTS) - set(present))
        raise rawfile.RawFileError(f"{path}: holds {present[0]} but not {missing[0]}")

    time = rawfile.vector(vectors, "time", path)
    return {name: tone.minimum(time, vectors[name], start, period, periods) for name in PAIR_CURRENTS}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.compression", description=__doc__)
    parser.add_argument("low", help="raw file at the low input power")
    parser.add_argument("high", help="raw file at the high input power")
    cli.add_window(parser, start=conversion.START, periods=conversion.PERIODS)
    conversion.add_tones(parser)
    args = parser.parse_args(argv)

    low_path = cli.locate(args.low)
    high_path = cli.locate(args.high)
    low_gain = conversion.gain_db(rawfile.read(low_path), args, low_path)[0]
    high_vectors = rawfile.read(high_path)
    high_gain = conversion.gain_db(high_vectors, args, high_path)[0]
    currents = least_pair_currents(high_vectors, args.start, args.periods, args.period, high_path)

    figures = {"gain_lo_db": low_gain, "gain_hi_db": high_gain, "compression_db": low_gain - high_gain}
    for name, value in currents.items():
        figures["min_" + name.removeprefix("i_") + "_ma"] = value * 1e3
    cli.report(figures)


if __name__ == "__main__":
    cli.run(main)
