"""Generated signoff configurations and the results that signoff leaves in its run folder."""

import csv
import datetime
import json
import re
import tomllib
from pathlib import Path

CONFIG = Path("signoff/thetamix.toml")
LIMITS = Path("signoff/thetamix.limits.toml")

# keys that a generated configuration sets for itself
OWN_KEYS = {"include", "name", "corner", "spec", "bench", "fault", "goal"}

FIGURE_LINE = re.compile(r"^([A-Za-z_][\w.]*)\s*=\s*(\S+)")
SAMPLE_FOLDER = re.compile(r"^(.+)_sample_(\d+)$")


class RunError(ValueError):
    """A configuration or a run folder that cannot give what is asked."""


def load(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise RunError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{path}: {error}") from None


def project(config_path=CONFIG, limits_path=LIMITS):
    """The project's configuration and its locked limits, read apart."""
    config, limits = load(config_path), load(limits_path)
    for path, data in ((config_path, config), (limits_path, limits)):
        for key in ("spec", "bench", "corner"):
            if not isinstance(data.get(key, []), list):
                raise RunError(f"{path}: {key} must be an array of tables")
    return config, limits


def settings(config, limits):
    """Kind, kit, cells, [spice] and the other keys that every generated configuration shares."""
    result = {}
    for path, data in ((LIMITS, limits), (CONFIG, config)):
        for key, value in data.items():
            if key in OWN_KEYS:
                continue
            if key in result and result[key] != value:
                raise RunError(f"{key!r} differs between {LIMITS} and {CONFIG}")
            result[key] = value
    return result


def layouts(data):
    """{cell: layout path} of every cell that the configuration simulates from a layout: the library's cells
    through its layout pattern, unless a [[cell]] of their own says otherwise, then each [[cell]]'s own."""
    library = data.get("library", {})
    own = {cell.get("name") for cell in data.get("cell", [])}
    found = {name: library["layout"].replace("{cell}", name) for name in library.get("cells", [])
             if library.get("layout") and name not in own}
    found.update({cell["name"]: cell["layout"] for cell in data.get("cell", []) if cell.get("layout")})
    return found


def drawn(data, name):
    """True when the configuration simulates the cell from a layout."""
    return name in layouts(data)


def drawn_layouts(data):
    """"NAME (path)" of every cell that the configuration simulates from a layout."""
    return [f"{name} ({path})" for name, path in layouts(data).items()]


def with_cells(config, limits, name, cells):
    """The shared settings under another name, with every cell's schematic taken from the folder cells."""
    data = {"name": name, **settings(config, limits)}
    library = dict(data.get("library", {}))
    library["schematic"] = f"{cells}/{{cell}}.spice"
    data["library"] = library
    drawn = [dict(cell) for cell in data.get("cell", [])]
    for cell in drawn:
        cell["schematic"] = f"{cells}/{cell['name']}.spice"
    data["cell"] = drawn
    return data


def benches(config, limits, names):
    """The [[bench]] entries of these names, in this order."""
    listed = {bench["name"]: bench for bench in config.get("bench", []) + limits.get("bench", [])}
    missing = [name for name in names if name not in listed]
    if missing:
        raise RunError(f"{CONFIG}: no [[bench]] named {', '.join(missing)}")
    return [dict(listed[name]) for name in names]


def corner(limits, name):
    for entry in limits.get("corner", []):
        if entry["name"] == name:
            return dict(entry)
    raise RunError(f"{LIMITS}: no [[corner]] named {name}")


def bench_of(row):
    bench, dot, figure = row["figure"].partition(".")
    if not dot or not figure:
        raise RunError(f"row {row.get('name')!r}: figure {row['figure']!r} is not BENCH.NAME")
    return bench


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise RunError(f"cannot write {value!r} as TOML")


def toml_text(data, header):
    """TOML for plain keys, tables of plain keys and arrays of such tables, read back to check."""
    lines = [f"# {line}" for line in header] + [""]
    tables, arrays = [], []
    for key, value in data.items():
        if isinstance(value, dict):
            tables.append((key, value))
        elif isinstance(value, list) and value and all(isinstance(item, dict) for item in value):
            arrays.append((key, value))
        else:
            lines.append(f"{key} = {toml_value(value)}")

    for key, table in tables:
        lines += ["", f"[{key}]"]
        lines += [f"{name} = {toml_value(value)}" for name, value in table.items()]

    for key, items in arrays:
        for item in items:
            lines += ["", f"[[{key}]]"]
            lines += [f"{name} = {toml_value(value)}" for name, value in item.items()]

    text = "\n".join(lines) + "\n"
    if tomllib.loads(text) != data:
        raise RunError("the generated configuration does not read back the same")
    return text


def write_config(path, data, header):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(toml_text(data, header))


def figure_lines(text):
    """{name: value} of the "name = number" lines of a log; the first value of a name is kept."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) in figures:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return figures


def printed(folder):
    """Figures printed by one run: the deck's in run.log, then its post script's in post.log."""
    folder = Path(folder)
    figures = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if path.is_file():
            figures.update(figure_lines(path.read_text(errors="replace")))
    return figures


def runs(spec_folder, bench):
    """{run folder name: figures} for every run of a bench."""
    folder = Path(spec_folder) / bench
    if not folder.is_dir():
        return {}
    return {run.name: printed(run) for run in sorted(folder.iterdir()) if run.is_dir()}


def samples(spec_folder, bench, corner_name):
    """Figures of each mismatch sample of a bench at a corner, in sample order."""
    found = []
    for name, figures in runs(spec_folder, bench).items():
        match = SAMPLE_FOLDER.match(name)
        if match and match.group(1) == corner_name:
            found.append((int(match.group(2)), figures))
    return [figures for _, figures in sorted(found)]


def report(run_folder):
    path = Path(run_folder) / "report.json"
    try:
        return json.loads(path.read_text())
    except OSError as error:
        raise RunError(f"{path}: cannot read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise RunError(f"{path}: {error}") from None


def row_items(report_data):
    """The spec check's items, one a row: name, status and signoff's text."""
    try:
        items = report_data["checks"]["spec"]["items"]
    except (KeyError, TypeError):
        raise RunError("report.json has no spec check with items") from None
    return [item for item in items if isinstance(item, dict) and "name" in item]


def values(spec_folder):
    """Rows of spec/values.csv as dictionaries."""
    path = Path(spec_folder) / "values.csv"
    try:
        with open(path, newline="") as handle:
            return list(csv.DictReader(handle))
    except OSError as error:
        raise RunError(f"{path}: cannot read ({error.strerror})") from None


def run_date(folder):
    """Date of a run, from the time its folder's values.csv was written."""
    path = Path(folder) / "values.csv"
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    return datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d")
