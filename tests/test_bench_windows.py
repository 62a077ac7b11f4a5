import inspect
import math
import re

import numpy as np
import pytest

from conftest import ROOT
from meas import current_density, tone, wake

IF_HZ = 300e6
PERIOD = 1 / IF_HZ
LO_PERIOD = 1 / 5.1e9
EN_EDGE = 100e-12

# the slowest corner wakes in 180 ns, and the record must still read a wake a little longer
LONGEST_WAKE = 200e-9

# the servo slews vbld down from the supply in about 250 ns with the lo running
SERVO_SLEW = 250e-9

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def seconds(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([fpnum]?)", text)
    assert match, text
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def control_lines(name):
    deck = (ROOT / "benches" / name).read_text()
    return [line.strip() for line in deck[deck.index(".control"):].splitlines()]


def tran_stops(name):
    return [seconds(line.split()[2]) for line in control_lines(name) if line.startswith("tran ")]


def en_edge():
    deck = (ROOT / "benches" / "wake.sp").read_text()
    assert ".param tif={1/300e6}" in deck
    assert ".param twake={4*tif}" in deck
    return 4 * PERIOD + EN_EDGE / 2


def wake_record(delay, stop, step=10e-12):
    """IF tone that steps up to its settled level delay after en's edge."""
    time = np.arange(0, stop, step)
    edge = en_edge()
    envelope = np.where(time < edge + delay, 2e-3, 20e-3)
    return time, envelope * np.sin(2 * math.pi * IF_HZ * time + 0.3), edge


@pytest.mark.parametrize("name", ["conversion.sp", "noise.sp", "compression.sp", "idle.sp", "fit_tnode.sp",
                                  "standby.sp", "wake.sp", "powerup.sp", "current_density.sp"])
def test_every_transient_reports_its_accepted_points(name):
    lines = control_lines(name)
    trans = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert trans
    for index in trans:
        assert lines[index + 1] == "rusage accept"


def test_wake_record_holds_the_longest_wake_and_the_time_after_it():
    [stop] = tran_stops("wake.sp")
    after = inspect.signature(wake.wake_time).parameters["after"].default
    assert stop - en_edge() - after >= LONGEST_WAKE


def test_wake_reads_the_longest_wake_within_the_bench_window():
    [stop] = tran_stops("wake.sp")
    time, values, edge = wake_record(60 * PERIOD, stop)
    assert 60 * PERIOD >= LONGEST_WAKE
    found = wake.wake_time(time, values, edge)[0]
    assert found == pytest.approx(60 * PERIOD, rel=1e-9)


def test_wake_too_late_for_the_bench_window_gives_no_figure():
    [stop] = tran_stops("wake.sp")
    time, values, edge = wake_record(70 * PERIOD, stop)
    with pytest.raises(tone.RecordError, match="less than the 100 ns"):
        wake.wake_time(time, values, edge)


def test_powerup_means_end_where_each_transient_ends():
    lines = control_lines("powerup.sp")
    running, resting = tran_stops("powerup.sp")
    reset = lines.index("reset")
    before, after = lines[:reset], lines[reset:]

    late = next(line for line in before if line.startswith("let late = ")).split()
    assert seconds(late[3]) == pytest.approx(running)
    assert late[4:] == ["-", "20/5.1e9"]
    early_end = next(line for line in before if line.startswith("let early_end = "))
    assert seconds(early_end.split()[3]) == pytest.approx(running - 30e-9)
    assert running - 20 * LO_PERIOD >= SERVO_SLEW

    stops = [seconds(re.search(r"to=(\S+)", line).group(1)) for line in before
             if line.startswith("meas tran lo_") and "to=$&" not in line]
    assert len(stops) == 5
    assert stops == pytest.approx([running] * 5)

    windows = [re.search(r"from=(\S+) to=(\S+)", line).groups() for line in after if line.startswith("meas tran rest_")]
    assert len(windows) == 5
    ramp = seconds(next(line for line in lines if line.startswith("alterparam tramp=")).split("=")[1])
    for start, end in windows:
        assert seconds(end) == pytest.approx(resting)
        # the drop reads settled from 0.4 us after the ramp's end
        assert seconds(start) >= ramp + 0.4e-6


# the current-density bench releases its start-state holds at trelease; the servo then takes about 8 ns to bring
# the switch currents within 0.3% of the reference (Transient step, window and tolerance of each bench)
SERVO_RESIDUAL = 8e-9


def test_current_density_window_starts_after_the_servo_settles():
    deck = (ROOT / "benches" / "current_density.sp").read_text()
    release = re.search(r"^\.param trelease=(\S+)", deck, re.MULTILINE)
    assert release
    [stop] = tran_stops("current_density.sp")
    start = stop - current_density.PERIODS / current_density.LO_HZ
    assert start - seconds(release.group(1).split()[0]) >= SERVO_RESIDUAL


def test_current_density_holds_are_released_by_a_source_that_ends_at_zero():
    deck = (ROOT / "benches" / "current_density.sp").read_text()
    assert re.search(r"^vrelease release 0 pwl\(0 1 \{trelease\} 1 \{trelease\+10p\} 0\)$", deck, re.MULTILINE)
    holds = [line for line in deck.splitlines() if line.startswith("b")]
    assert len(holds) == 3 and all("v(release)*" in line for line in holds)
