"""ngspice runs of the project's decks inside a command bench's folder."""

import os
import re
import subprocess
from pathlib import Path

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class SpiceError(ValueError):
    """A deck that cannot be prepared, or a run that failed."""


def environment():
    """$SIGNOFF_DIR, $SIGNOFF_HEADER and $SIGNOFF_NETLIST, all required."""
    found = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(key)
        if not value:
            raise SpiceError(f"${key} is not set; this command runs as a signoff command bench")
        found[key] = Path(value).absolute()
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not found[key].is_file():
            raise SpiceError(f"${key}: {found[key]} is not a file")
    return found["SIGNOFF_DIR"], found["SIGNOFF_HEADER"], found["SIGNOFF_NETLIST"]


def subckts(netlist):
    names = set()
    for line in Path(netlist).read_text().splitlines():
        match = SUBCKT.match(line)
        if match:
            names.add(match.group(1).lower())
    return names


def prepare(deck, folder, header, netlist, root):
    """A copy of deck in folder, led by the corner's header and the netlist under test (if any).

    Includes of cells that the netlist already defines are dropped, and every other
    include is made absolute: first against folder (files that earlier steps wrote), then
    against root.
    """
    deck, folder, root = Path(deck), Path(folder), Path(root)
    lines = deck.read_text().splitlines()
    if not lines:
        raise SpiceError(f"{deck}: empty deck")
    defined = subckts(netlist) if netlist else set()
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            name = Path(match.group(1))
            if name.parent == Path("cells") and name.stem.lower() in defined:
                continue
            if not name.is_absolute():
                name = folder / name if (folder / name).is_file() else root / name
            if not name.is_file():
                raise SpiceError(f"{deck}: include {match.group(1)} found neither in {folder} nor in {root}")
            line = f".include {name}"
        body.append(line)
    copy = folder / deck.name
    leading = [f".include {header}"] + ([f".include {netlist}"] if netlist else [])
    copy.write_text("\n".join([lines[0], *leading, *body]) + "\n")
    return copy


def run(deck, outputs=()):
    """Run a prepared deck in its own folder; the log goes to DECK.log and is returned.

    The run fails on a non-zero exit, an error line in the log or a missing output file.
    """
    deck = Path(deck)
    folder = deck.parent
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    log = folder / (deck.stem + ".log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"^\s*error", line, re.IGNORECASE)]
    if status != 0 or errors:
        detail = errors[0].strip() if errors else f"exit status {status}"
        raise SpiceError(f"{deck.name}: ngspice failed ({detail}); see {log}")
    missing = [name for name in outputs if not (folder / name).is_file()]
    if missing:
        raise SpiceError(f"{deck.name}: wrote no {', '.join(missing)}; see {log}")
    return text


def figures(text, names, source="log"):
    """{name: value} of the "name = number" lines that names asks for, every one required."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SpiceError(f"{source}: {match.group(1)} reads {match.group(2)!r}, not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"{source}: no value for {', '.join(missing)}")
    return found
