"""Current-density record of the drawn core: each strap from the layout script against simulated device currents.

    python3 -m meas.current_density RAW STRAPS [--notes FILE --command TEXT]

RAW is the transient of benches/current_density.sp (device currents by name, LO running),
STRAPS the list that layout/core.py writes beside the GDS (core.straps.json). The limits are
those of SG13G2 Process Specification, section 2.15 (DC average, 11 years at 105 C), and
rppdG2_ipspec of the kit for rppd.
"""

import argparse
import json
import math
from pathlib import Path

from meas import cli, rawfile, tone

LO_HZ = 5.1e9
DEVICES = ("m1", "m2", "m3", "m4", "m5", "m6", "m7", "m8", "r1", "r2", "rs", "rl")
USE_LIMIT_PCT = 80.0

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


def device_currents(vectors, flo=LO_HZ, periods=100, settle_pct=1.0, path="record"):
    """Mean |current| of every device in mA over the last whole LO periods of the record.

    The window is split in halves, and a device whose halves differ by more than settle_pct
    fails, because the servo has not settled.
    """
    time = rawfile.vector(vectors, "time", path)
    time = time.real
    period = 1 / flo
    start = time[-1] - periods * period
    if periods < 2 or start < time[0]:
        raise DensityError(f"{path}: the record is shorter than {periods} LO periods")
    currents = {}
    for name in DEVICES:
        key = name if name in vectors else f"i({name})"
        values = rawfile.vector(vectors, key, path).real
        if not all(map(math.isfinite, values)):
            raise DensityError(f"{path}: {key} holds a value that is not finite")
        half = periods // 2
        first = tone.mean(time, values, start, period, half)
        second = tone.mean(time, values, start + half * period, period, periods - half)
        whole = tone.mean(time, values, start, period, periods)
        if abs(second - first) > settle_pct / 100 * abs(whole):
            raise DensityError(
                f"{path}: {key} moves from {first * 1e3:.4g} to {second * 1e3:.4g} mA across the window, not settled")
        if whole == 0:
            raise DensityError(f"{path}: {key} carries no current")
        currents[name] = abs(whole) * 1e3
    return currents


def read_straps(path):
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
    for number, piece in enumerate(pieces):
        missing = [key for key in ("block", "net", "piece", "layer", "current") if key not in piece]
        if missing or ("width_um" in piece) == ("count" in piece):
            raise DensityError(f"{path}: piece {number} lacks {', '.join(missing) or 'exactly one of width_um and count'}")
        if not isinstance(piece["current"], dict) or not piece["current"]:
            raise DensityError(f"{path}: piece {number} ({piece['piece']}) names no device current")
    return pieces


def table(pieces, currents):
    """Rows of (block, net, piece, layer, size, current mA, limit mA, use %), in list order."""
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
        rows.append((piece["block"], piece["net"], piece["piece"], piece["layer"], size, total, limit,
                     100 * total / limit))
    return rows


def over(rows, use_pct=USE_LIMIT_PCT):
    return [row for row in rows if row[7] > use_pct]


def notes(rows, currents, command, raw, periods=100, flo=LO_HZ):
    lines = ["# Current density of the drawn core", ""]
    worst = max(rows, key=lambda row: row[7])
    failed = over(rows)
    lines.append(
        "Every strap, finger strip, contact group and via group of the drawn core is listed by layout/core.py "
        "beside the GDS, with the device currents it carries and its share of each. The currents are the "
        f"schematic's at fast_cold (ff, 1.32 V, -20 C, bcs passives) with the LO running, each averaged over the last "
        f"{periods} LO periods ({periods / flo * 1e9:.1f} ns) of the transient, whose two halves agree within 1% once "
        f"the servo has settled. The limits are the DC averages for 11 years "
        f"at 105 C of SG13G2 Process Specification, section 2.15, and rppdG2_ipspec of the kit for rppd. A piece "
        f"may use at most {USE_LIMIT_PCT:.0f}% of its limit.")
    lines.append("")
    if failed:
        lines.append(f"{len(failed)} of {len(rows)} pieces are over {USE_LIMIT_PCT:.0f}%, the worst "
                     f"{worst[2]} ({worst[1]}) at {worst[7]:.1f}%.")
    else:
        lines.append(f"All {len(rows)} pieces are within {USE_LIMIT_PCT:.0f}%, the worst "
                     f"{worst[2]} ({worst[1]}) at {worst[7]:.1f}%.")
    lines.append("")
    lines.append("Vias and contacts are counted per group, and the PCell's bar contacts in an rppd head are "
                 "counted as square contacts at their pitch. vdd is taken as entering at its pin on the middle of "
                 "the strap, and the gate, LO and vbld lines carry no DC current, so they are not listed.")
    lines.append("")
    lines.append(f"Made by `{command}` from {raw}.")
    lines.append("")
    lines.append("## Device currents")
    lines.append("")
    lines.append("| Device | Current (mA) |")
    lines.append("|---|---|")
    for name in DEVICES:
        lines.append(f"| {name} | {currents[name]:.3f} |")
    lines.append("")
    lines.append("## Pieces")
    lines.append("")
    lines.append("| Block | Net | Piece | Layer | Width (um) or count | Current (mA) | Limit (mA) | Use (%) |")
    lines.append("|---|---|---|---|---|---|---|---|")
    for block, net, piece, layer, size, current, limit, use in rows:
        size_text = f"{size}" if isinstance(size, int) else f"{size:.2f}"
        lines.append(f"| {block} | {net} | {piece} | {layer} | {size_text} | {current:.3f} | {limit:.3f} | {use:.1f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.current_density", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("raw")
    parser.add_argument("straps")
    parser.add_argument("--periods", type=int, default=100, help="whole LO periods averaged (default 100)")
    parser.add_argument("--flo", type=float, default=LO_HZ, help="LO frequency in Hz (default 5.1e9)")
    parser.add_argument("--notes", help="markdown file to write the table into")
    parser.add_argument("--command", default="python3 -m meas.current_density", help="command named in the notes")
    args = parser.parse_args(argv)

    path = cli.locate(args.raw)
    currents = device_currents(rawfile.read(path), args.flo, args.periods, path=path)
    rows = table(read_straps(args.straps), currents)
    if args.notes:
        Path(args.notes).write_text(notes(rows, currents, args.command, args.raw, args.periods, args.flo))
    failed = over(rows)
    cli.report({"worst_use_pct": max(row[7] for row in rows), "pieces_over": float(len(failed))})
    if failed:
        names = "; ".join(f"{row[0]} {row[1]} {row[2]} {row[7]:.1f}%" for row in failed)
        raise DensityError(f"{len(failed)} pieces over {USE_LIMIT_PCT:.0f}% of their limit: {names}")


if __name__ == "__main__":
    cli.run(main)
