"""Differential input match from a Touchstone file."""

import argparse
import math

import numpy as np

from meas import cli

# per side, so that the differential reference is 100 ohm
REFERENCE_OHM = 50.0


class SParamError(ValueError):
    """A Touchstone file that cannot give the figure asked for."""


def load(path):
    import skrf

    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise SParamError(f"{path}: cannot read as Touchstone ({error})") from None
    if len(network.f) == 0:
        raise SParamError(f"{path}: no frequency points")
    if not np.allclose(network.z0, REFERENCE_OHM):
        network.renormalize(REFERENCE_OHM)
    return network


def interpolate(frequencies, matrices, freq, source="network"):
    """Complex S matrix at freq, linear between the two nearest points."""
    frequencies = np.asarray(frequencies, dtype=float)
    if np.any(np.diff(frequencies) <= 0):
        raise SParamError(f"{source}: frequencies do not rise")
    if not frequencies[0] <= freq <= frequencies[-1]:
        raise SParamError(
            f"{source}: {freq:.6g} Hz is outside the file's range "
            f"{frequencies[0]:.6g} to {frequencies[-1]:.6g} Hz")
    upper = int(np.searchsorted(frequencies, freq))
    if frequencies[upper] == freq:
        return matrices[upper]
    lower = upper - 1
    share = (freq - frequencies[lower]) / (frequencies[upper] - frequencies[lower])
    return (1 - share) * matrices[lower] + share * matrices[upper]


def differential(s, positive, negative, ports, source="network"):
    """Sdd11 of the pair (positive, negative), 0-based, from one S matrix or a stack of them."""
    for port in (positive, negative):
        if not 0 <= port < ports:
            raise SParamError(f"{source}: port {port} asked for, the file has {ports} ports")
    if positive == negative:
        raise SParamError(f"{source}: the pair names port {positive} twice")
    p, n = positive, negative
    return (s[..., p, p] - s[..., p, n] - s[..., n, p] + s[..., n, n]) / 2


def sdd11(network, freq, positive, negative, source="network"):
    """Complex Sdd11 of the pair (positive, negative) at freq, 0-based port indices."""
    s = interpolate(network.f, network.s, freq, source)
    return differential(s, positive, negative, network.s.shape[1], source)


def sdd11_curve(network, positive=0, negative=1, source="network"):
    """Complex Sdd11 of the pair at every frequency of the network."""
    return differential(network.s, positive, negative, network.s.shape[1], source)


def sdd11_db(path, freq, positive=0, negative=1):
    value = abs(sdd11(load(path), freq, positive, negative, path))
    if value == 0:
        raise SParamError(f"{path}: Sdd11 is exactly zero at {freq:.6g} Hz")
    return 20 * math.log10(value)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.sparam", description=__doc__)
    parser.add_argument("touchstone")
    parser.add_argument("--freq", type=float, default=5.4e9, help="hertz (default 5.4e9)")
    parser.add_argument("--ports", type=int, nargs=2, default=(0, 1), metavar=("POS", "NEG"),
                        help="0-based ports of the pair (default 0 1)")
    args = parser.parse_args(argv)

    path = cli.locate(args.touchstone)
    cli.report({"sdd11_db": sdd11_db(path, args.freq, *args.ports)})


if __name__ == "__main__":
    cli.run(main)
