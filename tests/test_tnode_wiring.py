import os

import pytest

from meas import tnode_wiring as wiring

from conftest import CASES, fails, ok

NETLISTS = CASES / "tnode_wiring"

# extracted.spice by hand: t_p 10 + 6 + 3 + 2.5 + 1.2 + 2.3 = 25.0 fF, t_n 9.5 + 6.5 + 2 + 3.5 + 1.2 + 2 = 24.7 fF;
# the subcircuit 'other' holds 5 pF between the t nodes, which must not count
T_P_FF = 25.0
T_N_FF = 24.7


@pytest.mark.parametrize("text, farads", [
    ("1.0e-14", 1e-14), ("9.5f", 9.5e-15), ("2.3fF", 2.3e-15), ("0", 0.0), (".5p", 0.5e-12), ("3E-15", 3e-15),
    ("120a", 1.2e-16),
])
def test_values(text, farads):
    assert wiring.value(text, "case") == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text", ["six", "1.2x", "", "f"])
def test_unreadable_values_fail(text):
    with pytest.raises(wiring.WiringError, match="unreadable capacitance"):
        wiring.value(text, "case")


def test_sums_of_the_case():
    caps = wiring.capacitors(NETLISTS / "extracted.spice")
    assert len(caps) == 13
    t_p, t_n = wiring.wiring(caps, "t_p"), wiring.wiring(caps, "t_n")
    assert sum(t_p.values()) == pytest.approx(T_P_FF, rel=1e-9)
    assert sum(t_n.values()) == pytest.approx(T_N_FF, rel=1e-9)
    assert wiring.group(t_p) == pytest.approx({"s_p and s_n": 10.0, "vdd": 6.0, "out_p and out_n": 5.5, "vss": 2.3,
                                               "the other t": 1.2, "net_0_15_24_08": 0.0}, rel=1e-9)


def test_command_writes_the_notes(tmp_path, meas_cli):
    notes = tmp_path / "tnode-wiring.md"
    result = meas_cli("tnode_wiring", NETLISTS / "extracted.spice", "--notes", notes, "--command", "make tnode-wiring")
    assert ok(result) == pytest.approx({"t_p_wiring_ff": T_P_FF, "t_n_wiring_ff": T_N_FF}, rel=1e-6)
    text = notes.read_text()
    assert "The worse t node, t_p, carries 25.00 fF, within the 30 fF." in text
    assert "| s_p and s_n | 10.00 | 9.50 |" in text
    assert "| the other t | 1.20 | 1.20 |" in text
    assert "| Total | 25.00 | 24.70 |" in text
    assert "Made by `make tnode-wiring`" in text


def test_at_the_limit_passes(meas_cli):
    assert ok(meas_cli("tnode_wiring", NETLISTS / "at_limit.spice"))["t_p_wiring_ff"] == pytest.approx(30.0)


def test_over_the_limit_fails(tmp_path, meas_cli):
    notes = tmp_path / "tnode-wiring.md"
    result = meas_cli("tnode_wiring", NETLISTS / "over.spice", "--notes", notes)
    assert result.returncode == 1
    assert "t_p carries 31.00 fF, over 30 fF" in result.stderr
    assert "over the 30 fF" in notes.read_text()


@pytest.mark.parametrize("name, words", [
    ("absent.spice", "cannot read"),
    ("schematic.spice", "not an extracted netlist"),
    ("garbled.spice", "garbled.spice:9: unreadable capacitance 'six'"),
    ("no_t_n.spice", "no capacitor on t_n"),
])
def test_netlists_that_give_no_figure(meas_cli, name, words):
    fails(meas_cli("tnode_wiring", NETLISTS / name), words)


def test_netlist_without_the_core_fails(tmp_path, meas_cli):
    path = tmp_path / "core.spice"
    path.write_text((NETLISTS / "extracted.spice").read_text().replace("core", "mixer"))
    fails(meas_cli("tnode_wiring", path), "no subcircuit core")


def test_netlist_older_than_the_gds_fails(tmp_path, meas_cli):
    netlist = tmp_path / "core.spice"
    netlist.write_text((NETLISTS / "extracted.spice").read_text())
    gds = tmp_path / "core.gds"
    gds.write_bytes(b"gds")
    os.utime(netlist, (1_000_000, 1_000_000))
    fails(meas_cli("tnode_wiring", netlist, "--gds", gds), "older than")
    os.utime(gds, (900_000, 900_000))
    assert ok(meas_cli("tnode_wiring", netlist, "--gds", gds))["t_n_wiring_ff"] == pytest.approx(T_N_FF)
    fails(meas_cli("tnode_wiring", netlist, "--gds", tmp_path / "absent.gds"), "absent.gds", "no such file")
