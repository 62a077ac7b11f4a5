"""Wake time: from en's rising edge until every later IF period lies within a band of the settled amplitude."""

import argparse
import math

import numpy as np

from meas import cli, rawfile, tone

# samples a period on the grid that each period's tone is fitted on
GRID = 256


def rising_edge(time, enable, supply, path="record"):
    """First time en rises through half the supply, after starting below it."""
    level = 0.5 * supply
    if not enable[0] < level:
        raise tone.RecordError(f"{path}: en starts at {enable[0]:.4g} V, not below half the supply")
    above = np.nonzero(enable >= level)[0]
    if len(above) == 0:
        raise tone.RecordError(f"{path}: en never rises through {level:.4g} V")
    k = above[0]
    return time[k - 1] + (level - enable[k - 1]) * (time[k] - time[k - 1]) / (enable[k] - enable[k - 1])


def period_amplitude(time, values, start, period, freq):
    """Peak amplitude of the tone at freq over one whole period, with a straight line fitted beside it.

    The line takes up a level that drifts while the bias settles, which would otherwise read as
    part of the tone.
    """
    begin, end = tone.window(start, period, 1)
    clipped_time, clipped_values = tone.clip(time, values, begin, end)
    grid = begin + (np.arange(GRID) + 0.5) * period / GRID
    samples = np.interp(grid, clipped_time, clipped_values)
    phase = 2 * math.pi * freq * (grid - begin)
    basis = np.column_stack((np.ones(GRID), (grid - begin) / period - 0.5, np.cos(phase), np.sin(phase)))
    coefficients = np.linalg.lstsq(basis, samples, rcond=None)[0]
    return math.hypot(coefficients[2], coefficients[3])


def wake_time(time, values, edge, freq=cli.IF_HZ, tolerance_db=0.5, settled_periods=10, after=100e-9,
              path="record"):
    """Seconds from the edge until every later period lies within tolerance_db of the settled amplitude.

    The settled amplitude is the mean of the last settled_periods whole periods. The record must
    hold a whole period before the edge that lies outside the band (the IP was off), and at least
    after seconds beyond the point found.
    """
    time = np.asarray(time, dtype=float)
    period = 1 / freq
    if time[0] > edge - period:
        raise tone.RecordError(f"{path}: the record holds no whole period before en's edge")
    count = int(math.floor((time[-1] - edge) / period * (1 + 1e-9)))
    if count < settled_periods:
        raise tone.RecordError(
            f"{path}: {count} whole periods after en's edge, fewer than the {settled_periods} that set the level")

    amplitudes = np.array([period_amplitude(time, values, edge + k * period, period, freq) for k in range(count)])
    settled = float(np.mean(amplitudes[-settled_periods:]))
    if not settled > 0:
        raise tone.RecordError(f"{path}: no tone at {freq:.6g} Hz at the end of the record")

    before = period_amplitude(time, values, edge - period, period, freq)
    if before > 0 and abs(20 * math.log10(before / settled)) <= tolerance_db:
        raise tone.RecordError(
            f"{path}: the IF before en's edge ({before * 1e3:.4g} mV) already lies within "
            f"{tolerance_db} dB of the settled {settled * 1e3:.4g} mV, so nothing woke")

    with np.errstate(divide="ignore"):
        deviation = np.abs(20 * np.log10(amplitudes / settled))
    outside = np.nonzero(~(deviation <= tolerance_db))[0]
    wake = 0.0 if len(outside) == 0 else (outside[-1] + 1) * period

    left = time[-1] - (edge + wake)
    if left < after * (1 - 1e-9):
        raise tone.RecordError(
            f"{path}: the IF stays within {tolerance_db} dB only from {wake * 1e9:.4g} ns after en's edge, "
            f"which leaves {left * 1e9:.4g} ns of record, less than the {after * 1e9:.4g} ns needed")
    return wake, settled, before


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.wake", description=__doc__)
    parser.add_argument("raw")
    parser.add_argument("--tolerance-db", type=float, default=0.5,
                        help="band about the settled amplitude in dB (default 0.5)")
    parser.add_argument("--settled-periods", type=int, default=10,
                        help="last whole IF periods that set the settled amplitude (default 10)")
    parser.add_argument("--after", type=float, default=100e-9,
                        help="least record after the settling point in seconds (default 100e-9)")
    args = parser.parse_args(argv)

    path = cli.locate(args.raw)
    vectors = rawfile.read(path)
    time = rawfile.vector(vectors, "time", path)
    supply = float(np.max(rawfile.vector(vectors, "v(vdd)", path)))
    edge = rising_edge(time, rawfile.vector(vectors, "v(en)", path), supply, path)
    output = rawfile.vector(vectors, "v(if_p)", path) - rawfile.vector(vectors, "v(if_n)", path)
    wake, settled, before = wake_time(time, output, edge, cli.IF_HZ, args.tolerance_db, args.settled_periods,
                                      args.after, path)
    cli.report({"wake_ns": wake * 1e9, "settled_if_mv": settled * 1e3, "off_if_mv": before * 1e3})


if __name__ == "__main__":
    cli.run(main)
