import json
import math
import shutil

import tomllib

import numpy as np
import pytest

from meas import current_density as density
from meas import rawfile, runs

from conftest import CASES, ROOT, figures, ok

LO_PERIOD = 1 / 5.1e9

# device currents of the case record in mA; the pmos and rppd currents are negative,
# as the kit's models give them, and every device carries an lo ripple
CURRENTS_MA = {"m1": 1.0, "m2": 1.1, "m3": 0.3, "m4": 0.35, "m5": 0.4, "m6": 0.2, "m7": -0.6, "m8": -0.65,
               "r1": -0.55, "r2": -0.5, "rs": -0.05, "rl": -0.06}

# the case's straps, by hand with the currents above:
#   drain bar  0.5 * 1.0 = 0.5 mA on 0.2 um Metal2 (0.6 mA)       83.33 %
#   riser      1.0 mA through 4 Via2 (1.6 mA)                     62.5 %
#   strap      0.3 + 0.325 + 0.55 = 1.175 mA on 2 um Metal2 (4)   29.375 %
#   r1 strip   0.55 mA on 2 um rppd (2.4 mA)                      22.917 %
#   strips     0.25 * (0.4 + 0.2) = 0.15 mA on Metal1 (0.36 mA)   41.667 %
EXPECTED_USE = [83.333333, 62.5, 29.375, 22.916667, 41.666667]


NAMES = list(CURRENTS_MA)
# leakage with en low, in mA
STANDBY_MA = {name: 1e-5 * (index + 1) for index, name in enumerate(CURRENTS_MA)}


def write_standby_raw(path, currents=STANDBY_MA):
    names = list(currents)
    lines = ["Title: current density case, standby", "Date: today", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{k}\ti({name})\tcurrent" for k, name in enumerate(names)]
    lines.append("Values:")
    lines.append(f" 0\t{-currents[names[0]] * 1e-3:.15e}")
    lines += [f"\t{-currents[name] * 1e-3:.15e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_raw(path, currents=CURRENTS_MA, periods=120, drift=None, skip=()):
    # uneven steps, a ripple at the lo and its second harmonic, which whole periods cancel
    steps = np.concatenate([np.linspace(0, 1, 17, endpoint=False), [0.03, 0.41, 0.77]])
    time = np.unique(np.concatenate([(k + np.sort(steps)) * LO_PERIOD for k in range(periods)] + [[periods * LO_PERIOD]]))
    names = [name for name in currents if name not in skip]
    columns = [time]
    for name in names:
        level = currents[name] * 1e-3
        ripple = 0.3 * level * np.sin(2 * math.pi * time / LO_PERIOD) + 0.1 * level * np.cos(4 * math.pi * time / LO_PERIOD)
        trend = 0 if drift is None else drift * level * time / time[-1]
        columns.append(level + ripple + trend)
    lines = ["Title: current density case", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(columns)}", f"No. Points: {len(time)}", "Variables:", "\t0\ttime\ttime"]
    lines += [f"\t{k + 1}\ti({name})\tcurrent" for k, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(time)):
        lines.append(f" {point}\t{columns[0][point]:.15e}")
        lines += [f"\t{column[point]:.15e}" for column in columns[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("layer, width, count, limit", [
    ("Metal1", 0.16, None, 0.36), ("Metal1", 0.36, None, 0.36), ("Metal1", 0.5, None, 0.5),
    ("Metal2", 0.2, None, 0.6), ("Metal3", 0.3, None, 0.6), ("Metal4", 1.25, None, 2.5), ("Metal5", 2.1, None, 4.2),
    ("TopMetal1", 2.0, None, 30.0), ("rppd", 2.0, None, 2.4),
    ("Cont", None, 6, 1.8), ("Via1", None, 1, 0.4), ("Via4", None, 3, 1.2), ("TopVia1", None, 2, 2.8),
])
def test_limits(layer, width, count, limit):
    assert density.limit_ma(layer, width=width, count=count) == pytest.approx(limit, rel=1e-12)


@pytest.mark.parametrize("layer, width, count", [
    ("Metal1", 0.1, None), ("Metal2", 0.15, None), ("Metal2", None, None), ("Via1", None, 0),
    ("Via2", 0.2, None), ("Metal7", 1.0, None), ("rppd", 0.0, None), ("Cont", None, 1.5),
])
def test_impossible_sizes_fail(layer, width, count):
    with pytest.raises(density.DensityError):
        density.limit_ma(layer, width=width, count=count)


def test_device_currents_average_whole_periods(tmp_path):
    raw = write_raw(tmp_path / "case.raw")
    currents = density.device_currents(rawfile.read(raw), NAMES, periods=100, path=raw)
    assert set(currents) == set(NAMES)
    # straight lines between uneven points leave a trace of the ripple, 1e-4 of the level
    for name, expected in CURRENTS_MA.items():
        assert currents[name] == pytest.approx(abs(expected), rel=1e-3), name


def test_unsettled_record_fails(tmp_path):
    # 3% over the record is 2.5% across the window's halves
    raw = write_raw(tmp_path / "drift.raw", drift=0.03)
    with pytest.raises(density.DensityError, match="not settled"):
        density.device_currents(rawfile.read(raw), NAMES, periods=100, path=raw)


def test_short_record_fails(tmp_path):
    raw = write_raw(tmp_path / "short.raw", periods=50)
    with pytest.raises(density.DensityError, match="shorter"):
        density.device_currents(rawfile.read(raw), NAMES, periods=100, path=raw)


def test_missing_device_fails(tmp_path):
    raw = write_raw(tmp_path / "partial.raw", skip=("m7",))
    with pytest.raises(rawfile.RawFileError, match="i\\(m7\\)"):
        density.device_currents(rawfile.read(raw), NAMES, periods=100, path=raw)


def test_dead_device_fails(tmp_path):
    raw = write_raw(tmp_path / "dead.raw", currents={**CURRENTS_MA, "rs": 0.0})
    with pytest.raises(density.DensityError, match="no current"):
        density.device_currents(rawfile.read(raw), NAMES, periods=100, path=raw)


def test_table_of_the_case():
    rows = density.table(density.read_straps(CASES / "current_density_straps.json"),
                         {name: abs(value) for name, value in CURRENTS_MA.items()})
    assert [row[8] for row in rows] == pytest.approx(EXPECTED_USE, rel=1e-6)
    assert rows[0][6] == pytest.approx(0.5, rel=1e-12) and rows[0][7] == pytest.approx(0.6, rel=1e-12)
    assert [row[3] for row in density.over(rows)] == ["drain bar"]
    assert {row[0] for row in rows} == {"core"}


def scaled(factor, **changes):
    return {name: value * changes.get(name, factor) for name, value in CURRENTS_MA.items()}


def run_folder(root, currents=None, skip=(), drift=None):
    """A signoff sim run folder with a record at every condition of the range, the currents scaled by each."""
    names = [name for name, _, _ in density.conditions(density.corners(runs.load(ROOT / runs.LIMITS)))]
    for number, name in enumerate(names):
        if name in skip:
            continue
        folder = root / "spec" / density.NAME / name
        folder.mkdir(parents=True)
        write_raw(folder / density.RAW, (currents or {}).get(name, scaled(0.7 + 0.01 * number)),
                  drift=(drift or {}).get(name))
        write_standby_raw(folder / density.STANDBY_RAW)
    return names


def test_corners_take_the_passives_of_the_locked_corners():
    corners = {corner["name"]: corner for corner in density.corners(runs.load(ROOT / runs.LIMITS))}
    assert sorted(corners) == sorted(f"{process}_{temp}_{vdd}" for process in ("ss", "ff") for temp in ("cold", "hot")
                                     for vdd in ("1v08", "1v32"))
    assert {key: corners["ss_hot_1v32"][key] for key in ("process", "vdd", "temp", "res", "cap", "hbt")} == {
        "process": "ss", "vdd": 1.32, "temp": 85, "res": "bcs", "cap": "wcs", "hbt": "wcs"}
    assert {key: corners["ss_cold_1v32"][key] for key in ("res", "cap", "hbt")} == {"res": "wcs", "cap": "wcs", "hbt": "wcs"}
    assert all(corners[name][key] == "bcs" for name in corners if name.startswith("ff") for key in ("res", "cap", "hbt"))
    assert len(density.conditions(list(corners.values()))) == 16


def test_corner_without_a_locked_twin_fails():
    limits = {"corner": [{"name": "slow_hot", "process": "ss", "vdd": 1.08, "temp": 85, "res": "bcs"}]}
    with pytest.raises(density.DensityError, match="ss and -20 C"):
        density.corners(limits)


def test_config_runs_the_bench_at_every_corner(tmp_path, meas_cli):
    output = tmp_path / "current_density.toml"
    assert meas_cli("current_density", "config", output).returncode == 0
    data = tomllib.loads(output.read_text())
    assert data["name"] == "current_density" and data["kind"] == "models"
    assert [bench["name"] for bench in data["bench"]] == ["current_density"]
    assert data["bench"][0]["deck"] == "benches/current_density.sp"
    assert len(data["corner"]) == 8 and "spec" not in data
    corners = meas_cli("current_density", "corners")
    assert corners.stdout.strip() == ",".join(corner["name"] for corner in data["corner"])
    assert meas_cli("current_density", "levels").stdout.strip() == "0.3,0.424"


def test_post_prints_one_run(tmp_path, meas_cli):
    result = meas_cli("current_density", "post", write_raw(tmp_path / "case.raw"),
                      write_standby_raw(tmp_path / "standby.raw"), CASES / "current_density_straps.json")
    found = ok(result)
    assert found["worst_use_pct"] == pytest.approx(83.333, rel=1e-3) and found["pieces_over"] == 1
    assert found["m7_ma"] == pytest.approx(0.6, rel=1e-3)


def test_record_takes_each_piece_at_its_worst_run(tmp_path, meas_cli):
    # the drain bar (m1) peaks at one run, the strap (m7, m8, r1) at another
    currents = {"ff_hot_1v32_lo_amp_0.424": scaled(0.9, m1=0.95), "ff_cold_1v32_lo_amp_0.424": scaled(0.9, m7=1.2)}
    names = run_folder(tmp_path / "run", currents)
    notes = tmp_path / "notes.md"
    result = meas_cli("current_density", "record", tmp_path / "run", CASES / "current_density_straps.json",
                      "--notes", notes, "--command", "make current-density")
    assert ok(result) == pytest.approx({"worst_use_pct": 79.1667, "pieces_over": 0, "conditions_read": 32}, rel=1e-3)
    text = notes.read_text()
    assert len(names) == 16 and "All 5 pieces are within 80%" in text
    assert "| core | gm | t_p | drain bar | Metal2 | 0.20 | 0.475 | 0.600 | 79.2 | ff, 85 C, 1.32 V, LO 0.424 V |" in text
    assert "| core | load | vdd | strap | Metal2 | 2.00 | 1.148 | 4.000 | 28.7 | ff, -20 C, 1.32 V, LO 0.424 V |" in text
    assert "| core | m7 | 0.7201 | ff, -20 C, 1.32 V, LO 0.424 V | 7e-05 | ss, -20 C, 1.08 V, LO 0.3 V, en low |" in text
    assert "Made by `make current-density`" in text


def test_record_fails_on_a_piece_over(tmp_path, meas_cli):
    run_folder(tmp_path / "run", {"ss_hot_1v08_lo_amp_0.3": scaled(1.0)})
    notes = tmp_path / "notes.md"
    result = meas_cli("current_density", "record", tmp_path / "run", CASES / "current_density_straps.json",
                      "--notes", notes)
    assert result.returncode == 1
    assert figures(result.stdout)["pieces_over"] == 1
    assert "core gm t_p drain bar 83.3% at ss_hot_1v08_lo_amp_0.3" in result.stderr
    assert "1 of 5 pieces are over 80%" in notes.read_text()


@pytest.mark.parametrize("skip, drift, words", [
    (("ff_cold_1v08_lo_amp_0.3",), None, "no current_density.raw"),
    ((), {"ss_cold_1v32_lo_amp_0.424": 0.1}, "not settled"),
])
def test_record_fails_on_a_run_missing_or_unsettled(tmp_path, meas_cli, skip, drift, words):
    names = run_folder(tmp_path / "run", skip=skip, drift=drift)
    notes = tmp_path / "notes.md"
    result = meas_cli("current_density", "record", tmp_path / "run", CASES / "current_density_straps.json",
                      "--notes", notes)
    assert result.returncode == 1
    assert figures(result.stdout)["conditions_read"] == 32 - len(skip) * 2 - (1 if drift else 0)
    assert words in result.stderr
    text = notes.read_text()
    assert f"{2 * len(skip) or 1} of 32 conditions gave no currents" in text and words in text
    assert len(names) == 16


def test_record_fails_on_an_unreadable_run(tmp_path, meas_cli):
    run_folder(tmp_path / "run")
    raw = tmp_path / "run" / "spec" / density.NAME / "ff_hot_1v08_lo_amp_0.424" / density.RAW
    raw.write_text(raw.read_text()[:1000])
    result = meas_cli("current_density", "record", tmp_path / "run", CASES / "current_density_straps.json")
    assert result.returncode == 1 and "ff_hot_1v08_lo_amp_0.424" in result.stderr


def test_record_with_no_run_at_all_fails(tmp_path, meas_cli):
    notes = tmp_path / "notes.md"
    result = meas_cli("current_density", "record", tmp_path / "absent", CASES / "current_density_straps.json",
                      "--notes", notes)
    assert result.returncode == 1 and result.stdout == ""
    assert "32 of 32 conditions gave no currents" in notes.read_text()


def test_unknown_device_in_straps_fails():
    straps = density.read_straps(CASES / "current_density_straps.json")
    straps[2]["current"]["m9"] = 1.0
    with pytest.raises(density.DensityError, match="m9"):
        density.table(straps, {name: abs(value) for name, value in CURRENTS_MA.items()})


@pytest.mark.parametrize("text, match", [
    ('{"pieces": [', "not a strap list"),
    ('{"pieces": []}', "no pieces"),
    ('{"pieces": [{"block": "gm", "net": "t_p", "piece": "bar", "layer": "Metal2", "current": {"m1": 1}}]}',
     "width_um and count"),
    ('{"pieces": [{"block": "gm", "net": "t_p", "piece": "bar", "layer": "Metal2", "current": {}, "width_um": 1}]}',
     "names no device"),
])
def test_garbled_straps_fail(tmp_path, text, match):
    path = tmp_path / "straps.json"
    path.write_text(text)
    with pytest.raises(density.DensityError, match=match):
        density.read_straps(path)


def test_missing_files_fail(tmp_path, meas_cli):
    shutil.copy(CASES / "current_density_straps.json", tmp_path / "straps.json")
    result = meas_cli("current_density", "post", tmp_path / "none.raw", write_standby_raw(tmp_path / "standby.raw"),
                      tmp_path / "straps.json")
    assert result.returncode == 1 and "no such file" in result.stderr
    raw = write_raw(tmp_path / "case.raw")
    result = meas_cli("current_density", "post", raw, tmp_path / "standby.raw", tmp_path / "none.json")
    assert result.returncode == 1 and "cannot read" in result.stderr
    run_folder(tmp_path / "run")
    result = meas_cli("current_density", "record", tmp_path / "run", tmp_path / "none.json")
    assert result.returncode == 1 and "cannot read" in result.stderr


def test_truncated_record_fails(tmp_path, meas_cli):
    raw = write_raw(tmp_path / "case.raw")
    text = raw.read_text()
    raw.write_text(text[:len(text) // 2])
    result = meas_cli("current_density", "post", raw, write_standby_raw(tmp_path / "standby.raw"),
                      CASES / "current_density_straps.json")
    assert result.returncode == 1 and "truncated" in result.stderr


def test_standby_device_is_read_with_en_low(tmp_path):
    # the iref pin's pull-down carries no current with en high and the reference current with en low
    raw = write_raw(tmp_path / "case.raw", currents={**CURRENTS_MA, "moff_ref": 0.0})
    currents = density.device_currents(rawfile.read(raw), NAMES + ["moff_ref"], periods=100, path=raw)
    assert currents["moff_ref"] == 0
    standby = write_standby_raw(tmp_path / "standby.raw", {**STANDBY_MA, "moff_ref": 0.1})
    found = density.standby_currents(rawfile.read(standby), NAMES + ["moff_ref"], path=standby)
    assert found["moff_ref"] == pytest.approx(0.1, rel=1e-12) and found["m1"] == pytest.approx(1e-5, rel=1e-12)
    dead = write_standby_raw(tmp_path / "dead.raw", {**STANDBY_MA, "moff_ref": 0.0})
    with pytest.raises(density.DensityError, match="en low"):
        density.standby_currents(rawfile.read(dead), ["moff_ref"], path=dead)


def test_a_device_named_by_two_cells_fails(tmp_path):
    other = json.loads((CASES / "current_density_straps.json").read_text())
    other["cell"] = "ifbuf"
    path = tmp_path / "ifbuf.straps.json"
    path.write_text(json.dumps(other))
    with pytest.raises(density.DensityError, match="named by cells core and ifbuf"):
        density.read_all_straps([CASES / "current_density_straps.json", path])


def test_a_small_current_is_settled_against_its_sizing(tmp_path):
    # 3% over the record is 2.5% of a current that is a tenth of what its straps carry
    raw = write_raw(tmp_path / "drift.raw", drift=0.03)
    sized = {name: 10 * abs(value) for name, value in CURRENTS_MA.items()}
    currents = density.device_currents(rawfile.read(raw), NAMES, periods=100, path=raw, sized=sized)
    assert currents["m1"] == pytest.approx(1.0, rel=0.03)
    with pytest.raises(density.DensityError, match="not settled"):
        density.device_currents(rawfile.read(raw), NAMES, periods=100, path=raw,
                                sized={name: abs(value) for name, value in CURRENTS_MA.items()})
