"""Input match record: differential S11 at 5.4 GHz, its minimum and the input impedance at every corner.

    python3 -m meas.match notes build/match notes/match.md --command "make match"
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from meas import cli, runs, sparam

BENCH = "sparam"
TOUCHSTONE = "sparam.s2p"
CORNERS = ("typ", "slow_hot", "slow_cold", "fast_cold", "fast_hot")
FREQ_HZ = 5.4e9
# differential reference of the mixed-mode Sdd11, two 50 ohm ports
DIFFERENTIAL_OHM = 2 * sparam.REFERENCE_OHM
# points a sweep step between neighbours, when the minimum is searched on the quadratic
SEARCH_POINTS = 2001

LG_LINE = re.compile(r"^xlg_p\s+\S+\s+\S+\s+inductor\s+.*\bind=(\S+)", re.IGNORECASE | re.MULTILINE)


class MatchError(ValueError):
    """A sweep or run folder that cannot give the match figures."""


def impedance(sdd11):
    """Differential input impedance from Sdd11 against 100 ohm."""
    if sdd11 == 1:
        raise MatchError("Sdd11 is exactly 1, an open input")
    return DIFFERENTIAL_OHM * (1 + sdd11) / (1 - sdd11)


def minimum(frequencies, curve):
    """Frequency and complex value of the least |Sdd11|, between the sweep's points.

    A quadratic in f through the least point and its two neighbours gives the curve between
    them; for a locus that is straight near the match, |S|^2 is then exact.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    curve = np.asarray(curve, dtype=complex)
    if len(frequencies) < 3 or frequencies.shape != curve.shape:
        raise MatchError(f"{len(frequencies)} points, the minimum needs at least 3")
    if np.any(np.diff(frequencies) <= 0):
        raise MatchError("frequencies do not rise")
    if not np.all(np.isfinite(curve)):
        raise MatchError("Sdd11 holds values that are not finite")

    least = int(np.argmin(np.abs(curve)))
    if least in (0, len(curve) - 1):
        raise MatchError(f"the least |Sdd11| lies at the sweep's edge ({frequencies[least]:.6g} Hz), "
                         "so its minimum may lie outside the sweep")
    f3 = frequencies[least - 1:least + 2]
    s3 = curve[least - 1:least + 2]
    grid = np.linspace(f3[0], f3[2], SEARCH_POINTS)
    values = np.zeros_like(grid, dtype=complex)
    for index in range(3):
        others = [f3[other] for other in range(3) if other != index]
        values += s3[index] * (grid - others[0]) * (grid - others[1]) / \
            ((f3[index] - others[0]) * (f3[index] - others[1]))
    best = int(np.argmin(np.abs(values)))
    return float(grid[best]), complex(values[best])


def db(value):
    magnitude = abs(value)
    if magnitude == 0:
        raise MatchError("Sdd11 is exactly zero")
    return 20 * math.log10(magnitude)


def figures(path, freq=FREQ_HZ):
    network = sparam.load(path)
    at_freq = sparam.sdd11(network, freq, 0, 1, path)
    min_freq, min_value = minimum(network.f, sparam.sdd11_curve(network, 0, 1, path))
    zin = impedance(at_freq)
    return {
        "sdd11_db": db(at_freq),
        "min_freq_ghz": min_freq / 1e9,
        "min_sdd11_db": db(min_value),
        "zin_real_ohm": zin.real,
        "zin_imag_ohm": zin.imag,
    }


def view(run_folder, corners=CORNERS):
    """'schematic' or 'extracted': the core netlist that signoff served to the runs."""
    kinds = set()
    for corner in corners:
        path = Path(run_folder) / "spec" / BENCH / corner / "cells.spice"
        if not path.is_file():
            continue
        text = path.read_text(errors="replace")
        if "* core, extracted by" in text:
            kinds.add("extracted")
        elif re.search(r"^\* core$", text, re.MULTILINE):
            kinds.add("schematic")
        else:
            raise MatchError(f"{path}: holds no core")
    if len(kinds) != 1:
        found = ", ".join(sorted(kinds)) or "no runs"
        raise MatchError(f"{run_folder}: cannot tell one view of the core ({found})")
    return kinds.pop()


def gate_inductance(top_text):
    values = LG_LINE.findall(top_text)
    if not values:
        raise MatchError("no xlg_p with ind= in the top level")
    return henries(values[0])


def henries(value):
    """A SPICE inductance (3.35n) in words (3.35 nH)."""
    units = {"p": "pH", "n": "nH", "u": "uH"}
    if value[-1:].lower() in units:
        return f"{value[:-1]} {units[value[-1].lower()]}"
    return f"{value} H"


def collect(run_folder, corners=CORNERS):
    results, failures = {}, []
    for corner in corners:
        path = Path(run_folder) / "spec" / BENCH / corner / TOUCHSTONE
        if not path.is_file():
            failures.append(f"{corner}: no {TOUCHSTONE} (not run or failed)")
            continue
        try:
            results[corner] = figures(path)
        except (MatchError, sparam.SParamError) as error:
            failures.append(f"{corner}: {error}")
    return results, failures


def notes_text(results, failures, view_name, lg, command, date):
    from meas.supply_wiring import source_state

    cells_state = source_state()
    lines = [
        "# Input match",
        "",
        "The input match is read from the sparam bench (benches/sparam.sp): a .sp sweep from 4.5 to "
        "6.5 GHz in 50 MHz steps with the LO at rest, 50 ohm a port, so that the differential S11 is "
        "against 100 ohm. meas/match.py takes the mixed-mode Sdd11 from the .s2p, reads it at 5.4 GHz "
        "(linear between the two nearest points), and finds its minimum on a quadratic through the "
        "least point and its two neighbours. The differential input impedance is "
        "100 (1 + Sdd11) / (1 - Sdd11) at 5.4 GHz.",
        "",
        f"The gate inductor Lg is {lg} a side (cells/thetamix.spice). The core was simulated from its "
        f"{view_name} netlist" + (" (signoff sim --schematic)" if view_name == "schematic" else
                                  ", with the bias network, the IF buffer and the inductors schematic") +
        f". The run was made by `{command}` on {date}. {cells_state}",
        "",
    ]
    if failures:
        lines += ["## Failures", ""] + [f"- {line}" for line in failures] + [""]
    lines += [
        "## Results",
        "",
        "| Corner | Sdd11 at 5.4 GHz (dB) | Minimum at (GHz) | Sdd11 at the minimum (dB) | "
        "Zin at 5.4 GHz (ohm) |",
        "|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        found = results.get(corner)
        if found is None:
            lines.append(f"| {corner} | missing | missing | missing | missing |")
            continue
        sign = "+" if found["zin_imag_ohm"] >= 0 else "-"
        lines.append(f"| {corner} | {found['sdd11_db']:.2f} | {found['min_freq_ghz']:.3f} | "
                     f"{found['min_sdd11_db']:.2f} | {found['zin_real_ohm']:.1f} {sign} "
                     f"j{abs(found['zin_imag_ohm']):.1f} |")
    return "\n".join(lines) + "\n"


def write_notes(run_folder, output, command, top="cells/thetamix.spice"):
    run_folder = Path(run_folder)
    results, failures = collect(run_folder)
    try:
        view_name = view(run_folder)
    except MatchError as error:
        failures.append(str(error))
        view_name = "unknown"
    try:
        date = runs.run_date(run_folder / "spec")
    except runs.RunError as error:
        failures.append(str(error))
        date = "an unknown date"
    text = notes_text(results, failures, view_name, gate_inductance(Path(top).read_text()), command, date)
    Path(output).write_text(text)
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.match", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("read", help="the match figures of one Touchstone file")
    one.add_argument("touchstone")
    notes = commands.add_parser("notes", help="write the notes from a signoff run folder")
    notes.add_argument("run")
    notes.add_argument("output")
    notes.add_argument("--command", dest="made_by", required=True)
    notes.add_argument("--top", default="cells/thetamix.spice")
    args = parser.parse_args(argv)

    if args.command == "read":
        cli.report(figures(cli.locate(args.touchstone)))
        return
    failures = write_notes(args.run, args.output, args.made_by, args.top)
    if failures:
        print("meas.match: failed: " + "; ".join(failures), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    cli.run(main)
