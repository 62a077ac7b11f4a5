import pytest

import make_records
from conftest import figures


def test_two_windows_of_a_steady_offset(records, meas_cli):
    result = meas_cli("offsets", "idle.raw", folder=records)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert set(printed) == {"offset_short_mv", "offset_long_mv", "offset_gap_mv"}
    assert printed["offset_short_mv"] == pytest.approx(make_records.OFFSET_V * 1e3, abs=1e-4)
    assert printed["offset_long_mv"] == pytest.approx(make_records.OFFSET_V * 1e3, abs=1e-4)
    assert printed["offset_gap_mv"] == pytest.approx(0, abs=1e-4)


def test_windows_out_of_order_fail(records, meas_cli):
    result = meas_cli("offsets", "idle.raw", "--short", 4, "--long", 2, folder=records)
    assert result.returncode != 0
    assert result.stdout == ""


def test_long_window_past_the_record_fails(records, meas_cli):
    result = meas_cli("offsets", "idle.raw", "--long", 8, folder=records)
    assert result.returncode != 0
    assert "window needs" in result.stderr
