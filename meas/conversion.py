"""Conversion gain from the RF pins to the IF output of a transient record."""

import argparse
import math

from meas import cli, rawfile, standby, tone

# window of the conversion, compression and noise transients: one if period after 20 ns of
# settling (notes/run-length.md)
START = 20e-9
PERIODS = 1


def differential(vectors, positive, negative, path):
    return rawfile.vector(vectors, positive, path) - rawfile.vector(vectors, negative, path)


def conversion(vectors, start, periods, period=1 / cli.IF_HZ, rf=cli.RF_HZ, intermediate=cli.IF_HZ,
               path="record"):
    """Peak differential IF and RF amplitudes (V) and the linear gain between them."""
    time = rawfile.vector(vectors, "time", path)
    if_wave = differential(vectors, "v(if_p)", "v(if_n)", path)
    rf_wave = differential(vectors, "v(rf_p)", "v(rf_n)", path)
    try:
        vif = tone.amplitude(time, if_wave, intermediate, start, period, periods)
        vrf = tone.amplitude(time, rf_wave, rf, start, period, periods)
    except tone.RecordError as error:
        raise tone.RecordError(f"{path}: {error}") from None
    if not vrf > 0:
        raise tone.RecordError(f"{path}: no RF tone at {rf:.6g} Hz on the pins")
    if not vif > 0:
        raise tone.RecordError(f"{path}: no IF tone at {intermediate:.6g} Hz on the output")
    return vif, vrf, vif / vrf


def gain_db(vectors, args, path):
    vif, vrf, gain = conversion(vectors, args.start, args.periods, args.period, args.rf, args.intermediate,
                                path)
    return 20 * math.log10(gain), vif, vrf


def add_tones(parser):
    parser.add_argument("--rf", type=float, default=cli.RF_HZ, help="RF tone in hertz (default 5.4e9)")
    parser.add_argument("--if", dest="intermediate", type=float, default=cli.IF_HZ,
                        help="IF tone in hertz (default 300e6)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.conversion", description=__doc__)
    parser.add_argument("raw")
    cli.add_window(parser, start=START, periods=PERIODS)
    add_tones(parser)
    args = parser.parse_args(argv)

    path = cli.locate(args.raw)
    vectors = rawfile.read(path)
    gain, vif, vrf = gain_db(vectors, args, path)
    worst = standby.stress(vectors, *tone.window(args.start, args.period, args.periods), path)
    cli.report({"gain_db": gain, "vif_mv": vif * 1e3, "vrf_mv": vrf * 1e3, **standby.stress_figures(worst)})


if __name__ == "__main__":
    cli.run(main)
