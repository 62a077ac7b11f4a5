import math

import pytest

import make_touchstone
from meas import sparam
from meas.sparam import SParamError

from conftest import CASES

FILES = ["series_200.s2p", "series_200_z100.s2p", "shunt_25_150.s2p", "four_port.s4p", "ramp.s2p"]


def test_committed_files_match_their_generator(tmp_path):
    make_touchstone.generate(tmp_path)
    for name in FILES:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), f"{name} is stale"


def test_floating_resistor():
    # (R - 100) / (R + 100) with R = 200
    network = sparam.load(CASES / "series_200.s2p")
    assert sparam.sdd11(network, 5.4e9, 0, 1) == pytest.approx(1 / 3, abs=1e-12)
    assert sparam.sdd11_db(CASES / "series_200.s2p", 5.4e9) == pytest.approx(20 * math.log10(1 / 3), abs=1e-9)


def test_other_reference_is_renormalized():
    network = sparam.load(CASES / "series_200_z100.s2p")
    assert sparam.sdd11(network, 5.4e9, 0, 1) == pytest.approx(1 / 3, abs=1e-6)


def test_unequal_shunt_loads():
    # (gamma1 + gamma2) / 2 = (-1/3 + 1/2) / 2 = 1/12
    network = sparam.load(CASES / "shunt_25_150.s2p")
    assert sparam.sdd11(network, 5.4e9, 0, 1) == pytest.approx(1 / 12, abs=1e-12)
    assert sparam.sdd11_db(CASES / "shunt_25_150.s2p", 5.4e9, 1, 0) == pytest.approx(-21.5836, abs=1e-4)


def test_pair_choice_in_a_four_port():
    network = sparam.load(CASES / "four_port.s4p")

    # the floating resistor joins ports 0 and 2, in either order
    assert sparam.sdd11(network, 5.4e9, 0, 2) == pytest.approx(1 / 3, abs=1e-12)
    assert sparam.sdd11(network, 5.4e9, 2, 0) == pytest.approx(1 / 3, abs=1e-12)

    # ports 0 and 1 are unrelated: (200 / 300 - 1/3) / 2 = 1/6
    assert sparam.sdd11(network, 5.4e9, 0, 1) == pytest.approx(1 / 6, abs=1e-12)


def test_interpolation_between_points():
    # the file's reflections are linear in frequency, so 5.4 GHz is exact
    network = sparam.load(CASES / "ramp.s2p")
    gamma1 = 0.1 + 0.2j * 0.4
    gamma2 = -0.3 + 0.4 * 0.4
    assert sparam.sdd11(network, 5.4e9, 0, 1) == pytest.approx((gamma1 + gamma2) / 2, abs=1e-12)


def test_frequency_outside_the_file_fails():
    network = sparam.load(CASES / "series_200.s2p")
    with pytest.raises(SParamError, match="outside the file's range"):
        sparam.sdd11(network, 6.0e9, 0, 1)
    assert sparam.sdd11(network, 5.8e9, 0, 1) == pytest.approx(1 / 3, abs=1e-12)


def test_bad_ports_and_files_fail(tmp_path):
    network = sparam.load(CASES / "series_200.s2p")
    with pytest.raises(SParamError, match="port 2 asked for"):
        sparam.sdd11(network, 5.4e9, 0, 2)
    with pytest.raises(SParamError, match="twice"):
        sparam.sdd11(network, 5.4e9, 1, 1)

    broken = tmp_path / "broken.s2p"
    broken.write_text("# HZ S RI R 50\n5.4e9 0.1 0.2 0.3\n")
    with pytest.raises(SParamError, match="broken.s2p"):
        sparam.load(broken)
