import shutil
import subprocess

import pytest

from meas import cost

from conftest import CASES, ROOT, fails, ok

COST = CASES / "cost"

# rc_reset.log: 5068 and 3048 points before the reset, 2032 and 2032 after it
RC_RESET_POINTS = 12180
RC_RESET_DATA_ROWS = 3037 + 3047 + 2032 + 2032

SIGNOFF_LOG = """signoff 1.6c: thetamix (models, ihp-sg13g2); logs in build/signoff/thetamix/faults/f/run
FAIL  spec         0 of 1 items passed, 48 s
SIGNOFF FAIL thetamix (not signed off): 0 passed; failed: spec
"""

MODEL_LOG = """Circuit: thetamix model: conversion gain at -40 dbm
Initial Transient Solution
No. of Data Rows : 19068
"""

EXTRACTED_CELLS = "* The cells of bench conversion\n* core, extracted by Magic\n.subckt core a b\n.ends\n* bias\n"
SCHEMATIC_CELLS = "* The cells of bench conversion\n* core\n.subckt core a b\n.ends\n"


def log_of(*lines):
    return "\n".join(lines) + "\n"


def put(folder, name, deck_text="t\n.control\ntran 1p 1n\nrusage accept\n.endc\n.end\n", log_text=None,
        cells=EXTRACTED_CELLS):
    folder.mkdir(parents=True, exist_ok=True)
    stem = name.removesuffix(".sp")
    (folder / name).write_text(deck_text)
    if log_text is not None:
        (folder / f"{stem}.log").write_text(log_text)
    if cells is not None:
        (folder / "cells.spice").write_text(cells)


def reading_log(points):
    return log_of("Circuit: t", "Initial Transient Solution", f"No. of Data Rows : {points}",
                  f"Accepted timepoints = {points}")


def signoff_tree(root):
    """A signoff run folder: deck benches, a command bench, a fault, a fault without simulation."""
    rc = (COST / "rc_reset.log").read_text()
    deck = (COST / "rc_reset.sp").read_text()
    spec = root / "spec"
    put(spec / "conversion" / "typ", "run.sp", deck, rc)
    put(spec / "conversion" / "typ_lo_amp_0.212", "run.sp", deck, reading_log(1000))
    put(spec / "idle" / "typ_sample_1", "run.sp", log_text=reading_log(300), cells=SCHEMATIC_CELLS)
    put(spec / "idle" / "typ_sample_2", "run.sp", log_text=reading_log(500), cells=SCHEMATIC_CELLS)
    put(spec / "sparam" / "typ", "run.sp", "s\n.control\nac lin 5 1e9 2e9\n.endc\n.end\n",
        log_of("Circuit: s", "No. of Data Rows : 5"))
    (spec / "conversion" / "typ" / "post.log").write_text("gain_db = 11.8\n")

    bench = spec / "model" / "typ"
    put(bench, "fit_tnode.sp", log_text=reading_log(700))
    put(bench, "fit_op.sp", "f\n.control\nop\n.endc\n.end\n", log_of("Circuit: f", "No. of Data Rows : 1"))
    put(bench, "model_conversion.sp", "m\n.include model.card\n.control\ntran 1p 1n\n.endc\n.end\n", MODEL_LOG)
    (bench / "command.log").write_text("gain_error_db = 0.09\n")

    fault = root / "faults" / "bleed"
    put(fault / "run" / "spec" / "conversion" / "typ", "run.sp", deck, reading_log(900))
    (fault / "run.log").write_text(SIGNOFF_LOG)
    (fault / "patch.log").write_text("patching file cells/bias.spice\n")
    (root / "faults" / "crossed_lo_layout").mkdir(parents=True)
    (root / "cells" / "core").mkdir(parents=True)
    (root / "cells" / "core" / "extract.log").write_text("Extracting core into core.ext:\n")
    (root / "report.json").write_text('{"name": "thetamix", "verdict": "PASS"}')
    return root


def times_file(path, text="0m1.500s 0m0.250s\n61m30.000s 2m0.000s\n"):
    path.write_text(text)
    return path


# reading the logs

def test_real_log_counts_accepted_points_across_a_reset():
    assert cost.accepted_points((COST / "rc_reset.log").read_text(), "rc_reset.log") == (RC_RESET_POINTS, 4)


def test_real_log_count_is_not_the_data_rows():
    rows = sum(int(line.split(":")[1]) for line in (COST / "rc_reset.log").read_text().splitlines()
               if line.startswith("No. of Data Rows") and int(line.split(":")[1]) > 16)
    assert rows == RC_RESET_DATA_ROWS
    assert rows < RC_RESET_POINTS


def test_ngspice_gives_the_stored_count(tmp_path):
    shutil.copy(COST / "rc_reset.sp", tmp_path)
    run = subprocess.run(["ngspice", "-b", "rc_reset.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert cost.accepted_points(run.stdout + run.stderr, "rc_reset") == (RC_RESET_POINTS, 4)


def test_real_log_without_its_last_reading_fails():
    with pytest.raises(cost.CostError, match=r"rc_no_reading.log:\d+: transient with no 'Accepted timepoints' "
                                             r"reading after it"):
        cost.accepted_points((COST / "rc_no_reading.log").read_text(), "rc_no_reading.log")


@pytest.mark.parametrize("lines, words", [
    (("Initial Transient Solution", "Initial Transient Solution", "Accepted timepoints = 10"),
     "before the next transient"),
    (("Initial Transient Solution", "Circuit: again", "Initial Transient Solution", "Accepted timepoints = 10"),
     "before the circuit is loaded again"),
    (("Initial Transient Solution", "Reset re-loads circuit t"), "before the circuit is loaded again"),
    (("Initial Transient Solution", "Accepted timepoints = 10", "Initial Transient Solution",
      "Accepted timepoints = 4"), "count falls from 10 to 4"),
    (("Accepted timepoints = 10",), "with no transient before it"),
    (("Initial Transient Solution", "Accepted timepoints = many"), "unreadable count"),
])
def test_log_that_cannot_be_counted(lines, words):
    with pytest.raises(cost.CostError, match=words):
        cost.accepted_points(log_of("Circuit: t", *lines), "case.log")


def test_uic_transient_and_reading_with_no_transient_in_between():
    text = log_of("Circuit: t", "Operating point simulation skipped by 'uic',", "Accepted timepoints = 7",
                  "Accepted timepoints = 7", "Initial Transient Solution", "Accepted timepoints = 12")
    assert cost.accepted_points(text, "case.log") == (12, 2)


# scanning folders

def test_signoff_tree(tmp_path):
    result = cost.scan(signoff_tree(tmp_path / "thetamix"))
    counted = {(run.fault, run.bench, run.deck, run.name): run.points for run in result.runs}
    assert counted == {
        ("", "conversion", "run.sp", "typ"): RC_RESET_POINTS,
        ("", "conversion", "run.sp", "typ_lo_amp_0.212"): 1000,
        ("", "idle", "run.sp", "typ_sample_1"): 300,
        ("", "idle", "run.sp", "typ_sample_2"): 500,
        ("", "sparam", "run.sp", "typ"): 0,
        ("", "model", "fit_tnode.sp", "typ"): 700,
        ("", "model", "fit_op.sp", "typ"): 0,
        ("bleed", "conversion", "run.sp", "typ"): 900,
    }
    assert [(run.bench, run.deck) for run in result.model_runs] == [("model", "model_conversion.sp")]
    assert result.faults == ["bleed", "crossed_lo_layout"]
    assert result.other_logs == 5
    assert result.config == "signoff run of thetamix, PASS"
    netlists = {run.bench: run.netlist for run in result.runs}
    assert netlists["conversion"] == "extracted core"
    assert netlists["idle"] == "schematic"


def test_folder_without_spec_layout(tmp_path):
    put(tmp_path / "tt_27", "gmid.sp", log_text=reading_log(40), cells=None)
    [run] = cost.scan(tmp_path).runs
    assert (run.fault, run.bench, run.name, run.points, run.netlist) == ("", "gmid", "tt_27", 40, "not recorded")


def test_missing_folder(tmp_path):
    with pytest.raises(cost.CostError, match="no such folder"):
        cost.scan(tmp_path / "absent")


def test_folder_with_no_simulation(tmp_path):
    (tmp_path / "post.log").write_text("gain_db = 1\n")
    with pytest.raises(cost.CostError, match="no simulation log"):
        cost.scan(tmp_path)


def test_deck_without_its_log(tmp_path):
    put(tmp_path / "spec" / "conversion" / "typ", "run.sp")
    with pytest.raises(cost.CostError, match="run.sp: deck with no log beside it"):
        cost.scan(tmp_path)


def test_run_folder_without_a_deck_run(tmp_path):
    folder = tmp_path / "spec" / "model" / "slow_hot"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("python3 -m meas.model: error: no netlist\n")
    put(tmp_path / "spec" / "model" / "typ", "fit_tnode.sp", log_text=reading_log(700))
    with pytest.raises(cost.CostError, match="slow_hot: run folder with no deck run in it"):
        cost.scan(tmp_path)


def test_ngspice_log_without_a_deck_is_not_skipped(tmp_path):
    folder = tmp_path / "spec" / "model" / "typ"
    folder.mkdir(parents=True)
    (folder / "stray.log").write_text(reading_log(50))
    with pytest.raises(cost.CostError, match="stray.log: ngspice log with no deck beside it"):
        cost.scan(tmp_path)


def test_deck_with_a_transient_and_a_log_with_none(tmp_path):
    put(tmp_path / "spec" / "wake" / "typ", "run.sp", log_text=log_of("Circuit: t", "Error: no such vector"))
    with pytest.raises(cost.CostError, match="holds a transient and the log shows none"):
        cost.scan(tmp_path)


def test_transient_without_reading_names_the_log(tmp_path):
    folder = tmp_path / "spec" / "powerup" / "slow_hot"
    put(folder, "run.sp", log_text=log_of("Circuit: t", "Initial Transient Solution", "No. of Data Rows : 9"))
    with pytest.raises(cost.CostError, match=str(folder / "run.log")):
        cost.scan(tmp_path)


def test_model_deck_that_includes_the_cells_is_not_left_out(tmp_path):
    put(tmp_path / "spec" / "model" / "typ", "model_twotone.sp",
        "m\n.include /x/cells.spice\n.control\ntran 1p 1n\n.endc\n.end\n", MODEL_LOG)
    with pytest.raises(cost.CostError, match="listed as a deck of the model alone"):
        cost.scan(tmp_path)


# the job's processor time

def test_times_from_bash(tmp_path):
    path = tmp_path / "times.txt"
    subprocess.run(["bash", "-c", f"times > {path}"], check=True)
    times = cost.parse_times(path)
    assert set(times) == {"shell", "children"}
    assert all(value >= 0 for pair in times.values() for value in pair)


def test_times_values(tmp_path):
    times = cost.parse_times(times_file(tmp_path / "times.txt"))
    assert times == {"shell": (1.5, 0.25), "children": (3690.0, 120.0)}


@pytest.mark.parametrize("text, words", [
    ("0m1.500s 0m0.250s\n", "1 lines, two expected"),
    ("0m1.500s 0m0.250s\n61m30s\n", "unreadable line"),
    ("user 1.5\nsys 0.2\n", "unreadable line"),
])
def test_times_unparsed(tmp_path, text, words):
    with pytest.raises(cost.CostError, match=words):
        cost.parse_times(times_file(tmp_path / "times.txt", text))


# the command

def test_command_writes_the_notes(tmp_path, meas_cli):
    tree = signoff_tree(tmp_path / "thetamix")
    notes = tmp_path / "ci-cost.md"
    result = meas_cli("cost", tree, "--times", times_file(tmp_path / "times.txt"), "--notes", notes,
                      "--command", "make cost")
    total = RC_RESET_POINTS + 1000 + 300 + 500 + 700 + 900
    assert ok(result) == {"time_points": total, "processor_minutes": pytest.approx(63.5, abs=0.05)}
    text = notes.read_text()
    first = text.splitlines()[2]
    assert first.startswith(f"Written by `make cost` from {tree} on ")
    assert "nproc " in first
    assert f"| all | | 8 | {total:,} |" in text
    assert "| bleed | conversion | run.sp | extracted core | 1 | 900 | 900 | 900 | 900 | 5.8% |" in text
    assert "| crossed_lo_layout | | | | 0 | | | | 0 | 0% |" in text
    assert "|  | idle | run.sp | schematic | 2 | 300 | 400 | 500 | 800 | 5.1% |" in text
    assert "model_conversion.sp of model, 1 run" in text
    assert "within the budget" in text


def test_command_over_budget(tmp_path, meas_cli):
    tree = signoff_tree(tmp_path / "thetamix")
    notes = tmp_path / "ci-cost.md"
    result = meas_cli("cost", tree, "--times", times_file(tmp_path / "times.txt"), "--notes", notes,
                      "--budget", "10000")
    assert result.returncode != 0
    assert "time_points = 15580" in result.stdout
    assert "over the budget of 10,000" in result.stderr
    assert "over the budget" in notes.read_text()


def test_command_without_times(tmp_path, meas_cli):
    tree = signoff_tree(tmp_path / "thetamix")
    fails(meas_cli("cost", tree, "--times", tmp_path / "absent.txt"), "absent.txt", "no such file")


def test_command_with_a_bad_log(tmp_path, meas_cli):
    tree = signoff_tree(tmp_path / "thetamix")
    shutil.copy(COST / "rc_no_reading.log", tree / "spec" / "conversion" / "typ" / "run.log")
    notes = tmp_path / "ci-cost.md"
    fails(meas_cli("cost", tree, "--times", times_file(tmp_path / "times.txt"), "--notes", notes),
          "run.log", "no 'Accepted timepoints' reading")
    assert not notes.exists()


def test_command_with_the_model_alone(tmp_path, meas_cli):
    put(tmp_path / "run" / "spec" / "model" / "typ", "model_conversion.sp",
        "m\n.control\ntran 1p 1n\n.endc\n.end\n", MODEL_LOG)
    fails(meas_cli("cost", tmp_path / "run", "--times", times_file(tmp_path / "times.txt")),
          "no transistor-level run")


def test_command_with_a_missing_folder(tmp_path, meas_cli):
    fails(meas_cli("cost", tmp_path / "absent", "--times", times_file(tmp_path / "times.txt")), "no such folder")


# the current-density runs that ci starts with signoff sim

def sim_tree(root):
    """A signoff sim run folder of the current-density bench: spec/ with values.csv, no report.json."""
    spec = root / "spec"
    for name, points in (("ff_hot_1v32_lo_amp_0.424", 2900), ("ss_cold_1v08_lo_amp_0.3", 2700)):
        put(spec / "current_density" / name, "run.sp", log_text=reading_log(points), cells=SCHEMATIC_CELLS)
        (spec / "current_density" / name / "post.log").write_text("worst_use_pct = 79.5\n")
    (spec / "values.csv").write_text("bench,corner,figure,value\n")
    return root


def test_sim_folder_is_counted_and_named(tmp_path, meas_cli):
    tree = signoff_tree(tmp_path / "thetamix")
    sim = sim_tree(tmp_path / "current_density")
    notes = tmp_path / "ci-cost.md"
    result = meas_cli("cost", tree, sim, "--times", times_file(tmp_path / "times.txt"), "--notes", notes)
    total = RC_RESET_POINTS + 1000 + 300 + 500 + 700 + 900 + 2900 + 2700
    assert ok(result)["time_points"] == total
    text = notes.read_text()
    assert f"| {sim} | signoff sim, no verdict | 2 | 5,600 |" in text
    assert "|  | current_density | run.sp | schematic | 2 | 2,700 | 2,800 | 2,900 | 5,600 |" in text


def test_make_cost_counts_the_current_density_runs():
    makefile = (ROOT / "Makefile").read_text()
    assert "DENSITY := build/current_density" in makefile
    folders = next(line for line in makefile.splitlines() if line.startswith("COST_FOLDERS :="))
    assert folders.split()[-1] == "$(DENSITY)/run"
    assert "--out $(DENSITY)/run" in makefile


def test_ci_runs_the_records_between_signoff_and_cost():
    steps = [line.strip() for line in (ROOT / ".ci" / "run").read_text().splitlines()
             if line.strip().startswith("make ")]
    assert steps.index("make signoff") < steps.index("make current-density") < steps.index("make cost")
    assert steps.index("make signoff") < steps.index("make tnode-wiring") < steps.index("make cost")
