"""Current-density record of the drawn blocks: each strap from the layout scripts against simulated device currents.

    python3 -m meas.current_density config build/current_density/current_density.toml
    python3 -m meas.current_density corners
    python3 -m meas.current_density levels
    python3 -m meas.current_density post RAW STANDBY_RAW STRAPS...
    python3 -m meas.current_density record RUN STRAPS... [--notes FILE --command TEXT]

config writes the configuration that runs benches/current_density.sp over the operating range, corners
and levels print the corner names and LO amplitudes that the run takes. post reads one run's transient
(device currents by name, LO running, en high) and its standby operating point (en low) and prints its
currents and worst piece. record reads every run of the range from the signoff run folder RUN, takes each
piece's worst over both modes and names the condition that sets it, and fails on a run that is missing,
unsettled or unreadable and on a piece over 80% of its limit.

Each STRAPS is the list that a layout script writes beside its GDS (build/gds/CELL.straps.json). The limits
are those of SG13G2 Process Specification, section 2.15 (DC average, 11 years at 105 C), and rppdG2_ipspec
of the kit for rppd.
"""

import argparse
import json
import math
import sys
from pathlib import Path

from meas import cli, rawfile, runs, tone

NAME = "current_density"
CELLS = ("core", "bias", "ifbuf")
BENCH = {"name": NAME, "deck": "benches/current_density.sp",
         "post": "python3 -m meas.current_density post current_density.raw current_density_standby.raw "
                 + " ".join(f"build/gds/{cell}.straps.json" for cell in CELLS)}
RAW = "current_density.raw"
STANDBY_RAW = "current_density_standby.raw"

LO_HZ = 5.1e9
PERIODS = 20
SETTLE_PCT = 0.3
USE_LIMIT_PCT = 80.0
# devices that carry current only with en low: the iref pin's pull-down takes a reference current left on
STANDBY_ONLY = ("moff_ref",)

# the operating range: ss and ff, -20 and 85 C, 1.08 and 1.32 V, the lo nominal and 3 dB above.
# each process and temperature takes its passives from the locked corner of the same process and temperature
PROCESSES = ("ss", "ff")
TEMPERATURES = (-20, 85)
SUPPLIES = (1.08, 1.32)
LO_LEVELS = ("0.3", "0.424")

# fixed current for narrow lines (least width, widest narrow width, mA), then mA per um above it
NARROW = {"Metal1": (0.16, 0.36, 0.36), "Metal2": (0.2, 0.3, 0.6), "Metal3": (0.2, 0.3, 0.6),
          "Metal4": (0.2, 0.3, 0.6), "Metal5": (0.2, 0.3, 0.6)}
PER_UM = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0, "TopMetal1": 15.0,
          "rppd": 1.2}
EACH = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4}


class DensityError(ValueError):
    """A record or strap list that is missing, garbled or incomplete."""


def limit_ma(layer, width=None, count=None):
    """The layer's DC limit in mA for a line of width um or a group of count cuts."""
    if layer in EACH:
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise DensityError(f"{layer} needs a cut count of at least 1, got {count!r}")
        return EACH[layer] * count
    if layer not in PER_UM:
        raise DensityError(f"no current-density limit for layer {layer!r}")
    if not isinstance(width, (int, float)) or isinstance(width, bool) or not math.isfinite(width):
        raise DensityError(f"{layer} needs a width in um, got {width!r}")
    if layer in NARROW:
        least, widest, fixed = NARROW[layer]
        if width < least - 1e-9:
            raise DensityError(f"{layer} width {width} um is under the layer's least width {least} um")
        if width <= widest + 1e-9:
            return fixed
    elif width <= 0:
        raise DensityError(f"{layer} width {width} um is not positive")
    return PER_UM[layer] * width


def corner_name(process, temp, vdd):
    return f"{process}_{'cold' if temp < 0 else 'hot'}_{vdd:.2f}".replace(".", "v")


def corners(limits):
    """The range's corners, each with the passives of the locked corner of its process and temperature."""
    result = []
    for process in PROCESSES:
        for temp in TEMPERATURES:
            matches = [entry for entry in limits.get("corner", [])
                       if entry.get("process") == process and entry.get("temp") == temp]
            if not matches:
                raise DensityError(f"{runs.LIMITS}: no [[corner]] at {process} and {temp} C to take the passives from")
            passives = {key: matches[0][key] for key in ("res", "cap", "hbt") if key in matches[0]}
            for vdd in SUPPLIES:
                result.append({"name": corner_name(process, temp, vdd), "process": process, "vdd": vdd,
                               "temp": temp, **passives})
    return result


def conditions(corner_list):
    """(run folder name, corner, lo amplitude) of every run, as signoff names the folders."""
    return [(f"{corner['name']}_lo_amp_{level}", corner, level) for corner in corner_list for level in LO_LEVELS]


def describe(corner, level):
    return f"{corner['process']}, {corner['temp']} C, {corner['vdd']:.2f} V, LO {level} V"


def build(config, limits):
    data = {"name": NAME, **runs.settings(config, limits)}
    data["bench"] = [dict(BENCH)]
    data["corner"] = corners(limits)
    return data


def write_config(output):
    config, limits = runs.project()
    header = [f"generated by meas/current_density.py from {runs.CONFIG} and {runs.LIMITS}; do not edit",
              "the current-density bench over the operating range, run with --schematic and --at lo_amp"]
    runs.write_config(output, build(config, limits), header)


def device_currents(vectors, names, flo=LO_HZ, periods=PERIODS, settle_pct=SETTLE_PCT, path="record", sized=None):
    """Mean |current| in mA of each named device over the last whole LO periods of the record.

    The window is split in halves, and a device whose halves differ by more than settle_pct of its
    mean, or of the current its straps are sized for (sized, mA) where that is larger, fails, because
    the run has not settled. A device of STANDBY_ONLY may carry none.
    """
    time = rawfile.vector(vectors, "time", path)
    time = time.real
    period = 1 / flo
    start = time[-1] - periods * period
    if periods < 2 or start < time[0]:
        raise DensityError(f"{path}: the record is shorter than {periods} LO periods")
    currents = {}
    for name in names:
        key = name if name in vectors else f"i({name})"
        values = rawfile.vector(vectors, key, path).real
        if not all(map(math.isfinite, values)):
            raise DensityError(f"{path}: {key} holds a value that is not finite")
        half = periods // 2
        first = tone.mean(time, values, start, period, half)
        second = tone.mean(time, values, start + half * period, period, periods - half)
        whole = tone.mean(time, values, start, period, periods)
        if name in STANDBY_ONLY:
            currents[name] = abs(whole) * 1e3
            continue
        if whole == 0:
            raise DensityError(f"{path}: {key} carries no current")
        scale = max(abs(whole), (sized or {}).get(name, 0.0) * 1e-3)
        if abs(second - first) > settle_pct / 100 * scale:
            raise DensityError(
                f"{path}: {key} moves from {abs(first) * 1e3:.4g} to {abs(second) * 1e3:.4g} mA across the window, "
                "not settled")
        currents[name] = abs(whole) * 1e3
    return currents


def standby_currents(vectors, names, path="record"):
    """|current| in mA of each named device at the standby operating point; a device of STANDBY_ONLY must carry some."""
    currents = {}
    for name in names:
        key = name if name in vectors else f"i({name})"
        values = rawfile.vector(vectors, key, path).real
        if values.size != 1 or not math.isfinite(values[0]):
            raise DensityError(f"{path}: {key} holds {values.size} points or a value that is not finite, one expected")
        currents[name] = abs(float(values[0])) * 1e3
        if name in STANDBY_ONLY and currents[name] == 0:
            raise DensityError(f"{path}: {key} carries no current with en low")
    return currents


def read_straps(path):
    """The pieces of one strap list, each with the list's cell (the file's own, or its name's stem)."""
    return load_straps(path)[0]


def load_straps(path):
    """(pieces, {device: mA its straps are sized for}) of one strap list, both checked."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise DensityError(f"{path}: cannot read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise DensityError(f"{path}: not a strap list ({error.msg}, line {error.lineno})") from None
    pieces = data.get("pieces") if isinstance(data, dict) else None
    if not pieces:
        raise DensityError(f"{path}: no pieces listed")
    cell = data.get("cell") or path.name.split(".")[0]
    for number, piece in enumerate(pieces):
        missing = [key for key in ("block", "net", "piece", "layer", "current") if key not in piece]
        if missing or ("width_um" in piece) == ("count" in piece):
            raise DensityError(f"{path}: piece {number} lacks {', '.join(missing) or 'exactly one of width_um and count'}")
        if not isinstance(piece["current"], dict) or not piece["current"]:
            raise DensityError(f"{path}: piece {number} ({piece['piece']}) names no device current")
        piece.setdefault("cell", cell)
    sized = {}
    for name, value in (data.get("design_ma") or {}).items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise DensityError(f"{path}: design current {value!r} for {name!r}")
        sized[name] = float(value)
    return pieces, sized


def read_all_straps(paths):
    """(pieces, sized) of every list together; a device may be named by one cell's list only."""
    pieces, sized, owners = [], {}, {}
    for path in paths:
        found, design = load_straps(path)
        for piece in found:
            for name in piece["current"]:
                if owners.setdefault(name, piece["cell"]) != piece["cell"]:
                    raise DensityError(f"{path}: device {name!r} is named by cells {owners[name]} and {piece['cell']}")
        pieces += found
        sized.update(design)
    return pieces, sized


def devices(pieces):
    """Every device that a piece carries current of, in first-seen order."""
    return list(dict.fromkeys(name for piece in pieces for name in piece["current"]))


def table(pieces, currents):
    """Rows of (cell, block, net, piece, layer, size, current mA, limit mA, use %), in list order."""
    rows = []
    for piece in pieces:
        total = 0.0
        for name, share in piece["current"].items():
            if name not in currents:
                raise DensityError(f"piece {piece['piece']!r} needs the current of {name!r}, which was not read")
            if not (isinstance(share, (int, float)) and math.isfinite(share) and share > 0):
                raise DensityError(f"piece {piece['piece']!r} has a share of {share!r} for {name!r}")
            total += share * currents[name]
        if "count" in piece:
            size = piece["count"]
            limit = limit_ma(piece["layer"], count=size)
        else:
            size = piece["width_um"]
            limit = limit_ma(piece["layer"], width=size)
        rows.append((piece.get("cell", ""), piece["block"], piece["net"], piece["piece"], piece["layer"], size, total,
                     limit, 100 * total / limit))
    return rows


def worst(tables):
    """Each piece's row at the run where its use is highest, with that run's name; ties go to the first run."""
    names = list(tables)
    result = []
    for index in range(len(tables[names[0]]) if names else 0):
        name = max(names, key=lambda key: tables[key][index][8])
        result.append((*tables[name][index], name))
    return result


def over(rows, use_pct=USE_LIMIT_PCT):
    return [row for row in rows if row[8] > use_pct]


def standby_name(name):
    return f"{name}_standby"


def read_runs(run_folder, names, needed, sized=None):
    """({condition: currents}, {condition: reason}) for the runs that read and those that did not.

    Each run gives two conditions: the transient with en high and the standby operating point."""
    measured, failed = {}, {}
    for name in names:
        for condition, raw, reader in ((name, RAW, lambda vectors, path: device_currents(vectors, needed, path=path, sized=sized)),
                                       (standby_name(name), STANDBY_RAW,
                                        lambda vectors, path: standby_currents(vectors, needed, path=path))):
            path = Path(run_folder) / "spec" / NAME / name / raw
            if not path.is_file():
                failed[condition] = f"no {raw} in {path.parent}"
                continue
            try:
                measured[condition] = reader(rawfile.read(path), path)
            except (ValueError, OSError) as error:
                failed[condition] = str(error)
    return measured, failed


def size_text(size):
    return f"{size}" if isinstance(size, int) else f"{size:.2f}"


def notes(rows, measured, failed, labels, command, run_folder, pieces):
    lines = ["# Current density of the drawn blocks", ""]
    cells = list(dict.fromkeys(piece["cell"] for piece in pieces))
    lines.append(
        "Every strap, finger strip, contact group and via group of the drawn blocks ("
        + ", ".join(cells) + ") is listed by its layout script beside the GDS, with the device currents it carries and "
        "its share of each. The currents are the schematic's at every combination of ss and ff, -20 and 85 C, 1.08 and "
        "1.32 V, and the LO nominal (0.3 V) and 3 dB above (0.424 V), 16 runs, each in both modes: with en high and "
        "the LO running, from a transient, and with en low and a reference current left on, from an operating point. "
        "Each corner takes the passives of the locked "
        "corner of its process and temperature (ss at 85 C those of slow_hot, ss at -20 C those of slow_cold, ff "
        f"those of fast_cold and fast_hot, all bcs). Each current with en high is averaged over the last {PERIODS} LO "
        f"periods ({PERIODS / LO_HZ * 1e9:.2f} ns) of the transient, whose two halves must agree within {SETTLE_PCT:g}% of the mean, or of the current that the device's straps are "
        "sized for where that is larger (the servo's small mirror currents still creep by a few tenths of a percent). "
        "The bench's start state, step and window are justified in Transient step, window and tolerance of each bench, "
        "section Current density. The limits are the DC "
        "averages for 11 years at 105 C of SG13G2 Process Specification, section 2.15, and rppdG2_ipspec of the "
        "kit for rppd. Each piece is listed at the condition where its use is highest, and may use at most "
        f"{USE_LIMIT_PCT:.0f}% of its limit.")
    lines.append("")
    if failed:
        lines.append(f"{len(failed)} of {len(labels)} conditions gave no currents, so the record is incomplete:")
        lines.append("")
        lines += [f"- {labels.get(name, name)}: {reason}" for name, reason in failed.items()]
        lines.append("")
    if rows:
        top = max(rows, key=lambda row: row[8])
        missed = over(rows)
        if missed:
            lines.append(f"{len(missed)} of {len(rows)} pieces are over {USE_LIMIT_PCT:.0f}%, the worst "
                         f"{top[0]} {top[3]} ({top[2]}) at {top[8]:.1f}% ({labels[top[9]]}).")
        else:
            lines.append(f"All {len(rows)} pieces are within {USE_LIMIT_PCT:.0f}%, the worst "
                         f"{top[0]} {top[3]} ({top[2]}) at {top[8]:.1f}% ({labels[top[9]]}).")
        for cell in cells:
            own = [row for row in rows if row[0] == cell]
            if own:
                worst_own = max(own, key=lambda row: row[8])
                lines.append(f"In {cell}, {len(own)} pieces, the worst {worst_own[3]} ({worst_own[2]}) at "
                             f"{worst_own[8]:.1f}%.")
        lines.append("")
    lines.append("Vias and contacts are counted per group, and the PCell's bar contacts in an rppd head are "
                 "counted as square contacts at their pitch. vdd is taken as entering at its pin on the middle of "
                 "the core's strap, and the gate, LO and bias lines that carry no DC current are not listed.")
    lines.append("")
    lines.append(f"Made by `{command}` from the runs in {run_folder} (schematic).")
    lines.append("")
    if measured:
        owner = {name: piece["cell"] for piece in pieces for name in piece["current"]}
        lines += ["## Device currents", "",
                  "The most current of each device in mA over the runs in each mode, with the condition.", "",
                  "| Cell | Device | en high (mA) | Condition | en low (mA) | Condition |", "|---|---|---|---|---|---|"]
        for device in devices(pieces):
            cells_text = []
            for standby in (False, True):
                found = {name: currents[device] for name, currents in measured.items()
                         if name.endswith("_standby") == standby and device in currents}
                if found:
                    name = max(found, key=found.get)
                    cells_text.append(f"{found[name]:.4g} | {labels[name]}")
                else:
                    cells_text.append("none read | ")
            lines.append(f"| {owner[device]} | {device} | " + " | ".join(cells_text) + " |")
        lines.append("")
    if rows:
        lines += ["## Pieces", "",
                  "| Cell | Block | Net | Piece | Layer | Width (um) or count | Current (mA) | Limit (mA) | Use (%) "
                  "| Condition |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        for cell, block, net, piece, layer, size, current, limit, use, name in rows:
            lines.append(f"| {cell} | {block} | {net} | {piece} | {layer} | {size_text(size)} | {current:.3f} | "
                         f"{limit:.3f} | {use:.1f} | {labels[name]} |")
    return "\n".join(lines) + "\n"


def record(run_folder, straps, limits, notes_path=None, command="python3 -m meas.current_density record"):
    """Read every run of the range, write the notes, and return (rows, failed conditions)."""
    pieces, sized = read_all_straps(straps)
    labels = {}
    for name, corner, level in conditions(corners(limits)):
        labels[name] = describe(corner, level)
        labels[standby_name(name)] = f"{describe(corner, level)}, en low"
    runs_list = [name for name, _, _ in conditions(corners(limits))]
    measured, failed = read_runs(run_folder, runs_list, devices(pieces), sized)
    tables = {name: table(pieces, currents) for name, currents in measured.items()}
    rows = worst(tables)
    if notes_path:
        Path(notes_path).write_text(notes(rows, measured, failed, labels, command, run_folder, pieces))
    return rows, failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.current_density", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)
    config = commands.add_parser("config", help="write the configuration of the range's runs")
    config.add_argument("output")
    commands.add_parser("corners", help="print the range's corner names, comma-separated")
    commands.add_parser("levels", help="print the LO amplitudes, comma-separated")
    post = commands.add_parser("post", help="one run's currents and worst piece")
    post.add_argument("raw")
    post.add_argument("standby_raw")
    post.add_argument("straps", nargs="+")
    whole = commands.add_parser("record", help="the record over every run of the range")
    whole.add_argument("run", help="the signoff run folder")
    whole.add_argument("straps", nargs="+")
    whole.add_argument("--notes", help="markdown file to write the record into")
    whole.add_argument("--command", dest="made_by", default="python3 -m meas.current_density record",
                       help="command named in the notes")
    args = parser.parse_args(argv)

    if args.command == "config":
        write_config(args.output)
    elif args.command == "corners":
        print(",".join(corner["name"] for corner in corners(runs.load(runs.LIMITS))))
    elif args.command == "levels":
        print(",".join(LO_LEVELS))
    elif args.command == "post":
        pieces, sized = read_all_straps(args.straps)
        needed = devices(pieces)
        path = cli.locate(args.raw)
        currents = device_currents(rawfile.read(path), needed, path=path, sized=sized)
        standby_path = cli.locate(args.standby_raw)
        standby = standby_currents(rawfile.read(standby_path), needed, path=standby_path)
        rows = table(pieces, currents) + table(pieces, standby)
        cli.report({**{f"{name}_ma": value for name, value in currents.items()},
                    **{f"{name}_standby_ma": value for name, value in standby.items() if name in STANDBY_ONLY},
                    "worst_use_pct": max(row[8] for row in rows), "pieces_over": float(len(over(rows)))})
    else:
        limits = runs.load(runs.LIMITS)
        rows, failed = record(args.run, args.straps, limits, args.notes, args.made_by)
        problems = [f"{name}: {reason}" for name, reason in failed.items()]
        missed = over(rows)
        if rows:
            cli.report({"worst_use_pct": max(row[8] for row in rows), "pieces_over": float(len(missed)),
                        "conditions_read": float(2 * len(conditions(corners(limits))) - len(failed))})
        if missed:
            problems.append(f"{len(missed)} pieces over {USE_LIMIT_PCT:.0f}% of their limit: "
                            + "; ".join(f"{row[0]} {row[1]} {row[2]} {row[3]} {row[8]:.1f}% at {row[9]}"
                                        for row in missed))
        if problems:
            print("meas.current_density: error: " + "\n".join(problems), file=sys.stderr)
            sys.exit(1)


if __name__ == "__main__":
    cli.run(main)
