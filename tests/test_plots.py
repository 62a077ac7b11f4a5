import csv
import math

import numpy as np
import pytest

from meas import plots, runs

EXTRACTED = "* The cells of bench x\n* core, extracted by Magic\n.subckt core a b\n.ends core\n"
SCHEMATIC = "* The cells of bench x\n* core\n.subckt core a b\n.ends core\n"

LO_AMPS = (0.1, 0.212, 0.3, 0.424, 0.5)
LEVELS = (-40.0, -30.0, -20.0, -16.0, -12.0)
RF_MV = 5.0
IF_GAIN = 3.5


def lo_gain(corner, lo_amp):
    return {"typ": 11.0, "slow_hot": 9.0, "fast_hot": 9.5}[corner] - 20 * (lo_amp - 0.3) ** 2


def level_gain(level):
    return 11.0 - max(0.0, level + 25) * 0.2


def write_raw(path, rf_peak, if_peak, stop=33.34e-9, step=5e-12):
    time = np.arange(0, stop + step / 2, step)
    rf = rf_peak / 2 * np.sin(2 * math.pi * 5.4e9 * time)
    intermediate = if_peak / 2 * np.sin(2 * math.pi * 300e6 * time)
    table = np.column_stack([time, rf, -rf, intermediate, -intermediate])
    names = ["time", "v(rf_p)", "v(rf_n)", "v(if_p)", "v(if_n)"]
    header = ["Title: fake conversion", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


def write_s2p(path, resistance):
    gamma = (resistance - 50) / (resistance + 50)
    lines = ["! shunt resistor on each side", "# Hz S RI R 50"]
    for freq in np.linspace(4.5e9, 6.5e9, 41):
        lines.append(f"{freq:.6e} {gamma:.9f} 0 0 0 0 0 {gamma:.9f} 0")
    path.write_text("\n".join(lines) + "\n")


class FakeRun:
    """A signoff --out folder with values.csv and one folder a run."""

    def __init__(self, folder, rows, bench):
        self.spec = folder / "spec"
        self.rows = rows
        self.bench = bench
        self.entries = []
        (self.spec / bench).mkdir(parents=True)

    def add(self, where, figures, cells=EXTRACTED, files=None):
        run = plots.run_folder(self.spec, self.bench, where)
        run.mkdir()
        (run / "post.log").write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
        (run / "cells.spice").write_text(cells)
        for name, value in self.rows.items():
            self.entries.append({"row": name, "where": where, "value": f"{figures[value]:.6g}", "unit": "dB",
                                 "netlist": "schematic"})
        return run

    def write(self):
        with open(self.spec / "values.csv", "w", newline="") as handle:
            writer = csv.DictWriter(handle, ["row", "where", "value", "unit", "netlist"])
            writer.writeheader()
            writer.writerows(self.entries)
        return self.spec


def fake_lo_drive(folder, corners=plots.LO_CORNERS, lo_amps=LO_AMPS):
    run = FakeRun(folder, {"conversion_gain": "gain_db", "conversion_typ": "gain_db"}, "conversion")
    for corner in corners:
        for lo_amp in lo_amps:
            run.add(f"{corner} lo_amp={lo_amp:g}", {"gain_db": lo_gain(corner, lo_amp), "vrf_mv": RF_MV})
    return run


def fake_compression(folder, by_vrf=True):
    run = FakeRun(folder, {"conversion_gain": "gain_db"}, "conversion")
    for level in LEVELS:
        rf_peak = RF_MV * 1e-3 * 10 ** ((level + 40) / 20)
        setting = f"vrf={plots.source_amplitude(level):.10g}" if by_vrf else f"prf_dbm={level}"
        path = run.add(f"typ lo_amp=0.3 {setting}", {"gain_db": level_gain(level), "vrf_mv": rf_peak * 1e3})
        write_raw(path / "conversion.raw", rf_peak, IF_GAIN * rf_peak)
    return run


def fake_sparam(folder, resistance=100.0):
    run = FakeRun(folder, {"s11": "sdd11_db"}, "sparam")
    gamma_db = 20 * math.log10((resistance - 50) / (resistance + 50))
    for corner in plots.CORNERS:
        path = run.add(corner, {"sdd11_db": gamma_db})
        write_s2p(path / "sparam.s2p", resistance)
    return run


def fake_noise(folder, image=0.9, internal=2.5, if_side=2.0):
    run = FakeRun(folder, {"noise_figure": "nf_ssb_db"}, "noise")
    factor = 1 + image + internal + if_side
    run.add("typ", {"nf_ssb_db": 10 * math.log10(factor), "noise_factor": factor, "factor_source_image": image,
                    "factor_rf_internal": internal, "factor_if_side": if_side, "gain_db": 11.0})
    return run


@pytest.fixture
def all_runs(tmp_path):
    fake_lo_drive(tmp_path / "lo_drive").write()
    fake_compression(tmp_path / "compression").write()
    fake_sparam(tmp_path / "sparam").write()
    fake_noise(tmp_path / "noise").write()
    return tmp_path


def test_lo_drive_known_answer(tmp_path):
    spec = fake_lo_drive(tmp_path).write()
    table = plots.read_lo_drive(spec)
    assert list(table.curves) == list(plots.LO_CORNERS)
    for corner, (grid, gains) in table.curves.items():
        assert grid == list(LO_AMPS)
        assert gains == pytest.approx([lo_gain(corner, lo_amp) for lo_amp in LO_AMPS], abs=1e-4)
    assert table.source == "extracted core"


@pytest.mark.parametrize("by_vrf", [True, False])
def test_compression_known_answer(tmp_path, by_vrf):
    spec = fake_compression(tmp_path, by_vrf).write()
    table = plots.read_compression(spec)
    assert table.levels == list(LEVELS)
    assert table.reference_db == pytest.approx(11.0, abs=1e-5)
    assert table.marked_db == pytest.approx(10.0, abs=1e-5)
    # 10 dB at -20 dBm and 9.2 dB at -16 dBm, so 1 dB down at -20 dBm exactly
    assert table.input_1db == pytest.approx(-20.0, abs=1e-4)
    for halves in table.halves:
        assert halves == pytest.approx([20 * math.log10(IF_GAIN)] * 2, abs=1e-3)
    assert table.lo_amp == 0.3


def test_s11_known_answer(tmp_path):
    spec = fake_sparam(tmp_path).write()
    table = plots.read_s11(spec)
    expected = 20 * math.log10(1 / 3)
    assert list(table.curves) == list(plots.CORNERS)
    for corner, (freq, sdd) in table.curves.items():
        assert freq[0] == pytest.approx(4.5e9) and freq[-1] == pytest.approx(6.5e9)
        assert sdd == pytest.approx(np.full(41, expected), abs=1e-6)
        assert table.at_freq[corner] == pytest.approx(expected, abs=1e-6)


def test_noise_known_answer(tmp_path):
    spec = fake_noise(tmp_path).write()
    table = plots.read_noise(spec)
    assert table.parts == pytest.approx({"source_signal": 1.0, "factor_source_image": 0.9,
                                         "factor_rf_internal": 2.5, "factor_if_side": 2.0})
    assert table.nf_db == pytest.approx(10 * math.log10(6.4), abs=1e-4)


def test_source_amplitude_matches_the_deck():
    # benches/conversion.sp: vrf = sqrt(8*100*1e-3*pwr(10, prf_dbm/10))/2
    for level in (-40.0, -20.0, -12.0):
        assert plots.source_amplitude(level) == pytest.approx(math.sqrt(0.8 * 10 ** (level / 10)) / 2, rel=1e-12)
        assert plots.input_level({"vrf": float(f"{plots.source_amplitude(level):.10g}")}, "test") == level


def test_run_without_input_level_fails(tmp_path):
    run = FakeRun(tmp_path, {"conversion_gain": "gain_db"}, "conversion")
    for lo_amp in LO_AMPS:
        run.add(f"typ lo_amp={lo_amp:g}", {"gain_db": 11.0, "vrf_mv": RF_MV})
    with pytest.raises(plots.PlotError, match="neither prf_dbm nor vrf"):
        plots.read_compression(run.write())


def test_vrf_command(meas_cli):
    result = meas_cli("plots", "vrf", "--dbm=-40,-20")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "0.004472135955,0.04472135955"
    assert meas_cli("plots", "vrf", "--dbm=-40,x").returncode != 0


def test_where_field_is_parsed():
    assert plots.parse_where("slow_hot lo_amp=0.212 prf_dbm=-40.0") == ("slow_hot", {"lo_amp": 0.212,
                                                                                    "prf_dbm": -40.0})


@pytest.mark.parametrize("where", ["", "lo_amp=0.3", "typ lo_amp", "typ lo_amp=high"])
def test_garbled_where_field_fails(where):
    with pytest.raises(plots.PlotError):
        plots.parse_where(where)


def test_missing_values_file_fails(tmp_path):
    fake_lo_drive(tmp_path)
    with pytest.raises(runs.RunError, match="values.csv"):
        plots.read_lo_drive(tmp_path / "spec")


def test_empty_values_file_fails(tmp_path):
    run = fake_lo_drive(tmp_path)
    run.entries = []
    with pytest.raises(plots.PlotError, match="no values"):
        plots.read_lo_drive(run.write())


def test_crashed_run_fails(tmp_path):
    run = fake_lo_drive(tmp_path)
    spec = run.write()
    (plots.run_folder(spec, "conversion", "typ lo_amp=0.5") / "post.log").write_text("Error: timestep too small\n")
    with pytest.raises(plots.PlotError, match="printed no gain_db"):
        plots.read_lo_drive(spec)


def test_run_without_value_fails(tmp_path):
    run = fake_lo_drive(tmp_path)
    run.entries = [entry for entry in run.entries if entry["where"] != "fast_hot lo_amp=0.1"]
    with pytest.raises(plots.PlotError, match="runs with no value"):
        plots.read_lo_drive(run.write())


def test_missing_corner_fails(tmp_path):
    spec = fake_lo_drive(tmp_path, corners=("typ", "slow_hot")).write()
    with pytest.raises(plots.PlotError, match="no runs at fast_hot"):
        plots.read_lo_drive(spec)


def test_sweep_without_marked_points_fails(tmp_path):
    spec = fake_lo_drive(tmp_path, lo_amps=(0.1, 0.2, 0.3, 0.4, 0.5)).write()
    with pytest.raises(plots.PlotError, match="leaves out 0.212, 0.424"):
        plots.read_lo_drive(spec)


def test_mixed_netlists_fail(tmp_path):
    run = fake_lo_drive(tmp_path)
    spec = run.write()
    (plots.run_folder(spec, "conversion", "typ lo_amp=0.3") / "cells.spice").write_text(SCHEMATIC)
    with pytest.raises(plots.PlotError, match="differ in their netlists"):
        plots.read_lo_drive(spec)


def test_value_unlike_printed_figure_fails(tmp_path):
    run = fake_lo_drive(tmp_path)
    run.entries[0]["value"] = "3.0"
    with pytest.raises(plots.PlotError, match="values.csv has 3.0"):
        plots.read_lo_drive(run.write())


def test_missing_raw_file_fails(tmp_path):
    spec = fake_compression(tmp_path, by_vrf=False).write()
    (plots.run_folder(spec, "conversion", "typ lo_amp=0.3 prf_dbm=-12.0") / "conversion.raw").unlink()
    with pytest.raises(plots.PlotError, match="conversion.raw: no such file"):
        plots.read_compression(spec)


def test_truncated_raw_file_fails(tmp_path):
    spec = fake_compression(tmp_path, by_vrf=False).write()
    path = plots.run_folder(spec, "conversion", "typ lo_amp=0.3 prf_dbm=-20.0") / "conversion.raw"
    path.write_bytes(path.read_bytes()[:-1000])
    with pytest.raises(ValueError, match="truncated"):
        plots.read_compression(spec)


def test_level_not_applied_fails(tmp_path):
    spec = fake_compression(tmp_path, by_vrf=False).write()
    log = plots.run_folder(spec, "conversion", "typ lo_amp=0.3 prf_dbm=-12.0") / "post.log"
    log.write_text(log.read_text().replace(f"vrf_mv = {RF_MV * 10 ** 1.4:.6g}", f"vrf_mv = {RF_MV:.6g}"))
    with pytest.raises(plots.PlotError, match="RF amplitude at -12 dBm"):
        plots.read_compression(spec)


def test_garbled_touchstone_fails(tmp_path):
    spec = fake_sparam(tmp_path).write()
    (plots.run_folder(spec, "sparam", "slow_cold") / "sparam.s2p").write_text("# Hz S RI R 50\n5.4e9 0.3 x\n")
    with pytest.raises(ValueError, match="sparam.s2p"):
        plots.read_s11(spec)


def test_s11_unlike_printed_figure_fails(tmp_path):
    run = fake_sparam(tmp_path)
    spec = run.write()
    write_s2p(plots.run_folder(spec, "sparam", "fast_hot") / "sparam.s2p", 120.0)
    with pytest.raises(plots.PlotError, match="the run printed"):
        plots.read_s11(spec)


def test_noise_parts_that_do_not_add_up_fail(tmp_path):
    spec = fake_noise(tmp_path).write()
    log = plots.run_folder(spec, "noise", "typ") / "post.log"
    log.write_text(log.read_text().replace("factor_if_side = 2\n", "factor_if_side = 1\n"))
    with pytest.raises(plots.PlotError, match="add up"):
        plots.read_noise(spec)


def test_noise_part_missing_fails(tmp_path):
    spec = fake_noise(tmp_path).write()
    log = plots.run_folder(spec, "noise", "typ") / "post.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if "rf_internal" not in line))
    with pytest.raises(plots.PlotError, match="printed no factor_rf_internal"):
        plots.read_noise(spec)


def test_pngs_say_what_generated_them(all_runs, tmp_path, meas_cli):
    output = tmp_path / "doc"
    result = meas_cli("plots", "draw", all_runs, output)
    assert result.returncode == 0, result.stderr
    assert "nf_ssb_db = " in result.stdout
    for name in ("gain_lo_drive.png", "compression.png", "s11.png", "noise.png"):
        data = (output / name).read_bytes()
        assert data.startswith(b"\x89PNG")
        assert b"Generated by meas/plots.py" in data
        assert len(data) < plots.SIZE_LIMIT


def test_empty_table_is_not_drawn(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.draw_lo_drive(plots.LoDrive({}, "extracted core"), tmp_path / "empty.png")
    assert not (tmp_path / "empty.png").exists()


def test_cli_fails_on_missing_runs(tmp_path, meas_cli):
    result = meas_cli("plots", "draw", tmp_path / "nothing", tmp_path / "doc")
    assert result.returncode == 1
    assert "error" in result.stderr
    assert not (tmp_path / "doc").exists()


def test_source_names_every_extracted_block(tmp_path):
    for name, text in (("all", "* core, extracted by Magic\n* bias, extracted by Magic\n* ifbuf, extracted by Magic\n"),
                       ("some", "* core, extracted by Magic\n* ifbuf, extracted by Magic\n"),
                       ("none", ".subckt core\n")):
        (tmp_path / name).mkdir()
        (tmp_path / name / "cells.spice").write_text(text)
    assert plots.netlist_source([tmp_path / "all"]) == "extracted blocks"
    assert plots.netlist_source([tmp_path / "some"]) == "extracted core, ifbuf"
    assert plots.netlist_source([tmp_path / "none"]) == "schematic"
