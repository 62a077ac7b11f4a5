"""Wiring capacitance of the t nodes from the core's extracted netlist.

    python3 -m meas.tnode_wiring build/signoff/core/netlists/core.spice [--gds build/gds/core.gds]
        [--notes notes/tnode-wiring.md --command TEXT]

A net's wiring is the sum of every extracted capacitor with one plate on it (capacitance only, as
Magic extracts it for signoff). Each t node may carry at most 30 fF. The netlist must say that it was
extracted, and with --gds it must be newer than the GDS, so that a netlist left from an earlier
drawing is not read.
"""

import argparse
import re
import sys
from pathlib import Path

from meas import cli

NETS = ("t_p", "t_n")
LIMIT_FF = 30.0
CELL = "core"
LISTED = 8

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "meg": 1e6, "k": 1e3, "g": 1e9,
         "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[afpnumkgt])?(?:f|farad)?$", re.IGNORECASE)
EXTRACTED = re.compile(r"^\*.*\bextracted by\b", re.IGNORECASE)


class WiringError(ValueError):
    """A netlist that is missing, stale, unreadable or holds no wiring on a t node."""


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise WiringError(f"{where}: unreadable capacitance {text!r}")
    number = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return number * SCALE.get(suffix, 1.0)


def lines_of(text):
    """Netlist lines with continuations joined, each with its first line number."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not joined:
                raise WiringError(f"line {number}: continuation with no line before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:])
        else:
            joined.append((number, stripped))
    return joined


def capacitors(path, cell=CELL):
    """[(name, net, net, farads)] of the cell's capacitors, read from an extracted netlist."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise WiringError(f"{path}: cannot read ({error.strerror})") from None
    lines = lines_of(text)
    if not any(EXTRACTED.match(line) for _, line in lines[:5]):
        raise WiringError(f"{path}: no 'extracted by' line at its head, so it is not an extracted netlist")
    found, inside, seen_cell = [], False, False
    for number, line in lines:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            seen_cell = seen_cell or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c"):
            where = f"{path}:{number}"
            if len(words) < 4:
                raise WiringError(f"{where}: capacitor line with fewer than two nets and a value")
            text_value = words[3].split("=", 1)[1] if words[3].lower().startswith("c=") else words[3]
            farads = value(text_value, where)
            if farads < 0:
                raise WiringError(f"{where}: negative capacitance {text_value}")
            found.append((words[0], words[1], words[2], farads))
    if not seen_cell:
        raise WiringError(f"{path}: no subcircuit {cell}")
    return found


def wiring(caps, net):
    """{other net: fF} for the capacitors with one plate on net."""
    result = {}
    for _, first, second, farads in caps:
        if first == second:
            continue
        if net in (first, second):
            other = second if first == net else first
            result[other] = result.get(other, 0.0) + farads * 1e15
    return result


def group(part):
    """{label: fF} with the two sides of a differential net under one label, and the other t apart."""
    result = {}
    for other, farads in part.items():
        if other in NETS:
            label = "the other t"
        elif re.fullmatch(r".+_[pn]", other):
            label = f"{other[:-2]}_p and {other[:-2]}_n"
        else:
            label = other
        result[label] = result.get(label, 0.0) + farads
    return result


def check_fresh(netlist, gds):
    netlist, gds = Path(netlist), Path(gds)
    if not gds.is_file():
        raise WiringError(f"{gds}: no such file")
    if netlist.stat().st_mtime < gds.stat().st_mtime:
        raise WiringError(f"{netlist} is older than {gds}; run signoff run signoff/core.toml first")


def notes(totals, parts, netlist, command):
    lines = ["# Wiring on the t nodes", ""]
    lines.append(
        "Each t node's wiring is the sum of every capacitor with one plate on that net in the core's extracted "
        "netlist (Magic, capacitance only), as `signoff run signoff/core.toml` writes it. A t node may carry at "
        f"most {LIMIT_FF:g} fF, because the split of the RF current at t costs gain with every femtofarad.")
    lines.append("")
    worst = max(totals, key=totals.get)
    verdict = "within" if totals[worst] <= LIMIT_FF else "over"
    lines.append(f"The worse t node, {worst}, carries {totals[worst]:.2f} fF, {verdict} the {LIMIT_FF:g} fF.")
    lines.append("")
    lines.append(f"Made by `{command}` from {netlist} (extracted).")
    lines.append("")
    grouped = {net: group(parts[net]) for net in NETS}
    largest = {}
    for net in NETS:
        for other, farads in grouped[net].items():
            largest[other] = max(largest.get(other, 0.0), farads)
    named = sorted(largest, key=largest.get, reverse=True)[:LISTED]
    lines += ["| Coupling to | " + " | ".join(f"{net} (fF)" for net in NETS) + " |",
              "|---|" + "---|" * len(NETS)]
    for other in named:
        lines.append(f"| {other} | " + " | ".join(f"{grouped[net].get(other, 0.0):.2f}" for net in NETS) + " |")
    rest = [sum(farads for other, farads in grouped[net].items() if other not in named) for net in NETS]
    lines.append("| other nets | " + " | ".join(f"{farads:.2f}" for farads in rest) + " |")
    lines.append("| Total | " + " | ".join(f"{totals[net]:.2f}" for net in NETS) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.tnode_wiring", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("netlist", help="the core's extracted netlist")
    parser.add_argument("--gds", help="the core's GDS, which the netlist must be newer than")
    parser.add_argument("--notes", help="markdown file to write")
    parser.add_argument("--command", default="python3 -m meas.tnode_wiring", help="command named in the notes")
    args = parser.parse_args(argv)

    caps = capacitors(args.netlist)
    if args.gds:
        check_fresh(args.netlist, args.gds)
    parts = {net: wiring(caps, net) for net in NETS}
    empty = [net for net in NETS if not parts[net]]
    if empty:
        raise WiringError(f"{args.netlist}: no capacitor on {', '.join(empty)}")
    totals = {net: sum(parts[net].values()) for net in NETS}
    if args.notes:
        Path(args.notes).write_text(notes(totals, parts, args.netlist, args.command))
    cli.report({f"{net}_wiring_ff": totals[net] for net in NETS})
    over = [net for net in NETS if totals[net] > LIMIT_FF]
    if over:
        print("meas.tnode_wiring: error: " + ", ".join(f"{net} carries {totals[net]:.2f} fF" for net in over)
              + f", over {LIMIT_FF:g} fF", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    cli.run(main)
