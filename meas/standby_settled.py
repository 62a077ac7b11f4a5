"""Settled standby current from a long reference-off transient, beside the standby bench's short window.

    python3 -m meas.standby_settled config build/standby-settled/settled.toml
    python3 -m meas.standby_settled settle standby_settled.raw
    python3 -m meas.standby_settled notes build/standby-settled/run build/standby-settled/high_supply \
        notes/power-down.md --command "make standby-settled"
"""

import argparse
import datetime
import math
import re
import sys
from pathlib import Path

from meas import cli, rawfile, runs, tone
from meas.current import supply_current
from meas.standby import LO_HZ, enable_low

NAME = "standby-settled"
BENCH = "standby_settled"
DECK = "benches/standby_settled.sp"
POST = "python3 -m meas.standby_settled settle standby_settled.raw"
CI_BENCH = "standby"
CI_FIGURE = "standby_ua"

WINDOW_START = 20e-9
WINDOW_PERIODS = 510
TOLERANCE = 0.01

HEADING = "## Settled standby current"
ACCEPTED = re.compile(r"^Accepted timepoints\s*=\s*(\d+)")


# settling

def window_means(vectors, start, period, periods, path="record"):
    """Mean supply current in A over back-to-back windows of whole periods, from start to the record's end."""
    time = rawfile.vector(vectors, "time", path)
    span = tone.window(start, period, periods)[1] - start
    count = math.floor((time[-1] - start) / span * (1 + 1e-9))
    if count < 2:
        raise tone.RecordError(
            f"{path}: the record ends at {time[-1] * 1e9:.4g} ns, which leaves fewer than two windows of "
            f"{span * 1e9:.4g} ns from {start * 1e9:.4g} ns")
    return [supply_current(vectors, start + index * span, periods, period, path) for index in range(count)]


def settled(means, tolerance=TOLERANCE, path="record"):
    """The last window's mean and its change from the one before, or an error if it moved by more than tolerance."""
    if len(means) < 2:
        raise tone.RecordError(f"{path}: {len(means)} window, two are needed to judge settling")
    change = means[-1] / means[-2] - 1
    if not abs(change) <= tolerance:
        raise tone.RecordError(
            f"{path}: not settled, the last window's mean is {change:+.2%} from the one before "
            f"(within {tolerance:.2%} is asked)")
    return means[-1], change


def settle_figures(vectors, start, period, periods, tolerance, path="record"):
    span = periods * period
    means = window_means(vectors, start, period, periods, path)
    enable_low(vectors, start, period, periods * len(means), path)
    current, change = settled(means, tolerance, path)
    return {
        "settled_ua": current * 1e6,
        "settled_change_pct": change * 100,
        "settled_window_ns": span * 1e9,
        "settled_end_ns": (start + len(means) * span) * 1e9,
    }


# generated configuration

def conditions(config, limits):
    """(corner, at) of every run that a row on the standby bench's current asks for, in corner order.

    Rows on the bench's other figures (the device stress at a raised LO) bound no current, so they
    ask for no settled record.
    """
    corner_names = [entry["name"] for entry in limits.get("corner", [])]
    found = []
    for row in config.get("spec", []) + limits.get("spec", []):
        if runs.bench_of(row) != CI_BENCH or row["figure"] != f"{CI_BENCH}.{CI_FIGURE}":
            continue
        at = row.get("at", {})
        if any(isinstance(value, list) for value in at.values()):
            raise runs.RunError(f"row {row['name']!r}: an 'at' of several values is not handled")
        for corner in row.get("corners", corner_names):
            if (corner, at) not in found:
                found.append((corner, dict(at)))
    if not found:
        raise runs.RunError(f"{runs.CONFIG}: no row on the {CI_BENCH} bench")
    return sorted(found, key=lambda item: (corner_names.index(item[0]), sorted(item[1].items())))


def folder_name(corner, at):
    """signoff's run folder name for a corner and its 'at' values."""
    return corner + "".join(f"_{key}_{value:g}" if isinstance(value, float) else f"_{key}_{value}"
                            for key, value in at.items())


def condition_words(corner, at):
    extras = [f"{value:g} V" if key == "vdd" else f"{key} {value}" for key, value in at.items()]
    return corner + (" at " + ", ".join(extras) if extras else "")


def build(config, limits):
    """Both benches at every corner. The rows bound nothing and name no 'at', so that signoff sim runs
    the corners as asked, and a supply other than the corner's is given to it with --at."""
    data = {"name": NAME, **runs.settings(config, limits)}
    if not runs.drawn(data, "core"):
        raise runs.RunError(f"{runs.CONFIG}: the core has no layout, so it would not be extracted")
    data["bench"] = runs.benches(config, limits, [CI_BENCH]) + [{"name": BENCH, "deck": DECK, "post": POST}]
    data["corner"] = [dict(entry) for entry in limits.get("corner", [])]
    data["spec"] = [
        {"name": "standby_short_window", "figure": f"{CI_BENCH}.{CI_FIGURE}", "unit": "uA", "stretch": True,
         "about": "Standby supply current over the standby bench's window, reference off (record)"},
        {"name": "standby_settled", "figure": f"{BENCH}.settled_ua", "unit": "uA", "stretch": True,
         "about": "Settled standby supply current, reference off (record)"},
    ]
    return data


def write_config(output):
    config, limits = runs.project()
    header = [
        f"generated by meas/standby_settled.py from {runs.CONFIG} and {runs.LIMITS}; do not edit",
        "the standby bench as CI runs it and a long reference-off transient, run outside CI by make standby-settled",
    ]
    runs.write_config(output, build(config, limits), header)


# notes

def accepted_points(folder):
    """The last 'Accepted timepoints' count of a run log, or None."""
    path = Path(folder) / "run.log"
    if not path.is_file():
        return None
    counts = [int(match.group(1)) for match in map(ACCEPTED.match, path.read_text(errors="replace").splitlines())
              if match]
    return counts[-1] if counts else None


def find_run(run_folders, bench, name):
    """The run folder of a bench at a condition in the first signoff run folder that holds it, or None."""
    for run_folder in run_folders:
        folder = Path(run_folder) / "spec" / bench / name
        if folder.is_dir():
            return folder
    return None


def collect(run_folders, wanted):
    """{(corner, folder): figures} of both benches at every condition, and a line for each gap."""
    results, failures = {}, []
    for corner, at in wanted:
        name = folder_name(corner, at)
        where = condition_words(corner, at)
        figures = {}
        for bench, needed in ((CI_BENCH, [CI_FIGURE]), (BENCH, ["settled_ua", "settled_change_pct",
                                                                "settled_window_ns", "settled_end_ns"])):
            folder = find_run(run_folders, bench, name)
            if folder is None:
                failures.append(f"{where}: the {bench} bench was not run (no folder spec/{bench}/{name})")
                continue
            printed = runs.printed(folder)
            missing = [figure for figure in needed if figure not in printed or not math.isfinite(printed[figure])]
            if missing:
                failures.append(f"{where}: the {bench} bench printed no {', '.join(missing)} (see {folder})")
                continue
            figures.update({figure: printed[figure] for figure in needed})
            figures[f"{bench}_points"] = accepted_points(folder)
        if CI_FIGURE in figures and "settled_ua" in figures and not figures["settled_ua"] > 0:
            failures.append(f"{where}: the settled current is not positive")
        results[corner, name] = figures
    return results, failures


def points_text(value):
    return "not logged" if value is None else f"{value:,}"


def section_text(wanted, results, command, date, run_folders):
    windows = sorted({figures["settled_window_ns"] for figures in results.values()})
    ends = sorted({figures["settled_end_ns"] for figures in results.values()})
    lines = [
        HEADING,
        "",
        f"This section is written by `{command}` (meas/standby_settled.py) from the run folders "
        f"{' and '.join(str(folder) for folder in run_folders)}, last on {date}. The rest of the note is written "
        "by hand.",
        "",
        f"Every figure is from the extracted core. The standby bench ran as CI runs it, and "
        f"{DECK} ran a single reference-off transient from the same operating point, with the same "
        f"supply filter and LO. Its mean current was taken over back-to-back windows of "
        f"{'/'.join(f'{value:.4g}' for value in windows)} ns from {WINDOW_START * 1e9:g} ns, and the "
        f"settled figure is the last window's mean, ending at {'/'.join(f'{value:.4g}' for value in ends)} ns. "
        f"A run counts as settled when that mean lies within {TOLERANCE:.0%} of the window before it, "
        "and otherwise it prints no figure. The overstatement is the bench's standby_ua over the settled "
        "current, less one.",
        "",
        "| Condition | standby_ua, bench (uA) | Settled (uA) | Overstatement (%) | Last window against the one "
        "before (%) | Time points, long run |",
        "|---|---|---|---|---|---|",
    ]
    for corner, at in wanted:
        figures = results[corner, folder_name(corner, at)]
        over = (figures[CI_FIGURE] / figures["settled_ua"] - 1) * 100
        lines.append(f"| {condition_words(corner, at)} | {figures[CI_FIGURE]:.5g} | {figures['settled_ua']:.5g} | "
                     f"{over:+.2f} | {figures['settled_change_pct']:+.4f} | "
                     f"{points_text(figures.get(f'{BENCH}_points'))} |")
    return "\n".join(lines) + "\n"


def replace_section(text, section):
    """The note with its generated section replaced, or appended when the note has none."""
    lines = text.splitlines(keepends=True)
    starts = [index for index, line in enumerate(lines) if line.rstrip("\n") == HEADING]
    if len(starts) > 1:
        raise runs.RunError(f"the note holds {len(starts)} sections headed {HEADING!r}")
    if not starts:
        return text.rstrip("\n") + "\n\n" + section
    start = starts[0]
    end = next((index for index in range(start + 1, len(lines)) if lines[index].startswith("## ")), len(lines))
    tail = "".join(lines[end:])
    return "".join(lines[:start]) + section + ("\n" + tail if tail else "")


def write_notes(run_folders, output, command, date=None):
    """Write the section into the note and return nothing, or return the gaps and leave the note alone."""
    config, limits = runs.project()
    wanted = conditions(config, limits)
    results, failures = collect(run_folders, wanted)
    if failures:
        return failures
    output = Path(output)
    try:
        text = output.read_text()
    except OSError as error:
        raise runs.RunError(f"{output}: cannot read ({error.strerror})") from None
    date = date or datetime.date.today().isoformat()
    output.write_text(replace_section(text, section_text(wanted, results, command, date, run_folders)))
    return []


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.standby_settled", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)

    config = commands.add_parser("config", help="write the configuration of both benches")
    config.add_argument("output")

    settle = commands.add_parser("settle", help="the settled current of a long reference-off record")
    settle.add_argument("raw")
    cli.add_window(settle, start=WINDOW_START, periods=WINDOW_PERIODS, period=1 / LO_HZ)
    settle.add_argument("--tolerance", type=float, default=TOLERANCE,
                        help=f"largest change of the last window from the one before (default {TOLERANCE:g})")

    notes = commands.add_parser("notes", help="write the settled section into the note from a signoff run folder")
    notes.add_argument("runs", nargs="+", help="the run folders given to signoff sim --out")
    notes.add_argument("output")
    notes.add_argument("--command", dest="made_by", required=True, help="the command that made the run")
    args = parser.parse_args(argv)

    if args.command == "config":
        write_config(args.output)
    elif args.command == "settle":
        path = cli.locate(args.raw)
        cli.report(settle_figures(rawfile.read(path), args.start, args.period, args.periods, args.tolerance, path))
    else:
        failures = write_notes(args.runs, args.output, args.made_by)
        if failures:
            print("meas.standby_settled: the note was left as it was: " + "; ".join(failures), file=sys.stderr)
            sys.exit(1)


if __name__ == "__main__":
    cli.run(main)
