import math
import re

import numpy as np
import pytest

from conftest import CASES, ROOT, figures
from meas import match

FREQUENCIES = np.linspace(4.5e9, 6.5e9, 41)
SCHEMATIC = "* The cells of bench sparam\n* core\n.subckt core a b\n.ends core\n"
EXTRACTED = "* The cells of bench sparam\n* core, extracted by Magic\n.subckt core a b\n.ends core\n"


def write_s2p(path, sdd11_of):
    """Two ports whose mixed-mode Sdd11 is sdd11_of(f): equal reflections and no coupling."""
    lines = ["! match test", "# Hz S RI R 50"]
    for freq in FREQUENCIES:
        value = sdd11_of(freq)
        lines.append(f"{freq:.6e} {value.real:.12f} {value.imag:.12f} 0 0 0 0 {value.real:.12f} {value.imag:.12f}")
    path.write_text("\n".join(lines) + "\n")


def locus(f0, depth=0.02):
    # a straight locus past the origin: |S| least at f0 with depth, between sweep points
    return lambda freq: 0.3 * (freq - f0) / 1e9 * (1 + 0.5j) + depth * (0.5 - 1j) / abs(0.5 - 1j)


@pytest.mark.parametrize("f0", [5.27e9, 5.33e9, 5.4e9])
def test_minimum_lies_between_the_points(f0):
    curve = np.array([locus(f0)(freq) for freq in FREQUENCIES])
    freq, value = match.minimum(FREQUENCIES, curve)
    assert freq == pytest.approx(f0, abs=0.2e6)
    assert abs(value) == pytest.approx(0.02, rel=1e-3)


def test_minimum_at_the_sweep_edge_fails():
    curve = np.array([locus(4.3e9)(freq) for freq in FREQUENCIES])
    with pytest.raises(match.MatchError, match="edge"):
        match.minimum(FREQUENCIES, curve)


def test_minimum_refuses_too_few_or_falling_points():
    with pytest.raises(match.MatchError):
        match.minimum(FREQUENCIES[:2], np.array([0.1, 0.2]))
    with pytest.raises(match.MatchError, match="rise"):
        match.minimum(FREQUENCIES[::-1], np.linspace(0.5, 0.1, 41) ** 2 + 0.01)


def test_impedance_of_known_reflections():
    assert match.impedance(0) == pytest.approx(100)
    assert match.impedance(1 / 3) == pytest.approx(200)
    assert match.impedance(-1 / 3) == pytest.approx(50)
    assert match.impedance(1j).imag == pytest.approx(100)
    with pytest.raises(match.MatchError):
        match.impedance(1)


def test_figures_of_a_known_file(tmp_path):
    path = tmp_path / "sparam.s2p"
    write_s2p(path, locus(5.33e9))
    found = match.figures(path)
    expected = locus(5.33e9)(5.4e9)
    assert found["sdd11_db"] == pytest.approx(20 * math.log10(abs(expected)), abs=1e-6)
    assert found["min_freq_ghz"] == pytest.approx(5.33, abs=1e-3)
    assert found["min_sdd11_db"] == pytest.approx(20 * math.log10(0.02), abs=0.01)
    zin = 100 * (1 + expected) / (1 - expected)
    assert found["zin_real_ohm"] == pytest.approx(zin.real) and found["zin_imag_ohm"] == pytest.approx(zin.imag)


def test_floating_200_ohm_reads_200_ohm():
    # Sdd11 of 1/3 at every point: its minimum is at no inner point, so only the impedance is read
    network = match.sparam.load(CASES / "series_200.s2p")
    sdd11 = match.sparam.sdd11(network, 5.4e9, 0, 1)
    assert match.impedance(sdd11) == pytest.approx(200)


def fake_run(folder, corners, cells=SCHEMATIC):
    for corner in corners:
        run = folder / "spec" / "sparam" / corner
        run.mkdir(parents=True)
        write_s2p(run / "sparam.s2p", locus(5.33e9))
        (run / "cells.spice").write_text(cells)
    (folder / "spec" / "values.csv").write_text("row,where,value\n")


def test_view_is_read_from_the_runs(tmp_path):
    fake_run(tmp_path / "a", ["typ"])
    assert match.view(tmp_path / "a") == "schematic"
    fake_run(tmp_path / "b", ["typ"], EXTRACTED)
    assert match.view(tmp_path / "b") == "extracted"
    fake_run(tmp_path / "c", ["typ"])
    (tmp_path / "c" / "spec" / "sparam" / "slow_hot").mkdir()
    (tmp_path / "c" / "spec" / "sparam" / "slow_hot" / "cells.spice").write_text(EXTRACTED)
    with pytest.raises(match.MatchError, match="one view"):
        match.view(tmp_path / "c")
    with pytest.raises(match.MatchError):
        match.view(tmp_path / "none")


def test_notes_name_lg_and_view_and_fail_on_a_missing_corner(tmp_path):
    fake_run(tmp_path, ["typ", "slow_hot", "slow_cold", "fast_cold"])
    output = tmp_path / "match.md"
    failures = match.write_notes(tmp_path, output, "make match", ROOT / "cells" / "thetamix.spice")
    text = output.read_text()
    assert failures == ["fast_hot: no sparam.s2p (not run or failed)"]
    lg = re.search(r"xlg_p \S+ \S+ inductor ind=(\S+)n", (ROOT / "cells" / "thetamix.spice").read_text()).group(1)
    assert f"Lg is {lg} nH a side" in text and "schematic netlist" in text
    assert "| fast_hot | missing |" in text
    assert "| typ | " in text and "| 5.330 |" in text


def test_read_fails_on_a_missing_or_garbled_file(tmp_path, meas_cli):
    assert meas_cli("match", "read", "sparam.s2p", folder=tmp_path).returncode == 1
    (tmp_path / "sparam.s2p").write_text("# Hz S RI R 50\n5e9 nonsense\n")
    result = meas_cli("match", "read", "sparam.s2p", folder=tmp_path)
    assert result.returncode == 1 and result.stdout == ""


def test_read_prints_the_figures(tmp_path, meas_cli):
    write_s2p(tmp_path / "sparam.s2p", locus(5.4e9))
    result = meas_cli("match", "read", "sparam.s2p", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["min_freq_ghz"] == pytest.approx(5.4, abs=1e-3)


def test_inductance_in_words():
    assert match.henries("3.35n") == "3.35 nH"
    assert match.henries("400p") == "400 pH"
    assert match.henries("1e-9") == "1e-9 H"
