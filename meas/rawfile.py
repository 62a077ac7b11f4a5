"""Reader for ngspice raw files, binary and ASCII."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    """A raw file that is missing, empty, truncated or garbled."""


@dataclass
class Plot:
    name: str
    flags: str
    complex: bool
    vectors: dict = field(default_factory=dict)
    types: dict = field(default_factory=dict)


def read_plots(path):
    """Every plot of a raw file, in file order."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from None
    if not data.strip():
        raise RawFileError(f"{path}: empty file")

    plots = []
    offset = 0
    while offset < len(data):
        plot, offset = _read_plot(path, data, offset)
        plots.append(plot)
        while offset < len(data) and data[offset:offset + 1] in b" \t\r\n":
            offset += 1
    return plots


def read(path, plot=0):
    """Vectors of one plot as {lower-case name: array}.

    plot is an index into the file's plots, or the start of a plot name
    ("AC Analysis", "Noise Spectral"), case ignored.
    """
    return select(read_plots(path), plot, path).vectors


def select(plots, plot, path):
    if isinstance(plot, str):
        for candidate in plots:
            if candidate.name.lower().startswith(plot.lower()):
                return candidate
        names = ", ".join(repr(candidate.name) for candidate in plots)
        raise RawFileError(f"{path}: no plot named {plot!r} (plots: {names})")
    if not -len(plots) <= plot < len(plots):
        raise RawFileError(f"{path}: plot {plot} asked for, the file holds {len(plots)}")
    return plots[plot]


def vector(vectors, name, path):
    """One vector by name, with an error that lists what the file holds."""
    try:
        return vectors[name.lower()]
    except KeyError:
        held = ", ".join(vectors) or "nothing"
        raise RawFileError(f"{path}: no vector {name!r} (holds {held})") from None


def _read_plot(path, data, offset):
    header = {}
    names = []
    types = []
    variable_count = None

    # header lines up to the data section
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise RawFileError(f"{path}: header ends before its Binary: or Values: line")
        line = data[offset:end].decode("latin-1").rstrip("\r")
        offset = end + 1

        if "Variables" in header and len(names) < (variable_count or 0):
            _variable(path, line, names, types)
            continue

        key, colon, value = line.partition(":")
        if not colon:
            if not line.strip():
                continue
            raise RawFileError(f"{path}: garbled header line {line!r}")
        key = key.strip()
        header[key] = value.strip()

        if key == "No. Variables":
            variable_count = _count(path, key, value)
        elif key == "Variables" and value.strip():
            _variable(path, value, names, types)
        elif key in ("Binary", "Values"):
            section = key
            break

    for required in ("Plotname", "Flags", "No. Variables", "No. Points", "Variables"):
        if required not in header:
            raise RawFileError(f"{path}: header has no {required!r} line")
    if len(names) != variable_count:
        raise RawFileError(f"{path}: header lists {len(names)} of {variable_count} variables")
    names = _numbered(names)

    point_count = _count(path, "No. Points", header["No. Points"])
    if point_count == 0:
        raise RawFileError(f"{path}: plot {header['Plotname']!r} has no points")
    is_complex = "complex" in header["Flags"].lower().replace(",", " ").split()

    if section == "Binary":
        table, offset = _binary(path, data, offset, point_count, variable_count, is_complex)
    else:
        table, offset = _ascii(path, data, offset, point_count, variable_count, is_complex)

    plot = Plot(header["Plotname"], header["Flags"], is_complex)
    for column, name in enumerate(names):
        plot.vectors[name] = table[:, column].copy()
        plot.types[name] = types[column]
    return plot, offset


def _variable(path, line, names, types):
    fields = line.split()
    if len(fields) < 3 or not fields[0].isdigit() or int(fields[0]) != len(names):
        raise RawFileError(f"{path}: garbled variable line {line.strip()!r}")
    if any(extra.startswith("dims=") and extra != "dims=1" for extra in fields[3:]):
        raise RawFileError(f"{path}: multi-dimensional vector {fields[1]!r} is not supported")
    names.append(fields[1].lower())
    types.append(fields[2])


def _numbered(names):
    """Repeated names get #2, #3 and so on.

    The kit's OSDI transistors have two noise parts that are both called flicker, so
    a noise plot with per-device parts repeats those names.
    """
    seen = {}
    numbered = []
    for name in names:
        seen[name] = seen.get(name, 0) + 1
        numbered.append(name if seen[name] == 1 else f"{name}#{seen[name]}")
    return numbered


def _count(path, key, value):
    try:
        count = int(value)
    except ValueError:
        raise RawFileError(f"{path}: {key!r} is not a number ({value.strip()!r})") from None
    if count < 0 or (key == "No. Variables" and count == 0):
        raise RawFileError(f"{path}: {key!r} is {count}")
    return count


def _short(path, points, variables, found):
    return RawFileError(
        f"{path}: truncated, expected {points} points of {variables} variables, found {found} values")


def _binary(path, data, offset, points, variables, is_complex):
    width = 16 if is_complex else 8
    size = points * variables * width
    available = len(data) - offset
    if available < size:
        raise _short(path, points, variables, available // width)

    table = np.frombuffer(data, dtype="<f8", count=size // 8, offset=offset)
    if is_complex:
        table = table[0::2] + 1j * table[1::2]
    offset += size

    # whatever follows must be blank or the next plot
    rest = data[offset:offset + 64].lstrip()
    if rest and not rest.startswith(b"Title:"):
        raise RawFileError(
            f"{path}: {len(data) - offset} bytes after {points} points of {variables} variables")
    return table.reshape(points, variables), offset


def _ascii(path, data, offset, points, variables, is_complex):
    following = data.find(b"\nTitle:", offset)
    end = len(data) if following < 0 else following + 1
    section = data[offset:end]
    lines = [line for line in section.decode("latin-1").split("\n") if line.strip()]

    # an index line carries the point number and the first value, others one value
    tokens = []
    values = 0
    for number, line in enumerate(lines):
        fields = line.split()
        if values % variables == 0:
            if len(fields) != 2 or not fields[0].isdigit() or int(fields[0]) != values // variables:
                if number == len(lines) - 1:
                    raise _short(path, points, variables, values)
                raise RawFileError(
                    f"{path}: point {values // variables} starts with {line.strip()!r}")
        elif len(fields) != 1:
            raise RawFileError(f"{path}: garbled value line {line.strip()!r}")
        tokens.append(fields[-1])
        values += 1

    if values != points * variables:
        if values < points * variables:
            raise _short(path, points, variables, values)
        raise RawFileError(
            f"{path}: expected {points} points of {variables} variables, found {values} values")

    # a cut inside the last number can still leave a number
    if not section.rstrip(b" \t").endswith(b"\n"):
        raise RawFileError(f"{path}: truncated, the last value line has no end")

    try:
        if is_complex:
            pairs = [token.split(",") for token in tokens]
            if any(len(pair) != 2 for pair in pairs):
                raise ValueError
            table = np.array([complex(float(re), float(im)) for re, im in pairs])
        else:
            table = np.array([float(token) for token in tokens])
    except ValueError:
        raise RawFileError(f"{path}: values that are not numbers") from None
    return table.reshape(points, variables), end
