"""Porting studies on the schematic: headroom stack, bleed share and Cex sizing, into notes/porting.md.

    python3 -m meas.porting run build/porting notes/porting.md --command "make porting"
    python3 -m meas.porting notes build/porting notes/porting.md --command "make porting"
    python3 -m meas.porting stack study_stack.raw
    python3 -m meas.porting bleed study_bleed_lo.raw study_bleed_hi.raw
"""

import argparse
import datetime
import json
import math
import os
import re
import resource
import shlex
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from meas import cli, conversion, rawfile, runs, sparam, tone

CELLS = Path("cells")
INDUCTOR = Path("model/inductor.lib")

STACK_CORNERS = ("typ", "slow_hot", "slow_cold")
BLEED_SHARES = (0.0, 0.25, 0.45, 0.6, 0.72, 0.85)
# the -20 dBm run is made at typ alone, to keep the count of transients down
BLEED_CORNERS = {"typ": 1, "slow_cold": 0}
CEX_UM = (0.0, 5.0, 6.5, 8.0, 9.5, 11.0)
# MIM.a of the kit's rules
CEX_LEAST_UM = 1.14
CEX_CORNERS = ("typ", "slow_hot")
TUNE_CORNER = "typ"
DESIGN_CEX_UM = 8.0
DESIGN_LG_NH = 3.22
TUNE_FREQ = 5.4e9
REFERENCE_OHM = 100.0

# window of the stack bench: settled (from 40 ns) and early (from 20 ns), four if periods each
STACK_LATE_S = 40e-9
STACK_EARLY_S = 20e-9

FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")
RUN_LOG_FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)")
OUTCOME = re.compile(r"^(\S+) (\S+(?: \S+=\S+)?): (.*)$")


class PortingError(runs.RunError):
    """A study that cannot be set up, run or read."""


# figures of a transient with the lo running

def _window_mean(time_s, values, start):
    return tone.mean(time_s, values, start, 1 / cli.IF_HZ, 4)


def lo_running(vectors, start, path="record"):
    """Stack means, least margins and currents over four IF periods from start.

    The record holds v(vdd), the stack nodes (see node_names) and the deck's let vectors, which
    the raw file types as i(i_m1), i(i_bleed), i(i_m3), i(i_m4), v(m1_vdsat) and v(m3_vdsat).
    """
    def vector(name):
        return np.asarray(rawfile.vector(vectors, name, path), dtype=float)

    time_s = vector("time")
    names = node_names(vectors, path)
    vdd, out_p, out_n = vector("v(vdd)"), vector(names["out_p"]), vector(names["out_n"])
    t_p, s_p = vector(names["t_p"]), vector(names["s_p"])
    lg_p, lg_n = vector(names["lg_p"]), vector(names["lg_n"])
    i_m1, i_bleed = vector("i(i_m1)"), vector("i(i_bleed)")
    i_switch = vector("i(i_m3)") + vector("i(i_m4)")
    m1_margin = t_p - s_p - vector("v(m1_vdsat)")
    switch_margin = out_p - t_p - vector("v(m3_vdsat)")

    try:
        means = {name: _window_mean(time_s, values, start) for name, values in (
            ("drop", vdd - (out_p + out_n) / 2), ("out_p", out_p), ("t_p", t_p), ("s_p", s_p),
            ("switch_vds", out_p - t_p), ("m1_vds", t_p - s_p), ("m1_margin", m1_margin),
            ("i_m1", i_m1), ("i_bleed", i_bleed), ("i_switch", i_switch))}
        m1_least = tone.minimum(time_s, m1_margin, start, 1 / cli.IF_HZ, 4)
    except tone.RecordError as error:
        raise PortingError(f"{path}: {error}") from None

    # the on switch: m3 while its gate is above m4's
    stop = start + 4 / cli.IF_HZ
    on = (time_s >= start) & (time_s <= stop) & (lg_p > lg_n)
    if not on.any():
        raise PortingError(f"{path}: m3 is never on between {start:.4g} s and {stop:.4g} s")
    if not means["i_m1"] > 0:
        raise PortingError(f"{path}: m1 carries no current")

    return {
        "lo_drop_v": means["drop"],
        "lo_out_p_v": means["out_p"],
        "lo_switch_vds_v": means["switch_vds"],
        "lo_switch_margin_least_mv": 1e3 * float(np.min(switch_margin[on])),
        "lo_t_p_v": means["t_p"],
        "lo_m1_vds_v": means["m1_vds"],
        "lo_m1_margin_mv": 1e3 * means["m1_margin"],
        "lo_m1_margin_least_mv": 1e3 * m1_least,
        "lo_s_p_v": means["s_p"],
        "lo_i_m1_ma": 1e3 * means["i_m1"],
        "lo_i_bleed_ma": 1e3 * means["i_bleed"],
        "lo_i_switch_ma": 1e3 * means["i_switch"],
        "lo_share": means["i_bleed"] / means["i_m1"],
    }


def node_names(vectors, path):
    """The raw file's names of the stack nodes: under xdut in the stack bench, at the top in the bleed bench."""
    for prefix in ("xdut.", ""):
        names = {"out_p": f"v({prefix}out_p)", "out_n": f"v({prefix}out_n)", "t_p": f"v({prefix}xcore.t_p)",
                 "s_p": f"v({prefix}s_p)", "lg_p": f"v({prefix}lg_p)", "lg_n": f"v({prefix}lg_n)"}
        if all(name in vectors for name in names.values()):
            return names
    raise PortingError(f"{path}: holds neither the stack bench's nor the bleed bench's node names")


def stack_post(raw):
    path = cli.locate(raw)
    vectors = rawfile.read(path)
    late = lo_running(vectors, STACK_LATE_S, path)
    early = lo_running(vectors, STACK_EARLY_S, path)
    late["lo_drop_drift_mv"] = 1e3 * (late["lo_drop_v"] - early["lo_drop_v"])
    vbld = np.asarray(rawfile.vector(vectors, "v(xdut.vbld)", path), dtype=float)
    time_s = np.asarray(rawfile.vector(vectors, "time", path), dtype=float)
    late["lo_vbld_v"] = _window_mean(time_s, vbld, STACK_LATE_S)
    return late


def bleed_post(low, high, with_high):
    args = argparse.Namespace(start=20e-9, periods=4, period=1 / cli.IF_HZ, rf=cli.RF_HZ, intermediate=cli.IF_HZ)
    low_path = cli.locate(low)
    vectors = rawfile.read(low_path)
    figures = lo_running(vectors, args.start, low_path)
    figures["gain_db"] = conversion.gain_db(vectors, args, low_path)[0]
    if with_high:
        high_path = cli.locate(high)
        figures["gain_hi_db"] = conversion.gain_db(rawfile.read(high_path), args, high_path)[0]
        figures["compression_db"] = figures["gain_db"] - figures["gain_hi_db"]
    return figures


def compression_asked():
    """The bleed bench's compression parameter, which signoff hands over from the corner's params."""
    value = os.environ.get("SIGNOFF_COMPRESSION")
    if value is None:
        raise PortingError("SIGNOFF_COMPRESSION is unset; the corner must give the compression parameter")
    try:
        return float(value) > 0.5
    except ValueError:
        raise PortingError(f"SIGNOFF_COMPRESSION is {value!r}, not a number") from None


# modified copies of the cells

def variant_name(cex_um):
    return f"cex_{cex_um:g}"


def _replace(text, pattern, replacement, count, what):
    result, found = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if found != count:
        raise PortingError(f"{what}: expected {count} match(es) of {pattern!r}, found {found}")
    return result


def gm_copy(text, cex_um):
    """gm.spice with each Cex at cex_um square, or without Cex at zero."""
    pattern = r"^(xcex[12] \S+ \S+ cap_cmim) w=\S+ l=\S+$"
    if cex_um == 0:
        return _replace(text, pattern + r"\n", "", 2, "cells/gm.spice")
    if cex_um < CEX_LEAST_UM:
        raise PortingError(f"a cap_cmim is at least {CEX_LEAST_UM:g} um wide; {cex_um:g} um asked for")
    return _replace(text, pattern, rf"\1 w={cex_um:g}u l={cex_um:g}u", 2, "cells/gm.spice")


def thetamix_copy(text, lg_nh):
    """thetamix.spice with Lg at lg_nh, and the lumped inductor renamed coil.

    signoff takes a subcircuit named inductor inside a listed cell for the kit's inductor
    device and leaves its definition out, so the copy names it coil and includes it.
    """
    text = _replace(text, r"^(xlg_[pn] \S+ \S+) inductor ind=\S+$", rf"\1 coil ind={lg_nh:.6g}n", 2,
                    "cells/thetamix.spice")
    text = _replace(text, r"^(xls_[pn] \S+ \S+) inductor (ind=\S+)$", r"\1 coil \2", 2, "cells/thetamix.spice")
    return _replace(text, r"^(\.subckt thetamix )", r".include coil.spice\n\1", 1, "cells/thetamix.spice")


def coil_copy(text):
    text = _replace(text, r"^\.subckt inductor ", ".subckt coil ", 1, str(INDUCTOR))
    return _replace(text, r"^\.ends inductor\b", ".ends coil", 1, str(INDUCTOR))


def write_cells(folder, cex_um, lg_nh, source=CELLS, inductor=INDUCTOR):
    """Every cell of source in folder, with Cex and Lg changed, and the inductor model as coil."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    files = sorted(Path(source).glob("*.spice"))
    names = {path.name for path in files}
    for needed in ("gm.spice", "thetamix.spice"):
        if needed not in names:
            raise PortingError(f"{source}/{needed}: no such file")
    if not Path(inductor).is_file():
        raise PortingError(f"{inductor}: no such file")
    for path in files:
        text = path.read_text()
        if path.name == "gm.spice":
            text = gm_copy(text, cex_um)
        elif path.name == "thetamix.spice":
            text = thetamix_copy(text, lg_nh)
        (folder / path.name).write_text(text)
    (folder / "coil.spice").write_text(coil_copy(Path(inductor).read_text()))


# configurations

def schematic_settings(config, limits, schematic, top=False):
    """The project's settings with every cell simulated from the schematic files in schematic."""
    data = {key: value for key, value in runs.settings(config, limits).items() if key != "cell"}
    library = dict(data.get("library", {}))
    cells = list(library.get("cells", [])) + [cell["name"] for cell in config.get("cell", [])]
    if top:
        cells.append("thetamix")
    library.update(cells=cells, schematic=f"{schematic}/{{cell}}.spice", layout="")
    data["library"] = library
    return data


def study_bench(name, post):
    return {"name": name, "deck": f"benches/{name}.sp", "post": post}


def stack_config(config, limits):
    data = {"name": "porting-stack", **schematic_settings(config, limits, CELLS.as_posix())}
    data["bench"] = [study_bench("study_stack", "python3 -m meas.porting stack study_stack.raw")]
    data["corner"] = [runs.corner(limits, name) for name in STACK_CORNERS]
    return data


def bleed_config(config, limits):
    data = {"name": "porting-bleed", **schematic_settings(config, limits, CELLS.as_posix())}
    data["bench"] = [study_bench("study_bleed", "python3 -m meas.porting bleed study_bleed_lo.raw study_bleed_hi.raw")]
    data["corner"] = []
    for name, compression in BLEED_CORNERS.items():
        entry = runs.corner(limits, name)
        entry["params"] = {**entry.get("params", {}), "compression": compression}
        data["corner"].append(entry)
    return data


def cex_config(config, limits, cells_folder, corners, benches):
    name = f"porting-{Path(cells_folder).parent.name}-{Path(cells_folder).name}"
    data = {"name": name, **schematic_settings(config, limits, Path(cells_folder).as_posix(), top=True)}
    data["bench"] = runs.benches(config, limits, benches)
    data["corner"] = [runs.corner(limits, corner) for corner in corners]
    return data


HEADER = f"generated by meas/porting.py from {runs.CONFIG} and {runs.LIMITS}; do not edit"


class Layout:
    """Where each configuration, copy of the cells and run folder lies under the root."""

    def __init__(self, root):
        self.root = Path(root)

    def config(self, name):
        return self.root / "config" / f"{name}.toml"

    def cells(self, stage, variant):
        return self.root / "cells" / stage / variant

    def run(self, *parts):
        return self.root.joinpath("runs", *parts)

    @property
    def manifest(self):
        return self.root / "manifest.json"

    @property
    def tuning(self):
        return self.root / "tuning.json"

    def log(self, step):
        return self.root / "logs" / f"{step}.log"


def write_first_configs(layout):
    """The stack and bleed configurations, and the cells and configurations of the tuning runs."""
    config, limits = runs.project()
    runs.write_config(layout.config("stack"), stack_config(config, limits), [HEADER])
    runs.write_config(layout.config("bleed"), bleed_config(config, limits),
                      [HEADER, "the servo is bypassed in benches/study_bleed.sp and vbld is an ideal source"])
    for cex_um in CEX_UM:
        variant = variant_name(cex_um)
        folder = layout.cells("tune", variant)
        write_cells(folder, cex_um, DESIGN_LG_NH)
        runs.write_config(layout.config(f"tune_{variant}"),
                          cex_config(config, limits, folder, (TUNE_CORNER,), ["sparam"]),
                          [HEADER, f"Cex {cex_um:g} um square with Lg at {DESIGN_LG_NH:g} nH, to find Lg"])


# lg tuning

def input_reactance(path, freq=TUNE_FREQ):
    """Differential input reactance (ohm) from a Touchstone file."""
    value = sparam.sdd11(sparam.load(path), freq, 0, 1, path)
    if abs(1 - value) < 1e-12:
        raise PortingError(f"{path}: Sdd11 is 1, an open input")
    return (REFERENCE_OHM * (1 + value) / (1 - value)).imag


def tuned_lg_nh(reactance, design_reactance, freq=TUNE_FREQ, lg_nh=DESIGN_LG_NH):
    """Lg that gives the design's reactance: each side's Lg carries half the differential reactance."""
    return lg_nh + (design_reactance - reactance) / (2 * 2 * math.pi * freq) * 1e9


def tune(layout):
    """Lg for each Cex from the tuning runs, and the tuned cells and configurations."""
    config, limits = runs.project()
    reactances, problems = {}, []
    for cex_um in CEX_UM:
        variant = variant_name(cex_um)
        path = layout.run("tune", variant, "spec", "sparam", TUNE_CORNER, "sparam.s2p")
        try:
            reactances[variant] = input_reactance(path)
        except (OSError, ValueError) as error:
            problems.append(f"{variant}: {error}")
    design = variant_name(DESIGN_CEX_UM)
    if design not in reactances:
        raise PortingError(f"no reactance of the design point {design}, so no Lg can be found: " + "; ".join(problems))

    tuning = {}
    for cex_um in CEX_UM:
        variant = variant_name(cex_um)
        if variant not in reactances:
            continue
        lg_nh = tuned_lg_nh(reactances[variant], reactances[design])
        if not 0 < lg_nh < 20:
            problems.append(f"{variant}: Lg of {lg_nh:.3g} nH is out of reach")
            continue
        tuning[variant] = {"cex_um": cex_um, "xdd_ohm": reactances[variant], "lg_nh": lg_nh}
        folder = layout.cells("tuned", variant)
        write_cells(folder, cex_um, lg_nh)
        runs.write_config(layout.config(variant),
                          cex_config(config, limits, folder, CEX_CORNERS, ["sparam", "conversion", "noise"]),
                          [HEADER, f"Cex {cex_um:g} um square with Lg re-tuned to {lg_nh:.4g} nH"])
    layout.tuning.write_text(json.dumps({"design": design, "variants": tuning, "problems": problems}, indent=1))
    return tuning, problems


# running

def signoff_sim(config, benches, corners, out, jobs, at=None):
    command = ["signoff", "sim", str(config), *benches, "--schematic", "--corner", ",".join(corners),
               "-j", str(jobs), "--out", str(out)]
    if at:
        command += ["--at", at]
    return command


def execute(command, log):
    """Run a command with its output shown and kept; exit status and processor seconds."""
    log.parent.mkdir(parents=True, exist_ok=True)
    print("$ " + shlex.join(command), flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log, "w") as handle:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            sys.stdout.write(line)
            handle.write(line)
        status = process.wait()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return status, cpu, time.monotonic() - start


def run_all(layout, jobs):
    """Every study, each step kept in the manifest whether it failed or not."""
    # an earlier run's folders would otherwise stand in for a step that is not reached
    for stale in ("config", "cells", "runs", "logs"):
        shutil.rmtree(layout.root / stale, ignore_errors=True)
    for stale in (layout.manifest, layout.tuning):
        stale.unlink(missing_ok=True)
    steps = []

    def step(name, command):
        status, cpu, wall = execute(command, layout.log(name))
        steps.append({"step": name, "command": shlex.join(command), "status": status, "cpu_s": cpu, "wall_s": wall})
        layout.manifest.write_text(json.dumps({"steps": steps}, indent=1))
        return status

    write_first_configs(layout)
    step("stack", signoff_sim(layout.config("stack"), ["study_stack"], STACK_CORNERS, layout.run("stack"), jobs))
    step("bleed", signoff_sim(layout.config("bleed"), ["study_bleed"], tuple(BLEED_CORNERS), layout.run("bleed"),
                              jobs, at="share=" + ",".join(f"{share:g}" for share in BLEED_SHARES)))
    for cex_um in CEX_UM:
        variant = variant_name(cex_um)
        step(f"tune_{variant}", signoff_sim(layout.config(f"tune_{variant}"), ["sparam"], (TUNE_CORNER,),
                                            layout.run("tune", variant), jobs))
    try:
        tuning, problems = tune(layout)
    except PortingError as error:
        tuning, problems = {}, [str(error)]
        layout.tuning.write_text(json.dumps({"design": None, "variants": {}, "problems": problems}, indent=1))
    for variant in tuning:
        step(variant, signoff_sim(layout.config(variant), ["sparam", "conversion", "noise"], CEX_CORNERS,
                                  layout.run("cex", variant), jobs))
    return steps


# reading the runs

def read_figures(folder):
    """Figures of one run: the deck's "name = number" lines in run.log, then every line of post.log.

    A figure line whose value is not a number, or a post.log line that is not a figure, is an error.
    """
    folder = Path(folder)
    figures = {}
    log = folder / "run.log"
    if log.is_file():
        for line in log.read_text(errors="replace").splitlines():
            match = RUN_LOG_FIGURE.match(line)
            if match and match.group(1) not in figures:
                figures[match.group(1)] = _number(match.group(2), log, line)
    post = folder / "post.log"
    if post.is_file():
        for line in post.read_text(errors="replace").splitlines():
            if not line.strip():
                continue
            match = FIGURE.match(line)
            if not match:
                raise PortingError(f"{post}: not a figure line: {line!r}")
            figures[match.group(1)] = _number(match.group(2), post, line)
    return figures


def _number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise PortingError(f"{path}: not a number in {line!r}") from None
    if not math.isfinite(value):
        raise PortingError(f"{path}: not a finite number in {line!r}")
    return value


def run_figures(spec_folder, bench, run_name):
    """Figures of one run, or None when signoff left no folder for it."""
    folder = Path(spec_folder) / bench / run_name
    return read_figures(folder) if folder.is_dir() else None


def share_folder(corner, share):
    """signoff's folder for a run at --at share=VALUE, which it names from the value as a float."""
    return f"{corner}_share_{float(share)}"


class Collected:
    """Figures of every study, with what is missing."""

    def __init__(self):
        self.stack, self.bleed, self.cex = {}, {}, {}
        self.missing = []

    def take(self, store, key, figures, names, where):
        if figures is None:
            self.missing.append(f"{where}: no run folder")
            store[key] = {}
            return
        absent = [name for name in names if name not in figures]
        if absent:
            self.missing.append(f"{where}: no " + ", ".join(absent))
        store[key] = figures


STACK_REST = ["vdd_v", "drop_v", "out_p_v", "switch_vds_v", "switch_vdsat_v", "switch_margin_mv", "t_p_v",
              "m1_vds_v", "m1_vdsat_v", "m1_margin_mv", "s_p_v", "bleed_margin_mv", "vbld_v", "vlo_v", "i_m1_ma",
              "i_bleed_ma", "i_switch_ma", "share", "load_ohm", "drop_no_bleed_v", "drop_limit_v",
              "switch_share_limit"]
STACK_LO = ["lo_drop_v", "lo_out_p_v", "lo_switch_vds_v", "lo_switch_margin_least_mv", "lo_t_p_v", "lo_m1_vds_v",
            "lo_m1_margin_mv", "lo_m1_margin_least_mv", "lo_s_p_v", "lo_i_m1_ma", "lo_i_bleed_ma", "lo_i_switch_ma",
            "lo_share", "lo_drop_drift_mv", "lo_vbld_v"]
BLEED_REST = ["target_share", "vbld_v", "share", "i_m1_ma", "i_bleed_ma", "i_switch_ma", "drop_v", "t_p_v",
              "switch_margin_mv", "m1_margin_mv", "bleed_margin_mv"]
BLEED_LO = ["lo_share", "lo_i_switch_ma", "lo_drop_v", "lo_m1_margin_least_mv", "lo_switch_margin_least_mv", "gain_db"]
CEX_FIGURES = {"sparam": ["sdd11_db"], "conversion": ["gain_db", "vrf_mv"],
               "noise": ["nf_ssb_db", "gain_db", "factor_rf_internal", "factor_if_side"]}


def collect(layout):
    found = Collected()
    stack_spec = layout.run("stack", "spec")
    for corner in STACK_CORNERS:
        found.take(found.stack, corner, run_figures(stack_spec, "study_stack", corner), STACK_REST + STACK_LO,
                   f"study_stack at {corner}")

    bleed_spec = layout.run("bleed", "spec")
    for corner, compression in BLEED_CORNERS.items():
        for share in BLEED_SHARES:
            names = BLEED_REST + BLEED_LO + (["gain_hi_db", "compression_db"] if compression else [])
            found.take(found.bleed, (corner, share), run_figures(bleed_spec, "study_bleed", share_folder(corner, share)),
                       names, f"study_bleed at {corner}, share {share:g}")

    for cex_um in CEX_UM:
        variant = variant_name(cex_um)
        spec = layout.run("cex", variant, "spec")
        for corner in CEX_CORNERS:
            for bench, names in CEX_FIGURES.items():
                found.take(found.cex, (variant, corner, bench), run_figures(spec, bench, corner), names,
                           f"{bench} at {corner}, Cex {cex_um:g} um")
    return found


def load_json(path, what):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise PortingError(f"{path}: cannot read the {what} ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise PortingError(f"{path}: the {what} is garbled ({error})") from None


def failures(layout, steps):
    """One line a failed step, with the runs that signoff said failed."""
    lines = []
    for entry in steps:
        if entry["status"] == 0:
            continue
        said = []
        log = layout.log(entry["step"])
        if log.is_file():
            for line in log.read_text(errors="replace").splitlines():
                match = OUTCOME.match(line)
                if match and not re.match(r"\w+=", match.group(3)):
                    said.append(line.strip())
        detail = (": " + "; ".join(said)) if said else ""
        lines.append(f"`{entry['command']}` exited with {entry['status']}{detail}")
    return lines


# notes

def cell(value, digits=3, scale=1.0):
    if value is None:
        return "missing"
    return f"{value * scale:.{digits}f}"


def crossing(points):
    """Share at which a margin goes from negative to positive, linear between samples, or None."""
    for (share_a, margin_a), (share_b, margin_b) in zip(points, points[1:]):
        if margin_a < 0 <= margin_b:
            return share_a + (share_b - share_a) * (-margin_a) / (margin_b - margin_a)
    return None


def stack_section(found):
    lines = [
        "## Headroom stack",
        "",
        "The stack bench (benches/study_stack.sp) takes the operating point with the LO at rest at balance, "
        "then runs the LO from that point for 53 ns with the RF at rest. The LO figures are means over four IF "
        "periods from 40 ns, and the least margins are taken over the same window. The switch margin with "
        "the LO running is that of M3 while its gate is above M4's, which is least at the LO crest. VDSAT is "
        "the kit model's own (vdss) for the device itself.",
        "",
        "| Quantity | " + " | ".join(STACK_CORNERS) + " |",
        "|---" * (len(STACK_CORNERS) + 1) + "|",
    ]
    rows = [
        ("vdd (V)", "vdd_v", 3, 1), ("Load drop, LO at rest (V)", "drop_v", 3, 1),
        ("Load drop, LO running (V)", "lo_drop_v", 3, 1), ("out_p, LO at rest (V)", "out_p_v", 3, 1),
        ("out_p, LO running (V)", "lo_out_p_v", 3, 1), ("Switch VDS at balance (V)", "switch_vds_v", 3, 1),
        ("Switch VDSAT at balance (V)", "switch_vdsat_v", 3, 1),
        ("Switch VDS less VDSAT at balance (mV)", "switch_margin_mv", 0, 1),
        ("On switch VDS less VDSAT, least with the LO running (mV)", "lo_switch_margin_least_mv", 0, 1),
        ("t_p, LO at rest (V)", "t_p_v", 3, 1), ("t_p, LO running (V)", "lo_t_p_v", 3, 1),
        ("M1 VDS, LO at rest (V)", "m1_vds_v", 3, 1), ("M1 VDSAT, LO at rest (V)", "m1_vdsat_v", 3, 1),
        ("M1 VDS less VDSAT, LO at rest (mV)", "m1_margin_mv", 0, 1),
        ("M1 VDS less VDSAT, mean with the LO running (mV)", "lo_m1_margin_mv", 0, 1),
        ("M1 VDS less VDSAT, least with the LO running (mV)", "lo_m1_margin_least_mv", 0, 1),
        ("s_p (mV)", "s_p_v", 1, 1e3),
        ("Bleed VSD less VSDSAT, LO at rest (mV)", "bleed_margin_mv", 0, 1),
        ("vbld, LO at rest (V)", "vbld_v", 3, 1), ("vbld, LO running (V)", "lo_vbld_v", 3, 1),
        ("vlo (V)", "vlo_v", 3, 1),
        ("M1 current, LO at rest (mA)", "i_m1_ma", 2, 1), ("M1 current, LO running (mA)", "lo_i_m1_ma", 2, 1),
        ("Bleed current, LO at rest (mA)", "i_bleed_ma", 2, 1),
        ("Bleed current, LO running (mA)", "lo_i_bleed_ma", 2, 1),
        ("Switch-pair current, LO at rest (mA)", "i_switch_ma", 2, 1),
        ("Switch-pair current, LO running (mA)", "lo_i_switch_ma", 2, 1),
        ("Bleed share, LO at rest", "share", 3, 1), ("Bleed share, LO running", "lo_share", 3, 1),
        ("Load resistance (ohm)", "load_ohm", 0, 1),
        ("Drop of the whole M1 current in the load (V)", "drop_no_bleed_v", 3, 1),
        ("Drop that puts the switch at the edge of saturation, t_p held (V)", "drop_limit_v", 3, 1),
        ("Largest switch share of M1's current at that drop", "switch_share_limit", 3, 1),
        ("Drop drift between the windows from 20 and 40 ns (mV)", "lo_drop_drift_mv", 1, 1),
    ]
    for label, name, digits, scale in rows:
        lines.append(f"| {label} | " + " | ".join(cell(found.stack.get(corner, {}).get(name), digits, scale)
                                                  for corner in STACK_CORNERS) + " |")

    cold = found.stack.get("slow_cold", {})
    needed = ("i_m1_ma", "load_ohm", "drop_no_bleed_v", "vdd_v", "lo_share", "share", "lo_switch_margin_least_mv",
              "lo_m1_margin_least_mv")
    lines.append("")
    if all(name in cold for name in needed):
        lines.append(
            f"At slow_cold M1 carries {cold['i_m1_ma']:.2f} mA a side with the LO at rest. Through the "
            f"{cold['load_ohm']:.0f} ohm load that whole current would drop {cold['drop_no_bleed_v']:.2f} V, "
            f"against a supply of {cold['vdd_v']:.2f} V that must also hold M1's and the switch's VDS. The bleed "
            f"pair takes {cold['share']:.2f} of M1's current at rest and {cold['lo_share']:.2f} with the LO running, "
            f"so the switches carry the rest. With the servo holding the drop, the on switch keeps "
            f"{cold['lo_switch_margin_least_mv']:.0f} mV of VDS less VDSAT at the LO crest and M1 at least "
            f"{cold['lo_m1_margin_least_mv']:.0f} mV. The bleed study below shows what the switches and M1 keep "
            "at other shares.")
    else:
        lines.append("The slow_cold stack is incomplete, so the drop without the bleed cannot be given.")
    return lines


def bleed_section(found):
    lines = [
        "## Bleed share",
        "",
        "This is a study of the design space only. The bleed bench (benches/study_bleed.sp) writes the top "
        "level out by hand with the servo amplifier's output parted from the bleed gates, which an ideal "
        "source (vbld) drives instead. The servo therefore holds nothing here. For each target share "
        "I_b / I_M1 the deck sweeps vbld with the LO at rest, takes the vbld that gives that share at "
        "balance (vdd for a share of zero), prints the stack at that point, and runs a -40 dBm transient with "
        "the conversion bench's drive, length and window. The figures with the LO running are means over four "
        "IF periods from 20 ns, the window of the gain. With the LO running the share falls a little below its "
        "target, because M1's current rises with t while the bleed's gate is held. "
        "At typ a -20 dBm transient follows, and compression is the -40 dBm gain less the -20 dBm gain. The "
        "shares in the sentences under each table are the target shares.",
        "",
    ]
    for corner, compression in BLEED_CORNERS.items():
        heads = ["Target share", "vbld (V)", "Share at rest", "Share, LO running", "Switch-pair current, LO running (mA)",
                 "Load drop, LO running (V)", "M1 VDS less VDSAT at rest (mV)", "M1 least, LO running (mV)",
                 "Switch VDS less VDSAT at balance (mV)", "On switch least, LO running (mV)", "Gain (dB)"]
        if compression:
            heads.append("Compression at -20 dBm (dB)")
        lines += [f"### {corner}", "", "| " + " | ".join(heads) + " |", "|---" * len(heads) + "|"]
        for share in BLEED_SHARES:
            figures = found.bleed.get((corner, share), {})
            cells = [f"{share:g}", cell(figures.get("vbld_v")), cell(figures.get("share")),
                     cell(figures.get("lo_share")), cell(figures.get("lo_i_switch_ma"), 2),
                     cell(figures.get("lo_drop_v")), cell(figures.get("m1_margin_mv"), 0),
                     cell(figures.get("lo_m1_margin_least_mv"), 0), cell(figures.get("switch_margin_mv"), 0),
                     cell(figures.get("lo_switch_margin_least_mv"), 0), cell(figures.get("gain_db"), 2)]
            if compression:
                cells.append(cell(figures.get("compression_db"), 2))
            lines.append("| " + " | ".join(cells) + " |")
        lines += [""] + bleed_findings(found, corner, compression) + [""]
    return lines


def bleed_findings(found, corner, compression):
    points = [(share, found.bleed.get((corner, share), {})) for share in BLEED_SHARES]
    lines = []
    for label, name in (("At balance with the LO at rest the switches are", "switch_margin_mv"),
                        ("With the LO running the on switch is", "lo_switch_margin_least_mv"),
                        ("M1 at balance with the LO at rest is", "m1_margin_mv"),
                        ("With the LO running M1 is", "lo_m1_margin_least_mv")):
        series = [(share, figures[name]) for share, figures in points if name in figures]
        if len(series) < len(points):
            lines.append(f"{label} not judged at every share, since figures are missing.")
            continue
        triode = [share for share, margin in series if margin < 0]
        if not triode:
            least = min(margin for _, margin in series)
            lines.append(f"{label} in saturation at every share, by at least {least:.0f} mV.")
            continue
        edge = crossing(series)
        listed = ", ".join(f"{share:g}" for share in triode[:-1]) + (" and " if len(triode) > 1 else "") + \
            f"{triode[-1]:g}"
        where = f", and saturated from a share of about {edge:.2f}" if edge is not None else ""
        lines.append(f"{label} in triode at the share{'s' if len(triode) > 1 else ''} {listed}{where}.")
    gains = [(share, figures["gain_db"]) for share, figures in points if "gain_db" in figures]
    if gains:
        best = max(gains, key=lambda item: item[1])
        lines.append(f"The gain peaks at {best[1]:.2f} dB at a share of {best[0]:g}.")
    if compression:
        compressions = [(share, figures["compression_db"]) for share, figures in points if "compression_db" in figures]
        if compressions:
            worst = max(compressions, key=lambda item: item[1])
            lines.append(f"Compression is worst at a share of {worst[0]:g}, with {worst[1]:.2f} dB.")
    return [" ".join(lines)] if lines else []


def cex_section(found, tuning):
    variants = tuning.get("variants", {})
    lines = [
        "## Cex sizing",
        "",
        "Each point replaces both Cex of cells/gm.spice by a cap_cmim of the given side (none at zero), and "
        f"re-tunes Lg of cells/thetamix.spice so that the differential input reactance at {TUNE_FREQ / 1e9:g} GHz "
        f"at {TUNE_CORNER} equals that of the design ({DESIGN_CEX_UM:g} um with {DESIGN_LG_NH:g} nH). A first "
        "sparam run of each point with the design's Lg gives its reactance X, and the change of Lg a side is "
        "the difference of X over 2 omega, which is exact for a series inductor. The coil's Q stays 10, so its "
        "resistance grows with Lg. The modified cells are copies under build/porting/cells, and the existing "
        "sparam, conversion and noise benches run on them. Zero stands for the transconductor without Cex.",
        "",
        "| Cex side (um) | Lg (nH) | X before re-tuning (ohm) | S11 typ (dB) | S11 slow_hot (dB) | NF typ (dB) | "
        "NF slow_hot (dB) | Gain typ (dB) | Gain slow_hot (dB) | RF at the pins, typ (mV) | "
        "RF-stage noise factor, typ | IF-side noise factor, typ |",
        "|---" * 12 + "|",
    ]
    for cex_um in CEX_UM:
        variant = variant_name(cex_um)
        tuned = variants.get(variant, {})

        def figure(corner, bench, name):
            return found.cex.get((variant, corner, bench), {}).get(name)

        lines.append("| " + " | ".join([
            f"{cex_um:g}" + (" (design)" if cex_um == DESIGN_CEX_UM else ""),
            cell(tuned.get("lg_nh"), 3), cell(tuned.get("xdd_ohm"), 1),
            cell(figure("typ", "sparam", "sdd11_db"), 1), cell(figure("slow_hot", "sparam", "sdd11_db"), 1),
            cell(figure("typ", "noise", "nf_ssb_db"), 2), cell(figure("slow_hot", "noise", "nf_ssb_db"), 2),
            cell(figure("typ", "conversion", "gain_db"), 2), cell(figure("slow_hot", "conversion", "gain_db"), 2),
            cell(figure("typ", "conversion", "vrf_mv"), 2), cell(figure("typ", "noise", "factor_rf_internal"), 2),
            cell(figure("typ", "noise", "factor_if_side"), 2)]) + " |")
    lines += [
        "",
        "The gain is the project's, IF voltage over the differential voltage at the RF pins, so it follows the "
        "pin voltage as well as the transconductor. The two noise factors are the noise bench's parts of the "
        "noise factor, each over the source's own noise in the signal band: the RF stage's internal noise "
        "folded to IF, and the noise that arises at IF (loads, quad, sense and buffer).",
        "",
        cex_findings(found, variants),
    ]
    return lines


def cex_findings(found, variants):
    sentences = []
    design = variants.get(variant_name(DESIGN_CEX_UM), {})
    if "xdd_ohm" in design:
        sentences.append(f"The design itself is not exactly resonant at {TUNE_FREQ / 1e9:g} GHz: its differential "
                         f"input reactance there is {design['xdd_ohm']:.1f} ohm at {TUNE_CORNER}, and every point "
                         "keeps that reactance.")
    for corner in CEX_CORNERS:
        s11 = {cex: found.cex.get((variant_name(cex), corner, "sparam"), {}).get("sdd11_db") for cex in CEX_UM}
        nf = {cex: found.cex.get((variant_name(cex), corner, "noise"), {}).get("nf_ssb_db") for cex in CEX_UM}
        if None in s11.values() or None in nf.values():
            sentences.append(f"The best S11 and NF at {corner} cannot be named, since figures are missing.")
            continue
        best_s11 = min(s11, key=s11.get)
        best_nf = min(nf, key=nf.get)
        design_s11, design_nf = s11[DESIGN_CEX_UM], nf[DESIGN_CEX_UM]
        sentences.append(
            f"At {corner} the best S11 is {s11[best_s11]:.1f} dB at {best_s11:g} um and the lowest NF is "
            f"{nf[best_nf]:.2f} dB at {best_nf:g} um, against {design_s11:.1f} dB and {design_nf:.2f} dB at the "
            f"design's {DESIGN_CEX_UM:g} um.")
    internal = {cex: found.cex.get((variant_name(cex), "typ", "noise"), {}).get("factor_rf_internal") for cex in CEX_UM}
    if_side = {cex: found.cex.get((variant_name(cex), "typ", "noise"), {}).get("factor_if_side") for cex in CEX_UM}
    if None not in internal.values() and None not in if_side.values():
        least = min(internal, key=internal.get)
        ordered = [if_side[cex] for cex in CEX_UM]
        trend = ("grows steadily with Cex" if all(b > a for a, b in zip(ordered, ordered[1:]))
                 else f"is least at {min(if_side, key=if_side.get):g} um")
        sentences.append(f"At typ the RF stage's own noise factor is least at {least:g} um ({internal[least]:.2f}), "
                         f"while the IF-side part, referred to the input through the transconductor, {trend} "
                         f"({ordered[0]:.2f} to {ordered[-1]:.2f}).")
    gaps = []
    for cex in CEX_UM:
        conversion_gain = found.cex.get((variant_name(cex), "typ", "conversion"), {}).get("gain_db")
        noise_gain = found.cex.get((variant_name(cex), "typ", "noise"), {}).get("gain_db")
        if conversion_gain is not None and noise_gain is not None:
            gaps.append(abs(conversion_gain - noise_gain))
    if gaps:
        sentences.append(f"The noise bench's own transient agrees with the conversion bench's gain within "
                         f"{max(max(gaps), 0.001):.3f} dB at typ.")
    return " ".join(sentences)


def runs_section(layout, steps, tuning, missing):
    cpu = sum(entry["cpu_s"] for entry in steps)
    lines = [
        "## Runs",
        "",
        "| Step | Command | Exit status | Processor time (s) |",
        "|---|---|---|---|",
    ]
    lines += [f"| {entry['step']} | `{entry['command']}` | {entry['status']} | {entry['cpu_s']:.0f} |" for entry in steps]
    lines += ["", f"The runs took {cpu / 60:.1f} processor minutes in all.", "", "## Failures and missing figures", ""]
    failed = failures(layout, steps) + [f"Lg tuning: {problem}" for problem in tuning.get("problems", [])]
    problems = [f"- {line}" for line in failed] + [f"- {line}" for line in missing]
    lines += problems or ["Every run passed and every figure is present."]
    return lines, bool(problems)


def notes_text(layout, command):
    manifest = load_json(layout.manifest, "manifest")
    steps = manifest.get("steps")
    if not isinstance(steps, list) or not steps:
        raise PortingError(f"{layout.manifest}: no steps")
    tuning = load_json(layout.tuning, "Lg tuning") if layout.tuning.is_file() else {
        "variants": {}, "problems": [f"{layout.tuning}: no such file"]}
    found = collect(layout)
    date = datetime.datetime.fromtimestamp(layout.manifest.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d")

    lines = [
        "# Porting to 1.2 V",
        "",
        "These simulations show how the low-noise Gilbert mixer of Ho and Saavedra was brought from 180 nm "
        "CMOS at 2 V to sg13_lv devices at 1.2 V: what the stack from vdd to vss holds at the low supply, why "
        "the bleed pair must carry most of the transconductor's current, and how Cex sets the input match "
        "and the noise. The bias density of M1 is justified by `make gmid` (notes/gmid-sizing.md).",
        "",
        f"The runs were made with `{command}` on {date}. Every run is on the schematic (`signoff sim "
        "--schematic`), because the Cex study changes the core's cells, and the core, the bias network, the "
        "IF buffer and the lumped Lg and Ls are all simulated from their netlists with the wire loads of "
        "cells/thetamix.spice. The figures are those of the schematic and can differ from the README's, which are "
        "on the extracted core. The configurations are generated under build/porting/config from "
        f"{runs.CONFIG} with the locked corners. The stack runs at " + ", ".join(STACK_CORNERS) +
        ", the bleed study at " + ", ".join(BLEED_CORNERS) + " with the target shares "
        + ", ".join(f"{share:g}" for share in BLEED_SHARES) + ", and the Cex study at " + ", ".join(CEX_CORNERS)
        + " with Cex of " + ", ".join(f"{cex:g}" for cex in CEX_UM) + " um square.",
        "",
    ]
    lines += stack_section(found) + [""]
    lines += bleed_section(found)
    lines += cex_section(found, tuning) + [""]
    tail, failed = runs_section(layout, steps, tuning, found.missing)
    lines += tail
    return "\n".join(lines) + "\n", failed


def write_notes(root, output, command):
    text, failed = notes_text(Layout(root), command)
    Path(output).write_text(text)
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.porting", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="generate, run every study and write the notes")
    notes = commands.add_parser("notes", help="write the notes from the run folders")
    for sub in (run, notes):
        sub.add_argument("root", help="the studies' folder, build/porting")
        sub.add_argument("output", help="the notes, notes/porting.md")
        sub.add_argument("--command", dest="made_by", required=True, help="the command that made the runs")
    run.add_argument("--jobs", type=int, default=2, help="cores that signoff may use (default 2)")
    stack = commands.add_parser("stack", help="post script of benches/study_stack.sp")
    stack.add_argument("raw")
    bleed = commands.add_parser("bleed", help="post script of benches/study_bleed.sp")
    bleed.add_argument("low", help="raw file at -40 dBm")
    bleed.add_argument("high", help="raw file at -20 dBm, read where the corner asks for compression")
    args = parser.parse_args(argv)

    if args.command == "stack":
        cli.report(stack_post(args.raw))
        return
    if args.command == "bleed":
        cli.report(bleed_post(args.low, args.high, compression_asked()))
        return
    if args.command == "run":
        run_all(Layout(args.root), args.jobs)
    if write_notes(args.root, args.output, args.made_by):
        print(f"meas.porting: runs failed or figures are missing; see {args.output}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    cli.run(main)
