"""Standby supply current and the off-state levels, with the reference current off and on."""

import argparse
import sys

import numpy as np

from meas import cli, rawfile, tone
from meas.current import supply_current

LO_HZ = 5.1e9
# the deck runs the reference-on transient only below this lo source amplitude (V)
REFERENCE_ON_BELOW = 0.35

# node levels that show that nothing floats up with en low
GATES = ("v(xdut.lg_p)", "v(xdut.lg_n)")
RF_GATES = ("v(xdut.g_p)", "v(xdut.g_n)")
T_NODES = ("v(xdut.xcore.t_p)", "v(xdut.xcore.t_n)")

# gate, drain and source of the core's switches and transconductors; every bulk is on vss, the
# benches' ground
DEVICES = {
    "m1": ("v(xdut.g_p)", "v(xdut.xcore.t_p)", "v(xdut.s_p)"),
    "m2": ("v(xdut.g_n)", "v(xdut.xcore.t_n)", "v(xdut.s_n)"),
    "m3": ("v(xdut.lg_p)", "v(xdut.out_p)", "v(xdut.xcore.t_p)"),
    "m4": ("v(xdut.lg_n)", "v(xdut.out_n)", "v(xdut.xcore.t_p)"),
    "m5": ("v(xdut.lg_p)", "v(xdut.out_n)", "v(xdut.xcore.t_n)"),
    "m6": ("v(xdut.lg_n)", "v(xdut.out_p)", "v(xdut.xcore.t_n)"),
}
STRESS_NODES = tuple(sorted({name for terminals in DEVICES.values() for name in terminals}))


def extreme(vectors, names, start, period, periods, path, pick=max):
    """Highest (or, with pick=min, lowest) value of the named vectors over the window."""
    time = rawfile.vector(vectors, "time", path)
    begin, end = tone.window(start, period, periods)
    values = []
    for name in names:
        try:
            clipped = tone.clip(time, rawfile.vector(vectors, name, path), begin, end)[1]
        except tone.RecordError as error:
            raise tone.RecordError(f"{path}: {name}: {error}") from None
        values.append(float(np.max(clipped)) if pick is max else float(np.min(clipped)))
    return pick(values)


def stress(vectors, start, stop, path="record"):
    """Largest gate-drain, gate-source and gate-bulk voltage magnitude of DEVICES from start to stop, in V.

    The record's points are taken as joined by straight lines, so the largest magnitude lies on a point.
    """
    time = rawfile.vector(vectors, "time", path)
    levels = {}
    for name in STRESS_NODES:
        try:
            levels[name] = tone.clip(time, rawfile.vector(vectors, name, path), start, stop)[1]
        except tone.RecordError as error:
            raise tone.RecordError(f"{path}: {name}: {error}") from None
    worst = {"gate_drain": 0.0, "gate_source": 0.0, "gate_bulk": 0.0}
    for gate, drain, source in DEVICES.values():
        worst["gate_drain"] = max(worst["gate_drain"], float(np.max(np.abs(levels[gate] - levels[drain]))))
        worst["gate_source"] = max(worst["gate_source"], float(np.max(np.abs(levels[gate] - levels[source]))))
        worst["gate_bulk"] = max(worst["gate_bulk"], float(np.max(np.abs(levels[gate]))))
    return worst


def stress_figures(worst):
    """The stress as printed: the largest of the three and each of them."""
    return {
        "stress_v": max(worst.values()),
        "stress_gd_v": worst["gate_drain"],
        "stress_gs_v": worst["gate_source"],
        "stress_gb_v": worst["gate_bulk"],
    }


def enable_low(vectors, start, period, periods, path):
    """en must sit below a tenth of the supply over the whole window, or the record is no standby."""
    supply = extreme(vectors, ("v(vdd)",), start, period, periods, path)
    level = extreme(vectors, ("v(en)",), start, period, periods, path)
    if not level < 0.1 * supply:
        raise tone.RecordError(f"{path}: en reaches {level:.4g} V against vdd {supply:.4g} V, so it is not low")


def halves(vectors, start, period, periods, path="record"):
    """Mean supply current in A over the first and the second half of the window."""
    if periods % 2:
        raise tone.RecordError(f"the window must hold an even number of periods to be halved, got {periods}")
    half = periods // 2
    first = supply_current(vectors, start, half, period, path)
    second = supply_current(vectors, start + half * period, half, period, path)
    return first, second


def standby(vectors, start, period, periods, path="record"):
    """Mean supply current in A and the off-state levels in V over the window."""
    enable_low(vectors, start, period, periods, path)
    return {
        "current": supply_current(vectors, start, periods, period, path),
        "lo_gate": extreme(vectors, GATES, start, period, periods, path),
        "rf_gate": extreme(vectors, RF_GATES, start, period, periods, path),
        "vlo": extreme(vectors, ("v(xdut.xbias.vlo)",), start, period, periods, path),
        "t_node": extreme(vectors, T_NODES, start, period, periods, path),
        "vbld": extreme(vectors, ("v(xdut.vbld)",), start, period, periods, path, pick=min),
        "iref": extreme(vectors, ("v(iref)",), start, period, periods, path),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.standby", description=__doc__)
    parser.add_argument("off", help="raw file with the reference current off")
    parser.add_argument("on", help="raw file with the reference current left on")
    cli.add_window(parser, start=8e-9, periods=40, period=1 / LO_HZ)
    args = parser.parse_args(argv)

    off_path = cli.locate(args.off)
    off_vectors = rawfile.read(off_path)
    off = standby(off_vectors, args.start, args.period, args.periods, off_path)

    # at a raised lo the deck makes no reference-on record, and its figures are not printed
    lo_level = extreme(off_vectors, ("v(los_p)",), args.start, args.period, args.periods, off_path)
    if lo_level < REFERENCE_ON_BELOW:
        on_path = cli.locate(args.on)
        on = standby(rawfile.read(on_path), args.start, args.period, args.periods, on_path)
        reference_on = {"standby_ref_on_ua": on["current"] * 1e6, "iref_on_mv": on["iref"] * 1e3}
    else:
        print(f"lo source at {lo_level:.4g} V: the reference-on transient runs at the nominal lo only", file=sys.stderr)
        on, reference_on = off, {}

    # the current falls while the t nodes charge, so the window's mean bounds the settled current
    # only if the second half draws no more than the first
    first, second = halves(off_vectors, args.start, args.period, args.periods, off_path)
    worst = stress(off_vectors, *tone.window(args.start, args.period, args.periods), off_path)
    cli.report({
        "standby_ua": off["current"] * 1e6,
        "standby_first_half_ua": first * 1e6,
        "standby_second_half_ua": second * 1e6,
        "standby_drift_ratio": second / first,
        "lo_gate_max_mv": max(off["lo_gate"], on["lo_gate"]) * 1e3,
        "rf_gate_max_mv": max(off["rf_gate"], on["rf_gate"]) * 1e3,
        "vlo_max_mv": max(off["vlo"], on["vlo"]) * 1e3,
        "t_node_max_mv": max(off["t_node"], on["t_node"]) * 1e3,
        "vbld_min_v": min(off["vbld"], on["vbld"]),
        "iref_off_mv": off["iref"] * 1e3,
        **reference_on,
        **stress_figures(worst),
    })


if __name__ == "__main__":
    cli.run(main)
