import math
import re

import numpy as np
import pytest

from conftest import ROOT, figures, write_binary_raw
from meas import supply_wiring

CELLS = ROOT / "cells"
BENCH = ROOT / "benches" / "supply_wiring.sp"

OLD_TOP = """* top level before the strings moved
.subckt thetamix vdd vss rf_p rf_n lo_p lo_n if_p if_n iref
xcore vdd vss g_p g_n s_p s_n lg_p lg_n vbld out_p out_n core
xbias vdd vss iref rf_p rf_n rfi_p rfi_n g_p g_n lo_p lo_n lg_p lg_n out_p out_n vbld vtail bias
xifbuf vdd vss out_p out_n vtail if_p if_n ifbuf
xlg_p rfi_p g_p inductor ind=3.6n
xlg_n rfi_n g_n inductor ind=3.6n
xls_p s_p vss inductor ind=0.4n
xls_n s_n vss inductor ind=0.4n
cw_outp out_p vss 10f
cw_outn out_n vss 10f
cw_gp g_p vss 10f
cw_gn g_n vss 10f
cw_vbld vbld vss 5f
.ends thetamix
"""

OLD_CELLS = {
    "core.spice": ".subckt core vdd vss g_p g_n s_p s_n lg_p lg_n vbld out_p out_n\n.ends core\n",
    "bias.spice": ".subckt bias vdd vss iref rf_p rf_n rfi_p rfi_n g_p g_n lo_p lo_n lg_p lg_n out_p out_n "
                  "vbld vtail\n.ends bias\n",
    "ifbuf.spice": ".subckt ifbuf vdd vss out_p out_n vtail if_p if_n\n.ends ifbuf\n",
    "inductor.spice": ".subckt inductor a b ind=1n q=10 freq=5.4e9\n.ends inductor\n",
}


def old_cells(folder):
    folder.mkdir()
    for name, text in OLD_CELLS.items():
        (folder / name).write_text(text)
    (folder / "thetamix.spice").write_text(OLD_TOP)
    return folder


def bench_elements():
    return supply_wiring.element_lines(BENCH.read_text())


def test_bench_keeps_the_top_level():
    # the bench writes the top level out by hand, with the core on its own vdd and vss
    for fields in supply_wiring.bench_elements((CELLS / "thetamix.spice").read_text(), CELLS):
        assert fields in bench_elements(), " ".join(fields)


def test_bench_wiring_puts_the_core_and_its_returns_behind_the_resistors():
    lines = {fields[0]: fields for fields in bench_elements()}
    assert lines["xcore"][1:3] == ["vdd_core", "vss_core"]
    assert lines["xbias"][1:3] == ["vdd", "0"]
    # sret, the replica's source, is the bias block's 19th port; en is the last
    ports = supply_wiring.subckt_ports(CELLS)["bias"]
    assert lines["xbias"][1 + ports.index("sret")] == "vss_core"
    assert lines["xbias"][1 + ports.index("en")] == "vdd"
    assert lines["xls_p"][2] == lines["xls_n"][2] == "vss_core"
    assert lines["xifbuf"][1:3] == ["vdd", "0"]
    assert lines["rw_vdd"][1:3] == ["vdd", "vdd_core"]
    assert lines["rw_vss"][1:3] == ["vss_core", "0"]


def test_before_deck_writes_the_earlier_top_level(tmp_path):
    cells = old_cells(tmp_path / "old")
    text = supply_wiring.before_deck(BENCH.read_text(), (CELLS / "thetamix.spice").read_text(), CELLS,
                                     OLD_TOP, cells)
    lines = {fields[0]: fields for fields in supply_wiring.element_lines(text)}
    assert lines["xcore"][-3:] == ["out_p", "out_n", "core"]
    assert lines["xbias"][1:3] == ["vdd", "0"] and lines["xbias"][-2:] == ["vtail", "bias"]
    assert lines["xlg_p"][-1] == "ind=3.6n"
    assert lines["xls_p"][2] == "vss_core"
    assert "let string_top = v(vdd)" in text and "let string_foot = v(xbias.ref)" in text
    first_save = next(line for line in text.splitlines() if line.startswith("save "))
    assert "v(xbias.ref)" in first_save.split() and "v(vdd_core)" in first_save.split()
    # every other line of the bench is kept
    assert "rw_vdd vdd vdd_core {rwire}" in text and text.count("xcore ") == 1


def test_before_deck_refuses_a_bench_out_of_step(tmp_path):
    cells = old_cells(tmp_path / "old")
    bench = BENCH.read_text().replace("xls_n s_n vss_core", "xls_n s_n 0")
    with pytest.raises(supply_wiring.WiringError, match="out of step"):
        supply_wiring.before_deck(bench, (CELLS / "thetamix.spice").read_text(), CELLS, OLD_TOP, cells)


def test_an_instance_with_the_wrong_port_count_fails(tmp_path):
    cells = old_cells(tmp_path / "old")
    with pytest.raises(supply_wiring.WiringError, match="ports of core"):
        supply_wiring.bench_elements((CELLS / "thetamix.spice").read_text(), cells)


def vectors(load_top=1.08, out_cm=0.72, string_top=1.08, string_foot=0.73):
    return {name: np.array([value, value + 0.1]) for name, value in
            (("load_top", load_top), ("out_cm", out_cm), ("string_top", string_top), ("string_foot", string_foot))}


def test_drop_error_has_the_sign_of_the_load_drop_against_the_string():
    # load drop 0.36 V against 0.35 V: +2.857 %, and the other way round -2.778 %
    assert supply_wiring.drop_error_pct(vectors()) == pytest.approx(100 * 0.01 / 0.35)
    assert supply_wiring.drop_error_pct(vectors(out_cm=0.73, string_foot=0.72)) == pytest.approx(-100 * 0.01 / 0.36)
    # the load's own top counts, not the string's
    assert supply_wiring.drop_error_pct(vectors(load_top=1.068, string_foot=0.718)) == pytest.approx(
        100 * (0.348 - 0.362) / 0.362)


def test_drop_error_refuses_a_string_that_does_not_drop():
    with pytest.raises(supply_wiring.WiringError, match="string drops"):
        supply_wiring.drop_error_pct(vectors(string_foot=1.08))


def write_raw(path, names, columns):
    write_binary_raw(path, dict(zip(names, columns)), "fake wiring")


def conversion_columns(time, rf_peak, if_peak):
    rf = rf_peak / 2 * np.sin(2 * math.pi * 5.4e9 * time)
    intermediate = if_peak / 2 * np.sin(2 * math.pi * 300e6 * time)
    return [time, rf, -rf, intermediate, -intermediate]


def write_records(folder, pair_p=0.4e-3, pair_n=0.3e-3):
    time = np.arange(0, 33.34e-9 + 2.5e-12, 5e-12)
    names = ["time", "v(rf_p)", "v(rf_n)", "v(if_p)", "v(if_n)"]
    write_raw(folder / "supply_wiring_lo.raw", names, conversion_columns(time, 10e-3, 50e-3))
    dip = 1 - 0.5 * (1 + np.cos(2 * math.pi * 300e6 * time))
    extra = {
        "i_pair_p": 1e-3 - (1e-3 - pair_p) * (1 - dip),
        "i_pair_n": 1e-3 - (1e-3 - pair_n) * (1 - dip),
        "v(load_top)": np.full_like(time, 1.068),
        "out_cm": np.full_like(time, 0.718),
        "v(string_top)": np.full_like(time, 1.068),
        "v(string_foot)": np.full_like(time, 0.718),
        "supply": np.full_like(time, 1.08),
        "core_vss": np.full_like(time, 0.012),
    }
    write_raw(folder / "supply_wiring_hi.raw", names + list(extra),
              conversion_columns(time, 100e-3, 450e-3) + list(extra.values()))


@pytest.mark.parametrize("pairs", [(0.4e-3, 0.3e-3), (0.3e-3, 0.4e-3)])
def test_read_prints_the_figures(tmp_path, meas_cli, pairs):
    write_records(tmp_path, *pairs)
    result = meas_cli("supply_wiring", "read", "supply_wiring_lo.raw", "supply_wiring_hi.raw", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["compression_db"] == pytest.approx(20 * math.log10(5 / 4.5), abs=1e-3)
    assert found["min_pair_ma"] == pytest.approx(0.3, abs=1e-3)
    assert found["drop_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert found["vdd_drop_mv"] == pytest.approx(12.0)
    assert found["vss_rise_mv"] == pytest.approx(12.0)


def test_read_fails_on_missing_or_garbled_records(tmp_path, meas_cli):
    result = meas_cli("supply_wiring", "read", "supply_wiring_lo.raw", "supply_wiring_hi.raw", folder=tmp_path)
    assert result.returncode == 1
    write_records(tmp_path)
    (tmp_path / "supply_wiring_hi.raw").write_bytes(b"Title: x\nPlotname: y\n")
    result = meas_cli("supply_wiring", "read", "supply_wiring_lo.raw", "supply_wiring_hi.raw", folder=tmp_path)
    assert result.returncode == 1 and result.stdout == ""


def test_notes_mark_missing_runs(tmp_path):
    after, before = tmp_path / "after", tmp_path / "before"
    run = after / "spec" / "supply_wiring" / "slow_cold_rwire_2.0"
    run.mkdir(parents=True)
    (run / "post.log").write_text("drop_error_pct = 0.1\nmin_pair_ma = 0.03\ncompression_db = 0.7\n"
                                  "gain_lo_db = 11\nvdd_drop_mv = 12\nvss_rise_mv = 12\n")
    (tmp_path / "old.spice").write_text(OLD_TOP)
    output = tmp_path / "notes.md"
    failures = supply_wiring.write_notes(after, before, CELLS / "thetamix.spice", tmp_path / "old.spice",
                                         output, "make supply-wiring")
    text = output.read_text()
    assert len(failures) == 7
    lg = re.search(r"xlg_p \S+ \S+ inductor ind=(\S+)n", (CELLS / "thetamix.spice").read_text()).group(1)
    assert f"| after | {lg} nH | slow_cold | 2 | 0.10 | 30.0 | 0.70 |" in text
    assert "| before | 3.6 nH | slow_hot | 2 | missing" in text
