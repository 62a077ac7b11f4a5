"""Input third-order intercept from a two-tone record."""

import argparse
import math

from meas import cli, conversion, rawfile, tone


class TwoToneError(ValueError):
    """Tones that cannot give an intercept."""


def iip3(input_dbm, fundamentals, products):
    """Worst IIP3 in dBm, and the IIP3 of each product as {product frequency: dBm}.

    input_dbm is the input power of each tone. fundamentals and products map an output
    frequency to its peak amplitude, in any order. Each third-order product is paired with
    the fundamental nearest to it in frequency (2f1 - f2 with f1, 2f2 - f1 with f2).
    """
    if not fundamentals or not products:
        raise TwoToneError("both fundamentals and third-order products are needed")
    for role, tones in (("fundamental", fundamentals), ("product", products)):
        for freq, level in tones.items():
            if not (math.isfinite(level) and level > 0):
                raise TwoToneError(f"{role} at {freq:.6g} Hz has amplitude {level}, not a positive number")

    each = {}
    for freq, level in products.items():
        distances = sorted((abs(freq - other), other) for other in fundamentals)
        if len(distances) > 1 and distances[0][0] == distances[1][0]:
            raise TwoToneError(f"product at {freq:.6g} Hz is as near to two fundamentals")
        partner = distances[0][1]
        each[freq] = input_dbm + 10 * math.log10(fundamentals[partner] / level)
    return min(each.values()), each


def record(path, pin, f1, f2, lo, start, period, periods):
    """IIP3 of a raw file's IF record: (worst, {product frequency: dBm}, {name: peak amplitude}).

    The names are fundamental_lower, fundamental_upper, product_lower and product_upper.
    """
    vectors = rawfile.read(path)
    time = rawfile.vector(vectors, "time", path)
    wave = conversion.differential(vectors, "v(if_p)", "v(if_n)", path)

    named = {"fundamental_lower": abs(f1 - lo), "fundamental_upper": abs(f2 - lo),
             "product_lower": abs(2 * f1 - f2 - lo), "product_upper": abs(2 * f2 - f1 - lo)}
    levels = {}
    for name, freq in named.items():
        try:
            levels[name] = tone.amplitude(time, wave, freq, start, period, periods)
        except tone.RecordError as error:
            raise tone.RecordError(f"{path}: {error}") from None

    fundamentals = {named[name]: levels[name] for name in ("fundamental_lower", "fundamental_upper")}
    products = {named[name]: levels[name] for name in ("product_lower", "product_upper")}
    worst, each = iip3(pin, fundamentals, products)
    return worst, {name: each[named[name]] for name in ("product_lower", "product_upper")}, levels


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.twotone", description=__doc__)
    parser.add_argument("raw")
    parser.add_argument("--pin", type=float, required=True, help="input power of each tone in dBm")
    parser.add_argument("--f1", type=float, default=5.400e9, help="hertz (default 5.400e9)")
    parser.add_argument("--f2", type=float, default=5.410e9, help="hertz (default 5.410e9)")
    parser.add_argument("--lo", type=float, default=5.1e9, help="hertz (default 5.1e9)")
    parser.add_argument("--levels", action="store_true",
                        help="also print each tone's differential peak amplitude in dBV")
    cli.add_window(parser, periods=1, period=100e-9)
    args = parser.parse_args(argv)

    path = cli.locate(args.raw)
    worst, each, levels = record(path, args.pin, args.f1, args.f2, args.lo, args.start, args.period,
                                 args.periods)
    figures = {"iip3_dbm": worst, "iip3_lower_dbm": each["product_lower"],
               "iip3_upper_dbm": each["product_upper"]}
    if args.levels:
        figures.update({f"{name}_dbv": 20 * math.log10(level) for name, level in levels.items()})
    cli.report(figures)


if __name__ == "__main__":
    cli.run(main)
