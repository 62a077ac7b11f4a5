"""CI's simulation cost: accepted transient time points from the ngspice logs of CI's runs.

    python3 -m meas.cost build/signoff/core build/signoff/thetamix build/current_density/run --notes notes/ci-cost.md

Every transient must be followed by a reading of `rusage accept`. A deck run's log sits beside
its deck (run.sp and run.log from signoff, DECK.sp and DECK.log from a command bench). The decks
of the Verilog-A model alone are left out by name.
"""

import argparse
import datetime
import json
import os
import platform
import re
from dataclasses import dataclass, field
from pathlib import Path

from meas import cli

BUDGET = 1_300_000
MODEL_DECKS = ("model_conversion.sp", "model_twotone.sp")

LOADED = re.compile(r"^(Circuit: |Reset re-loads circuit)")
TRANSIENT = re.compile(r"^(Initial Transient Solution|Operating point simulation skipped by 'uic')")
READING = re.compile(r"^Accepted timepoints\s*=\s*(.*)$")
# lines that only ngspice writes; a log holding one and no deck beside it is a run of unknown kind
NGSPICE_MARK = re.compile(r"^(Circuit: |No\. of Data Rows|Initial Transient Solution|Accepted timepoints|"
                          r"Reset re-loads circuit|Note: No compatibility mode selected)", re.MULTILINE)
DECK_TRANSIENT = re.compile(r"^\s*\.?tran\s", re.IGNORECASE | re.MULTILINE)
DECK_INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE | re.MULTILINE)
EXTRACTED = re.compile(r"^\*\s*(\S+), extracted by", re.MULTILINE)
TIMES_LINE = re.compile(r"^(\d+)m(\d+(?:\.\d*)?)s\s+(\d+)m(\d+(?:\.\d*)?)s$")


class CostError(ValueError):
    """A folder, log or file from which the cost cannot be counted."""


@dataclass
class Run:
    log: Path
    fault: str
    bench: str
    deck: str
    name: str
    points: int
    transients: int
    netlist: str


@dataclass
class Scan:
    folder: Path
    runs: list = field(default_factory=list)
    model_runs: list = field(default_factory=list)
    faults: list = field(default_factory=list)
    other_logs: int = 0
    config: str = ""


def accepted_points(text, source):
    """(points, transients) of one ngspice log, from its 'Accepted timepoints' readings.

    A reading counts from the circuit's load or its last reset, so each transient adds the rise
    since the reading before it.
    """
    points = transients = since = 0
    open_line = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if LOADED.match(line):
            if open_line:
                raise CostError(f"{source}:{open_line}: transient with no 'Accepted timepoints' reading "
                                f"before the circuit is loaded again at line {number}")
            since = 0
        elif TRANSIENT.match(line):
            if open_line:
                raise CostError(f"{source}:{open_line}: transient with no 'Accepted timepoints' reading "
                                f"before the next transient at line {number}")
            open_line = number
            transients += 1
        elif match := READING.match(line):
            try:
                value = int(match.group(1))
            except ValueError:
                raise CostError(f"{source}:{number}: unreadable count {match.group(1)!r}") from None
            if value < since:
                raise CostError(f"{source}:{number}: count falls from {since} to {value} with no reset")
            if value > since and not open_line:
                raise CostError(f"{source}:{number}: count rises from {since} to {value} with no transient "
                                "before it")
            points += value - since
            since = value
            open_line = None
    if open_line:
        raise CostError(f"{source}:{open_line}: transient with no 'Accepted timepoints' reading after it")
    return points, transients


def netlist_kind(folder):
    """'extracted core' (or the cells extracted), 'schematic', from the run's cells.spice."""
    path = folder / "cells.spice"
    if not path.is_file():
        return "not recorded"
    extracted = EXTRACTED.findall(path.read_text(errors="replace"))
    return "extracted " + ", ".join(sorted(set(extracted))) if extracted else "schematic"


def includes_cells(deck_text):
    for name in DECK_INCLUDE.findall(deck_text):
        path = Path(name.strip("'\""))
        if path.name == "cells.spice" or path.parent.name == "cells":
            return True
    return False


def place(relative, deck):
    """(fault, bench, run) of a log from its path under the scanned folder."""
    parts = relative.parts[:-1]
    fault = ""
    if len(parts) >= 2 and parts[0] == "faults":
        fault, parts = parts[1], parts[2:]
    if "spec" in parts:
        index = len(parts) - 1 - parts[::-1].index("spec")
        rest = parts[index + 1:]
        if len(rest) == 2:
            return fault, rest[0], rest[1]
    return fault, Path(deck).stem, "/".join(parts) or "."


def scan(folder, model_decks=MODEL_DECKS):
    folder = Path(folder)
    if not folder.is_dir():
        raise CostError(f"{folder}: no such folder")
    result = Scan(folder)
    report = folder / "report.json"
    if report.is_file():
        try:
            data = json.loads(report.read_text())
            result.config = f"signoff run of {data['name']}, {data['verdict']}"
        except (ValueError, KeyError, TypeError):
            raise CostError(f"{report}: unreadable") from None
    elif (folder / "spec" / "values.csv").is_file():
        result.config = "signoff sim, no verdict"
    faults = folder / "faults"
    if faults.is_dir():
        result.faults = sorted(path.name for path in faults.iterdir() if path.is_dir())

    for deck in sorted(folder.rglob("*.sp")):
        if not deck.with_suffix(".log").is_file():
            raise CostError(f"{deck}: deck with no log beside it")

    for log in sorted(folder.rglob("*.log")):
        if not log.is_file():
            continue
        text = log.read_text(errors="replace")
        deck = log.with_suffix(".sp")
        if not deck.is_file():
            if NGSPICE_MARK.search(text):
                raise CostError(f"{log}: ngspice log with no deck beside it, so its kind is unknown")
            result.other_logs += 1
            continue
        deck_text = deck.read_text(errors="replace")
        fault, bench, name = place(log.relative_to(folder), deck.name)
        if deck.name in model_decks:
            if includes_cells(deck_text):
                raise CostError(f"{deck}: listed as a deck of the model alone, yet it includes a cells netlist")
            result.model_runs.append(Run(log, fault, bench, deck.name, name, 0, 0, "model"))
            continue
        points, transients = accepted_points(text, log)
        if DECK_TRANSIENT.search(deck_text) and not transients:
            raise CostError(f"{log}: {deck.name} holds a transient and the log shows none")
        result.runs.append(Run(log, fault, bench, deck.name, name, points, transients, netlist_kind(log.parent)))

    for spec in sorted(path for path in folder.rglob("spec") if path.is_dir()):
        for run in sorted(path for path in spec.glob("*/*") if path.is_dir()):
            if not any(run.glob("*.sp")):
                raise CostError(f"{run}: run folder with no deck run in it")

    if not result.runs and not result.model_runs:
        raise CostError(f"{folder}: no simulation log")
    return result


def parse_times(path):
    """{'shell': (user, system), 'children': (user, system)} in seconds, from bash's `times`."""
    path = Path(path)
    if not path.is_file():
        raise CostError(f"{path}: no such file (bash's `times`, written by .ci/run)")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2:
        raise CostError(f"{path}: {len(lines)} lines, two expected (shell, then children)")
    result = {}
    for key, line in zip(("shell", "children"), lines):
        match = TIMES_LINE.match(line)
        if not match:
            raise CostError(f"{path}: unreadable line {line!r}")
        minutes_user, seconds_user, minutes_system, seconds_system = match.groups()
        result[key] = (60 * int(minutes_user) + float(seconds_user), 60 * int(minutes_system) + float(seconds_system))
    return result


def rows(runs):
    """(fault, bench, deck, netlists, counts) for each group of runs, in path order."""
    groups = {}
    for run in runs:
        key = (run.fault, run.bench, run.deck)
        groups.setdefault(key, []).append(run)
    return [(*key, ", ".join(sorted({run.netlist for run in members})), [run.points for run in members])
            for key, members in groups.items()]


def number(value):
    return f"{value:,}"


def machine():
    cpu = ""
    try:
        for line in Path("/proc/cpuinfo").read_text().splitlines():
            if line.startswith("model name"):
                cpu = line.partition(":")[2].strip()
                break
    except OSError:
        pass
    cores = len(os.sched_getaffinity(0))
    return f"{platform.node()} ({cpu + ', ' if cpu else ''}nproc {cores})"


def spread(counts):
    mean = sum(counts) / len(counts)
    return number(min(counts)), number(round(mean)), number(max(counts)), number(sum(counts))


def notes(scans, total, budget, times, command, times_path, today=None, host=None):
    today = today or datetime.date.today().isoformat()
    host = host or machine()
    folders = ", ".join(str(item.folder) for item in scans)
    lines = [
        "# CI simulation cost",
        "",
        f"Written by `{command}` from {folders} on {today} on {host}.",
        "",
        "The count is every accepted transient time point from t = 0, read from the `rusage accept` line that "
        "follows each transient in the ngspice logs of these folders. The decks of the Verilog-A model alone "
        f"({', '.join(MODEL_DECKS)}) are left out. Every row names the netlist its runs were given, from the "
        "run's cells.spice.",
        "",
        "## Total",
        "",
        "| Folder | Written by | Deck runs | Time points |",
        "|---|---|---|---|",
    ]
    for item in scans:
        lines.append(f"| {item.folder} | {item.config or 'no report.json'} | {len(item.runs)} | "
                     f"{number(sum(run.points for run in item.runs))} |")
    verdict = "within" if total <= budget else "over"
    lines += [f"| all | | {sum(len(item.runs) for item in scans)} | {number(total)} |", "",
              f"The job's total of {number(total)} time points is {100 * total / budget:.1f}% of the budget of "
              f"{number(budget)}, so it is {verdict} the budget.", ""]

    shell, children = times["shell"], times["children"]
    processor = sum(shell) + sum(children)
    lines += ["## Processor time", "",
              f"The processor time is that of the whole CI job, from bash's `times` in {times_path}.", "",
              "| Part | User (s) | System (s) |", "|---|---|---|",
              f"| the job's shell | {shell[0]:.1f} | {shell[1]:.1f} |",
              f"| its children | {children[0]:.1f} | {children[1]:.1f} |", "",
              f"In all {processor / 60:.1f} processor-minutes. They include setup, tests, layout, DRC, LVS, "
              "extraction and the runs of the model alone"
              + (f", so the {processor / 60 / (total / 1e6):.0f} processor-minutes a million time points that they "
                 "give is an upper bound." if total else "."), ""]

    for item in scans:
        lines += [f"## {item.folder}", "",
                  "| Fault | Bench | Deck | Netlist | Runs | Least | Mean | Most | In all | Share |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        grouped = rows(item.runs)
        seen_faults = {row[0] for row in grouped}
        for fault, bench, deck, netlists, counts in sorted(grouped, key=lambda row: (row[0] != "", row[0])):
            least, mean, most, whole = spread(counts)
            share = 100 * sum(counts) / total if total else 0
            lines.append(f"| {fault} | {bench} | {deck} | {netlists} | {len(counts)} | {least} | {mean} | "
                         f"{most} | {whole} | {share:.1f}% |")
        for fault in item.faults:
            if fault not in seen_faults:
                lines.append(f"| {fault} | | | | 0 | | | | 0 | 0% |")
        lines.append("")
        if item.model_runs:
            left = rows(item.model_runs)
            named = "; ".join(f"{deck} of {bench}, {len(counts)} run{'s' if len(counts) > 1 else ''}"
                              + (f" in fault {fault}" if fault else "")
                              for fault, bench, deck, _, counts in left)
            lines += [f"Left out, the Verilog-A model alone: {named}.", ""]
        lines += [f"{item.other_logs} other logs (post scripts, commands, patches, layout tools) hold no "
                  "simulation.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.cost", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("folders", nargs="+", help="folders of runs to scan")
    parser.add_argument("--budget", type=int, default=BUDGET, help=f"time points allowed (default {BUDGET})")
    parser.add_argument("--times", default="build/ci-times.txt", help="output of bash's `times` for the job")
    parser.add_argument("--notes", help="markdown file to write")
    parser.add_argument("--command", default="python3 -m meas.cost", help="command named in the notes")
    args = parser.parse_args(argv)

    scans = [scan(folder) for folder in args.folders]
    times = parse_times(args.times)
    total = sum(run.points for item in scans for run in item.runs)
    if not any(item.runs for item in scans):
        raise CostError("no transistor-level run in " + ", ".join(args.folders))
    if args.notes:
        Path(args.notes).write_text(notes(scans, total, args.budget, times, args.command, args.times))
    print(f"time_points = {total}")
    print(f"processor_minutes = {(sum(times['shell']) + sum(times['children'])) / 60:.1f}")
    if total > args.budget:
        raise CostError(f"{number(total)} time points, over the budget of {number(args.budget)}")


if __name__ == "__main__":
    cli.run(main)
