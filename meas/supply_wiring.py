"""Supply wiring between the core and the bias block: drop error, switch-pair current and compression.

    python3 -m meas.supply_wiring read supply_wiring_lo.raw supply_wiring_hi.raw
    python3 -m meas.supply_wiring before OLD/cells benches/supply_wiring.sp OUT/supply_wiring.sp
    python3 -m meas.supply_wiring config OUT.toml --cells DIR --deck DECK
    python3 -m meas.supply_wiring notes RUN notes/supply-wiring.md --command "make supply-wiring"
"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

from meas import cli, compression, conversion, rawfile, runs

NAME = "supply_wiring"
BENCH = "supply_wiring"
DECK = "benches/supply_wiring.sp"
CORNERS = ("slow_cold", "slow_hot")
WIRING_OHMS = (2.0, 1e-6)
BEFORE_COMMIT = "bccc3af"

CORE_VDD = "vdd_core"
CORE_VSS = "vss_core"

# at the earlier commit the strings sat in the bias block, on the bias block's vdd
BEFORE_STRING = {"string_top": "v(vdd)", "string_foot": "v(xbias.ref)"}

SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)
FOLDER = re.compile(r"^(.+)_rwire_([-+0-9.eE]+)$")


class WiringError(ValueError):
    """A netlist, record or run folder that cannot give what is asked."""


def source_state(subject="the cells"):
    """A sentence naming the commit of the cells when the notes are written, and any changes since."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "diff", "--name-only", "HEAD", "--", "cells"], capture_output=True,
                                 text=True, check=True).stdout.split()
    except (OSError, subprocess.CalledProcessError):
        return f"The commit of {subject} could not be read."
    if not changed:
        return f"When the notes were written, {subject} were those of commit {head}."
    return (f"When the notes were written, {subject} were those of commit {head} with changes not yet "
            "committed in " + ", ".join(changed) + ".")


def element_lines(text):
    return [line.split() for line in text.splitlines()
            if line.strip() and not line.startswith(("*", "."))]


# lg and ls, a model file outside the cells
INDUCTOR = Path(__file__).resolve().parents[1] / "model" / "inductor.lib"


def subckt_ports(folder, extra=(INDUCTOR,)):
    """{subckt name: [ports]} over every .spice file of a cell folder and the extra model files."""
    ports = {}
    for path in list(extra) + sorted(Path(folder).glob("*.spice")):
        for line in path.read_text().splitlines():
            match = SUBCKT.match(line.strip())
            if match:
                ports[match.group(1).lower()] = [port for port in match.group(2).split() if "=" not in port]
    if not ports:
        raise WiringError(f"{folder}: no .subckt in any .spice file")
    return ports


def top_level_body(text):
    start = text.find(".subckt thetamix")
    end = text.find(".ends thetamix")
    if start < 0 or end < 0:
        raise WiringError("no .subckt thetamix ... .ends thetamix in the top level")
    return text[start:end]


def bench_element(fields, ports):
    """One element of the top level as the bench writes it: the core on its own vdd and vss,
    ls and the replica's source (sret) on the core's vss, every other vss at ground, en at vdd."""
    name = fields[0].lower()
    nodes = list(fields[1:])
    if name.startswith("x"):
        params = [index for index, node in enumerate(nodes) if "=" in node]
        last = params[0] - 1 if params else len(nodes) - 1
        subckt = nodes[last].lower()
        if subckt not in ports:
            raise WiringError(f"{fields[0]}: no .subckt {nodes[last]} in the cells")
        names = ports[subckt]
        if len(names) != last:
            raise WiringError(f"{fields[0]}: {last} nodes for the {len(names)} ports of {subckt}")
        for index, port in enumerate(names):
            node = nodes[index]
            if subckt == "core" and node in ("vdd", "vss"):
                nodes[index] = CORE_VDD if node == "vdd" else CORE_VSS
            elif subckt == "bias" and port == "sret":
                nodes[index] = CORE_VSS
            elif name.startswith("xls") and node == "vss":
                nodes[index] = CORE_VSS
            elif node == "vss":
                nodes[index] = "0"
            elif node == "en":
                nodes[index] = "vdd"
    else:
        nodes = ["0" if node == "vss" else "vdd" if node == "en" else node for node in nodes]
    return [fields[0]] + nodes


def bench_elements(top_text, cells):
    """The thetamix top level written out for the bench, element by element."""
    ports = subckt_ports(cells)
    return [bench_element(fields, ports) for fields in element_lines(top_level_body(top_text))]


def before_deck(bench_text, current_top, current_cells, old_top, old_cells):
    """The bench rewritten for an earlier top level: its top-level lines and its string probes."""
    current = bench_elements(current_top, current_cells)
    old = [" ".join(fields) for fields in bench_elements(old_top, old_cells)]
    lines = bench_text.splitlines()
    found, out, placed = [], [], False
    for line in lines:
        fields = line.split()
        if fields in current:
            found.append(fields)
            if not placed:
                out += old
                placed = True
            continue
        out.append(line)
    missing = [" ".join(fields) for fields in current if fields not in found]
    if missing:
        raise WiringError("the bench is out of step with the top level: " + "; ".join(missing))

    for name, probe in BEFORE_STRING.items():
        pattern = re.compile(rf"^let {name} = .*$")
        hits = [index for index, line in enumerate(out) if pattern.match(line)]
        if len(hits) != 1:
            raise WiringError(f"the bench has {len(hits)} 'let {name}' lines, one is needed")
        out[hits[0]] = f"let {name} = {probe}"

        # the probe must be saved by the transient that the let follows
        saves = [index for index, line in enumerate(out[:hits[0]]) if line.startswith("save ")]
        if not saves:
            raise WiringError(f"the bench saves nothing before 'let {name}'")
        if probe not in out[saves[-1]].split():
            out[saves[-1]] += f" {probe}"
    return "\n".join(out) + "\n"


def at_start(vectors, name, path):
    # let keeps a copied voltage's type, and ngspice then writes it as v(name)
    if name not in vectors and f"v({name})" in vectors:
        name = f"v({name})"
    return float(rawfile.vector(vectors, name, path)[0])


def drop_error_pct(vectors, path="record"):
    """Load drop (core vdd less the output common mode) against the reference string's own drop, at t = 0."""
    load = at_start(vectors, "load_top", path) - at_start(vectors, "out_cm", path)
    string = at_start(vectors, "string_top", path) - at_start(vectors, "string_foot", path)
    if not string > 0:
        raise WiringError(f"{path}: the reference string drops {string:g} V")
    return 100 * (load - string) / string


def figures(low_path, high_path, args):
    low = rawfile.read(low_path)
    high = rawfile.read(high_path)
    low_gain = conversion.gain_db(low, args, low_path)[0]
    high_gain = conversion.gain_db(high, args, high_path)[0]
    currents = compression.least_pair_currents(high, args.start, args.periods, args.period, high_path)
    if not currents:
        raise WiringError(f"{high_path}: holds no switch-pair currents")
    result = {
        "drop_error_pct": drop_error_pct(high, high_path),
        "vdd_drop_mv": 1e3 * (at_start(high, "supply", high_path) - at_start(high, "load_top", high_path)),
        "vss_rise_mv": 1e3 * at_start(high, "core_vss", high_path),
        "min_pair_ma": 1e3 * min(currents.values()),
        "compression_db": low_gain - high_gain,
        "gain_lo_db": low_gain,
        "gain_hi_db": high_gain,
    }
    for name, value in currents.items():
        result["min_" + name.removeprefix("i_") + "_ma"] = value * 1e3
    return result


def build(config, limits, cells, deck):
    data = runs.with_cells(config, limits, NAME, cells)
    data["bench"] = [{"name": BENCH, "deck": str(deck),
                      "post": f"python3 -m meas.supply_wiring read {BENCH}_lo.raw {BENCH}_hi.raw"}]
    data["corner"] = [runs.corner(limits, name) for name in CORNERS]
    data["spec"] = [{
        "name": "supply_wiring_drop_error",
        "figure": f"{BENCH}.drop_error_pct",
        "unit": "%",
        "stretch": True,
        "about": "Load drop against the reference string's drop with wiring between the blocks (record)",
    }]
    return data


def write_config(output, cells, deck):
    config, limits = runs.project()
    header = [
        f"generated by meas/supply_wiring.py from {runs.CONFIG} and {runs.LIMITS}; do not edit",
        "the supply wiring record, run outside CI by make supply-wiring; its row bounds nothing",
    ]
    runs.write_config(output, build(config, limits, cells, deck), header)


FIGURES = ["drop_error_pct", "min_pair_ma", "compression_db", "gain_lo_db", "vdd_drop_mv", "vss_rise_mv"]
# shown as printed, except the pair current, which is shown in uA
SHOWN = {"min_pair_ma": 1e3}


def collect(spec_folder):
    """{(corner, ohms): figures} of the bench's runs, from signoff's folder names."""
    folder = Path(spec_folder) / BENCH
    found = {}
    if folder.is_dir():
        for run in sorted(folder.iterdir()):
            match = FOLDER.match(run.name)
            if run.is_dir() and match:
                found[match.group(1), float(match.group(2))] = runs.printed(run)
    return found


def inductance(top_text):
    values = {fields[-1] for fields in element_lines(top_level_body(top_text)) if fields[0].lower().startswith("xlg")}
    if len(values) != 1:
        raise WiringError(f"the top level gives Lg as {sorted(values)}")
    from meas.match import henries
    return henries(values.pop().removeprefix("ind="))


def cell(value, digits):
    return "missing" if value is None else f"{value:.{digits}f}"


def notes_text(views, command):
    """views: [(label, lg, results, failures)]"""
    state = source_state("the current design's cells")
    lines = [
        "# Supply wiring between the core and the bias block",
        "",
        "The servo holds the load drop (the core's vdd less the output common mode) to the drop of a "
        "ten-strip reference string carrying a tenth of the load current. Any resistance in the shared "
        "supply wiring between the string's top and the loads' top appears as an error in that drop, and "
        "moves the switch current with it. The same holds in vss for M1's gate replica against M1's "
        "source return.",
        "",
        f"The bench {DECK} writes the thetamix top level out with the core on its own vdd and vss. The "
        "supply source and the bench ground sit at the bias block, with the IF buffer on that side, and "
        "the core reaches them through a resistance rwire in vdd and another in vss. Ls returns to the "
        "core's vss (M1's source return), where the bias block's sret port also goes, and Lg's RF side is "
        "unchanged. The bench runs the compression bench's two transients (-20 dBm with the switch-pair "
        "probes, then -40 dBm) and prints:",
        "",
        "- the drop error, the load drop less the string's own drop (its top less ref), in % of the "
        "string's drop, at the operating point (t = 0), which the servo holds with the LO at rest",
        "- the least switch-pair current at the -20 dBm crest, the smaller of the two pairs",
        "- the compression at -20 dBm against -40 dBm",
        "",
        "The drop across the vdd wiring and the rise of the core's vss are printed as well. A wiring "
        "resistance of 1 uohm stands for none.",
        "",
        f"The current design has the strings in the load block, on the core's vdd, and the replica's "
        f"source on M1's return. The earlier design, commit {BEFORE_COMMIT}, had both strings in the bias "
        "block on the bias block's vdd and the replica's source on the bias block's vss, so its 2 ohm "
        "sits between the strings and the loads. Its run uses the same bench with the top-level lines "
        "written out from that commit's cells (meas/supply_wiring.py, before), including that commit's Lg. "
        "The make target takes those cells from the repository with git archive.",
        "",
        f"Every figure below comes from the schematic of every block (signoff sim --schematic), made by "
        f"`{command}`. {state}",
        "",
    ]
    all_failures = [f"{label}: {line}" for label, _, _, failures in views for line in failures]
    if all_failures:
        lines += ["## Failures", ""] + [f"- {line}" for line in all_failures] + [""]

    lines += [
        "## Results",
        "",
        "| Design | Lg | Corner | rwire (ohm) | Drop error (%) | Least pair current (uA) | "
        "Compression (dB) | Gain at -40 dBm (dB) | vdd drop (mV) | vss rise (mV) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for label, lg, results, _ in views:
        for corner in CORNERS:
            for ohms in WIRING_OHMS:
                found = results.get((corner, ohms), {})
                shown = "none" if ohms < 1e-3 else f"{ohms:g}"
                values = [None if name not in found else found[name] * SHOWN.get(name, 1) for name in FIGURES]
                digits = [2, 1, 2, 2, 1, 1]
                lines.append(f"| {label} | {lg} | {corner} | {shown} | " +
                             " | ".join(cell(value, places) for value, places in zip(values, digits)) + " |")

    lines += ["", "## Effect of 2 ohm", "",
              "The change that the 2 ohm wiring makes against none, at each corner.", "",
              "| Design | Corner | Drop error (points) | Least pair current (uA) | Compression (dB) |",
              "|---|---|---|---|---|"]
    for label, _, results, _ in views:
        for corner in CORNERS:
            deltas = [change(results, corner, name) for name in ("drop_error_pct", "min_pair_ma", "compression_db")]
            deltas = [None if value is None else value * SHOWN.get(name, 1)
                      for value, name in zip(deltas, ("drop_error_pct", "min_pair_ma", "compression_db"))]
            lines.append(f"| {label} | {corner} | " +
                         " | ".join(cell(value, places) for value, places in zip(deltas, (2, 1, 3))) + " |")
    shifts = {label: [change(results, corner, "drop_error_pct") for corner in CORNERS]
              for label, _, results, _ in views}
    for label, values in shifts.items():
        if all(value is not None for value in values):
            words = " and ".join(f"{value:+.2f}" for value in values)
            lines += ["", f"With the {label} design, 2 ohm moves the drop error by {words} points "
                          f"at {' and '.join(CORNERS)}."]
    return "\n".join(lines) + "\n"


def change(results, corner, name):
    wired = results.get((corner, WIRING_OHMS[0]), {})
    bare = results.get((corner, WIRING_OHMS[1]), {})
    if name not in wired or name not in bare:
        return None
    return wired[name] - bare[name]


def expected_failures(results):
    failures = []
    for corner in CORNERS:
        for ohms in WIRING_OHMS:
            found = results.get((corner, ohms))
            if found is None:
                failures.append(f"{corner} at rwire {ohms:g}: not run (no run folder)")
                continue
            missing = [name for name in FIGURES if name not in found or not math.isfinite(found[name])]
            if missing:
                failures.append(f"{corner} at rwire {ohms:g}: missing " + ", ".join(missing))
    return failures


def write_notes(after_run, before_run, after_top, before_top, output, command):
    views = []
    for label, run, top in (("before", before_run, before_top), ("after", after_run, after_top)):
        results = collect(Path(run) / "spec")
        views.append((label, inductance(Path(top).read_text()), results, expected_failures(results)))
    Path(output).write_text(notes_text(views, command))
    return [f"{label}: {line}" for label, _, _, failures in views for line in failures]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.supply_wiring", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)
    read = commands.add_parser("read", help="figures of one run (the bench's post script)")
    read.add_argument("low", help="raw file at -40 dBm")
    read.add_argument("high", help="raw file at -20 dBm, with the probes")
    cli.add_window(read)
    conversion.add_tones(read)
    before = commands.add_parser("before", help="the bench rewritten for an earlier commit's cells")
    before.add_argument("cells", help="the earlier commit's cell folder")
    before.add_argument("bench")
    before.add_argument("output")
    config = commands.add_parser("config", help="write a scratch configuration")
    config.add_argument("output")
    config.add_argument("--cells", required=True)
    config.add_argument("--deck", default=DECK)
    notes = commands.add_parser("notes", help="write the notes from the two run folders")
    notes.add_argument("after")
    notes.add_argument("before")
    notes.add_argument("--after-top", default="cells/thetamix.spice")
    notes.add_argument("--before-top", required=True)
    notes.add_argument("output")
    notes.add_argument("--command", dest="made_by", required=True)
    args = parser.parse_args(argv)

    if args.command == "read":
        cli.report(figures(cli.locate(args.low), cli.locate(args.high), args))
    elif args.command == "before":
        old = Path(args.cells)
        text = before_deck(Path(args.bench).read_text(), Path("cells/thetamix.spice").read_text(), "cells",
                           (old / "thetamix.spice").read_text(), old)
        Path(args.output).parent.mkdir(parents=True, exist_ok=True)
        Path(args.output).write_text(text)
    elif args.command == "config":
        write_config(args.output, args.cells, args.deck)
    else:
        failures = write_notes(args.after, args.before, args.after_top, args.before_top, args.output,
                               args.made_by)
        if failures:
            print("meas.supply_wiring: failed: " + "; ".join(failures), file=sys.stderr)
            sys.exit(1)


if __name__ == "__main__":
    cli.run(main)
