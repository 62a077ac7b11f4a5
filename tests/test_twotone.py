import math

import pytest

import make_records
from conftest import figures
from meas import twotone
from meas.twotone import TwoToneError

FUNDAMENTALS = {300e6: 0.100, 310e6: 0.090}


def test_worse_product_in_either_order():
    # 290 MHz against 300 MHz: -30 + 10 log10(0.1 / 0.001) = -10 dBm
    # 320 MHz against 310 MHz: -30 + 10 log10(0.09 / 0.002) = -13.47 dBm
    worst, each = twotone.iip3(-30.0, FUNDAMENTALS, {290e6: 0.001, 320e6: 0.002})
    assert each[290e6] == pytest.approx(-10.0, abs=1e-9)
    assert each[320e6] == pytest.approx(-30 + 10 * math.log10(45), abs=1e-9)
    assert worst == each[320e6]

    # the same products listed the other way round
    assert twotone.iip3(-30.0, dict(reversed(FUNDAMENTALS.items())), {320e6: 0.002, 290e6: 0.001})[0] == worst

    # the lower product now the larger: -30 + 10 log10(0.1 / 0.002) = -13.01 dBm
    worst, each = twotone.iip3(-30.0, FUNDAMENTALS, {320e6: 0.001, 290e6: 0.002})
    assert worst == pytest.approx(-30 + 10 * math.log10(50), abs=1e-9)
    assert worst == each[290e6]


def test_each_product_pairs_with_its_nearer_fundamental():
    # with the pairs crossed the upper product would give -30 + 10 log10(0.1 / 0.004) = -16.0 dBm
    worst, each = twotone.iip3(-30.0, {300e6: 0.1, 310e6: 0.01}, {290e6: 0.0001, 320e6: 0.004})
    assert each[320e6] == pytest.approx(-30 + 10 * math.log10(2.5), abs=1e-9)
    assert worst == each[320e6]


def test_bad_tones_fail():
    with pytest.raises(TwoToneError, match="product at 2.9e\\+08 Hz has amplitude 0"):
        twotone.iip3(-30.0, FUNDAMENTALS, {290e6: 0.0, 320e6: 0.002})
    with pytest.raises(TwoToneError, match="fundamental"):
        twotone.iip3(-30.0, {300e6: float("nan"), 310e6: 0.09}, {290e6: 0.001})
    with pytest.raises(TwoToneError, match="as near"):
        twotone.iip3(-30.0, FUNDAMENTALS, {305e6: 0.001})
    with pytest.raises(TwoToneError, match="needed"):
        twotone.iip3(-30.0, FUNDAMENTALS, {})


def test_levels_are_printed_only_when_asked(records, meas_cli):
    tones = make_records.TWO_TONE["upper_worse"]
    plain = meas_cli("twotone", "two_tone_upper_worse.raw", "--pin", make_records.TWO_TONE_DBM, folder=records)
    assert plain.returncode == 0, plain.stderr
    assert set(figures(plain.stdout)) == {"iip3_dbm", "iip3_lower_dbm", "iip3_upper_dbm"}

    result = meas_cli("twotone", "two_tone_upper_worse.raw", "--pin", make_records.TWO_TONE_DBM, "--levels",
                      folder=records)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    for name, freq in (("fundamental_lower", 300e6), ("fundamental_upper", 310e6),
                       ("product_lower", 290e6), ("product_upper", 320e6)):
        assert printed[f"{name}_dbv"] == pytest.approx(20 * math.log10(tones[freq]), abs=1e-3)
    assert {name: printed[name] for name in figures(plain.stdout)} == figures(plain.stdout)
