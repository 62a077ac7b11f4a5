import math

import pytest

import make_records
from conftest import CASES, fails, ok

GAIN_LO_DB = 20 * math.log10(5.0)
GAIN_HI_DB = 20 * math.log10(4.5)


@pytest.mark.parametrize("raw", ["conversion_lo.raw", "conversion_ascii.raw"])
def test_conversion(records, meas_cli, raw):
    printed = ok(meas_cli("conversion", raw, folder=records))
    assert set(printed) == {"gain_db", "vif_mv", "vrf_mv", "stress_v", "stress_gd_v", "stress_gs_v", "stress_gb_v"}
    assert printed["gain_db"] == pytest.approx(GAIN_LO_DB, abs=1e-3)
    assert printed["vif_mv"] == pytest.approx(50.0, rel=1e-4)
    assert printed["vrf_mv"] == pytest.approx(10.0, rel=1e-4)
    stress = make_records.CORE_STRESS
    assert printed["stress_gd_v"] == pytest.approx(stress["gate_drain"], abs=1e-3)
    assert printed["stress_gs_v"] == pytest.approx(stress["gate_source"], abs=1e-3)
    assert printed["stress_gb_v"] == pytest.approx(stress["gate_bulk"], abs=1e-3)
    assert printed["stress_v"] == pytest.approx(max(stress.values()), abs=1e-3)


def test_conversion_without_signoff_dir(records, meas_cli):
    printed = ok(meas_cli("conversion", "conversion_lo.raw", cwd=records))
    assert printed["gain_db"] == pytest.approx(GAIN_LO_DB, abs=1e-3)


def test_conversion_failures(records, meas_cli):
    fails(meas_cli("conversion", "absent.raw", folder=records), "absent.raw", "no such file")
    fails(meas_cli("conversion", "idle.raw", folder=records), "no vector 'v(rf_p)'")
    fails(meas_cli("conversion", "conversion_lo.raw", "--start", 31e-9, folder=records), "window needs")


def test_compression(records, meas_cli):
    printed = ok(meas_cli("compression", "conversion_lo.raw", "conversion_hi.raw", folder=records))
    assert printed["gain_lo_db"] == pytest.approx(GAIN_LO_DB, abs=1e-3)
    assert printed["gain_hi_db"] == pytest.approx(GAIN_HI_DB, abs=1e-3)
    assert printed["compression_db"] == pytest.approx(GAIN_LO_DB - GAIN_HI_DB, abs=1e-3)
    assert printed["min_pair_p_ma"] == pytest.approx(0.6, abs=1e-4)
    assert printed["min_pair_n_ma"] == pytest.approx(0.7, abs=1e-4)


def test_compression_needs_both_records(records, meas_cli):
    fails(meas_cli("compression", "conversion_lo.raw", folder=records), "high")


def test_idle_offset_is_signed_and_current_feeds(records, meas_cli):
    printed = ok(meas_cli("idle", "idle.raw", folder=records))
    assert printed == {"offset_mv": pytest.approx(make_records.OFFSET_V * 1e3, abs=1e-4),
                       "idd_ma": pytest.approx(make_records.SUPPLY_A * 1e3, rel=1e-5),
                       "idd_before_ma": pytest.approx(make_records.SUPPLY_A * 1e3, rel=1e-5),
                       "idd_drift_ratio": pytest.approx(1, abs=1e-5)}


def test_idle_of_an_absorbing_supply_fails(records, meas_cli):
    fails(meas_cli("idle", "idle_reversed.raw", folder=records), "not negative")


def test_idle_window_past_the_record_fails(records, meas_cli):
    fails(meas_cli("idle", "idle.raw", "--start", "40e-9", folder=records), "window needs")


def test_idle_needs_a_period_before_its_window(records, meas_cli):
    fails(meas_cli("idle", "idle.raw", "--start", "2e-9", folder=records), "less than its own length")


def test_sparam(meas_cli):
    printed = ok(meas_cli("sparam", CASES / "four_port.s4p", "--freq", 5.4e9, "--ports", 0, 2))
    assert printed == {"sdd11_db": pytest.approx(20 * math.log10(1 / 3), abs=1e-4)}
    printed = ok(meas_cli("sparam", CASES / "four_port.s4p", "--ports", 0, 1))
    assert printed == {"sdd11_db": pytest.approx(20 * math.log10(1 / 6), abs=1e-4)}
    fails(meas_cli("sparam", CASES / "four_port.s4p", "--freq", 7e9, "--ports", 0, 2), "outside")


@pytest.mark.parametrize("case, worse", [("upper_worse", 320e6), ("lower_worse", 290e6)])
def test_twotone(records, meas_cli, case, worse):
    tones = make_records.TWO_TONE[case]
    partner = {290e6: 300e6, 320e6: 310e6}
    expected = {product: make_records.TWO_TONE_DBM + 10 * math.log10(tones[partner[product]] / tones[product])
                for product in partner}

    printed = ok(meas_cli("twotone", f"two_tone_{case}.raw", "--pin", make_records.TWO_TONE_DBM, folder=records))
    assert printed["iip3_lower_dbm"] == pytest.approx(expected[290e6], abs=1e-3)
    assert printed["iip3_upper_dbm"] == pytest.approx(expected[320e6], abs=1e-3)
    assert printed["iip3_dbm"] == pytest.approx(expected[worse], abs=1e-3)
    assert printed["iip3_dbm"] == min(printed["iip3_lower_dbm"], printed["iip3_upper_dbm"])
