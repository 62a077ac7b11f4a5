import math

import numpy as np
import pytest

from conftest import ROOT, fails, ok, write_binary_raw
from meas import standby, tone, wake

IF_HZ = 300e6
PERIOD = 1 / IF_HZ
LO_HZ = 5.1e9
EDGE = 4 * PERIOD + 50e-12
STEP = 10e-12
STOP = 154 * PERIOD + 0.2e-9


def write_raw(path, vectors):
    write_binary_raw(path, vectors, "power-down case")


# wake

def tone_record(envelope, stop=STOP, ramp=0.0):
    time = np.arange(0, stop, STEP)
    values = envelope(time) * np.sin(2 * math.pi * IF_HZ * time + 0.3) + ramp * time / PERIOD
    return time, values


def step_at(delay, low=2e-3, high=20e-3):
    return lambda time: np.where(time < EDGE + delay, low, high)


def rising(tau, level=20e-3):
    return lambda time: np.where(time < EDGE, 1e-6, level * (1 - np.exp(-np.clip(time - EDGE, 0, None) / tau)))


def test_step_envelope_wakes_at_its_step():
    time, values = tone_record(step_at(15 * PERIOD))
    found, settled, before = wake.wake_time(time, values, EDGE)
    assert found == pytest.approx(15 * PERIOD, rel=1e-9)
    assert settled == pytest.approx(20e-3, rel=1e-3)
    assert before == pytest.approx(2e-3, rel=1e-3)


def test_exponential_settles_within_a_period_of_its_band():
    tau = 20e-9
    time, values = tone_record(rising(tau))
    found = wake.wake_time(time, values, EDGE)[0]
    # 0.5 dB below the level at tau ln(1 / (1 - 10^(-0.5/20)))
    exact = tau * math.log(1 / (1 - 10 ** (-0.5 / 20)))
    assert exact - PERIOD <= found <= exact + PERIOD
    tighter = wake.wake_time(time, values, EDGE, tolerance_db=0.1)[0]
    assert tighter == pytest.approx(tau * math.log(1 / (1 - 10 ** (-0.1 / 20))), abs=PERIOD)


def test_the_last_excursion_sets_the_wake_not_the_first_entry():
    def dip(time):
        inside = (time > EDGE + 20 * PERIOD) & (time < EDGE + 30 * PERIOD)
        return np.where(time < EDGE + 10 * PERIOD, 2e-3, np.where(inside, 10e-3, 20e-3))

    time, values = tone_record(dip)
    assert wake.wake_time(time, values, EDGE)[0] == pytest.approx(30 * PERIOD, rel=1e-9)


def test_a_drifting_level_reads_as_no_tone():
    time, values = tone_record(lambda time: np.full_like(time, 10e-3), ramp=5e-3)
    assert wake.period_amplitude(time, values, EDGE, PERIOD, IF_HZ) == pytest.approx(10e-3, rel=1e-3)


def test_an_amplitude_that_never_settles_gives_no_figure():
    def beating(time):
        return np.where(time < EDGE, 1e-6, 20e-3 * (1 + 0.1 * np.sin(2 * math.pi * time / 60e-9)))

    time, values = tone_record(beating)
    with pytest.raises(tone.RecordError, match="less than"):
        wake.wake_time(time, values, EDGE)


def test_a_record_cut_short_after_settling_gives_no_figure():
    time, values = tone_record(step_at(15 * PERIOD), stop=EDGE + 15 * PERIOD + 90e-9)
    with pytest.raises(tone.RecordError, match="less than the 100 ns"):
        wake.wake_time(time, values, EDGE)
    # the same step with 100 ns and more after it passes
    time, values = tone_record(step_at(15 * PERIOD), stop=EDGE + 15 * PERIOD + 101e-9)
    assert wake.wake_time(time, values, EDGE)[0] == pytest.approx(15 * PERIOD, rel=1e-9)


def test_an_output_that_was_never_off_fails():
    time, values = tone_record(lambda time: np.full_like(time, 20e-3))
    with pytest.raises(tone.RecordError, match="nothing woke"):
        wake.wake_time(time, values, EDGE)


def test_the_record_must_start_a_period_before_the_edge():
    time, values = tone_record(step_at(15 * PERIOD))
    keep = time > EDGE - 0.5 * PERIOD
    with pytest.raises(tone.RecordError, match="no whole period before"):
        wake.wake_time(time[keep], values[keep], EDGE)


def test_rising_edge_is_interpolated_at_half_the_supply():
    time = np.array([0.0, 10e-9, 10.1e-9, 20e-9])
    enable = np.array([0.0, 0.0, 1.2, 1.2])
    assert wake.rising_edge(time, enable, 1.2) == pytest.approx(10.05e-9, rel=1e-9)
    with pytest.raises(tone.RecordError, match="not below"):
        wake.rising_edge(time, enable[::-1].copy(), 1.2)
    with pytest.raises(tone.RecordError, match="never rises"):
        wake.rising_edge(time, np.zeros(4), 1.2)


def wake_vectors(envelope=step_at(15 * PERIOD), stop=STOP):
    time, values = tone_record(envelope, stop)
    enable = np.clip((time - (EDGE - 50e-12)) / 100e-12, 0, 1) * 1.2
    return {"time": time, "v(vdd)": np.full_like(time, 1.2), "v(en)": enable,
            "v(if_p)": 0.55 + values / 2, "v(if_n)": 0.55 - values / 2}


def test_wake_command(tmp_path, meas_cli):
    write_raw(tmp_path / "wake.raw", wake_vectors())
    printed = ok(meas_cli("wake", "wake.raw", folder=tmp_path))
    assert set(printed) == {"wake_ns", "settled_if_mv", "off_if_mv"}
    assert printed["wake_ns"] == pytest.approx(50.0, abs=1e-3)
    assert printed["settled_if_mv"] == pytest.approx(20.0, rel=1e-3)


def test_wake_command_failures(tmp_path, meas_cli):
    fails(meas_cli("wake", "absent.raw", folder=tmp_path), "no such file")

    short = wake_vectors(stop=EDGE + 15 * PERIOD + 60e-9)
    write_raw(tmp_path / "short.raw", short)
    fails(meas_cli("wake", "short.raw", folder=tmp_path), "less than the 100 ns")

    vectors = wake_vectors()
    del vectors["v(en)"]
    write_raw(tmp_path / "no_en.raw", vectors)
    fails(meas_cli("wake", "no_en.raw", folder=tmp_path), "no vector 'v(en)'")

    (tmp_path / "garbled.raw").write_bytes((tmp_path / "short.raw").read_bytes()[:-800])
    fails(meas_cli("wake", "garbled.raw", folder=tmp_path), "truncated")


# standby

LO_PERIOD = 1 / LO_HZ
NODES = ("v(xdut.lg_p)", "v(xdut.lg_n)", "v(xdut.g_p)", "v(xdut.g_n)", "v(xdut.xbias.vlo)",
         "v(xdut.xcore.t_p)", "v(xdut.xcore.t_n)", "v(xdut.out_p)", "v(xdut.out_n)", "v(xdut.s_p)", "v(xdut.s_n)")

# the switch drains sit at vdd with en low
RESTING = {"v(xdut.out_p)": 1.2, "v(xdut.out_n)": 1.2}


def standby_vectors(current, peaks, vbld=(1.2, 1.19), iref=0.0, enable=0.0, slope=0.0, levels=None, lo=0.3):
    """i(vdd) draws current with a large lo-rate displacement current on top, which averages out.

    slope (A/s) tilts the drawn current about 20 ns. Each node swings by its peak about its level;
    unless given, the drains rest at 1.2 V and every other node swings 0.01 V about 0.
    """
    time = np.arange(0, 31e-9, 2e-12)
    swing = np.sin(2 * math.pi * LO_HZ * time)
    drawn = current + slope * (time - 20e-9)
    vectors = {"time": time, "i(vdd)": -drawn + 7e-6 * swing, "v(vdd)": np.full_like(time, 1.2),
               "v(en)": np.full_like(time, enable), "v(iref)": np.full_like(time, iref),
               "v(los_p)": lo * np.sign(swing)}
    levels = {**RESTING, **(levels or {})}
    for name in NODES:
        vectors[name] = levels.get(name, 0.0) + peaks.get(name, 0.0 if name in RESTING else 0.01) * swing
    # vbld dips once inside the window, to its lower value
    vectors["v(xdut.vbld)"] = np.where(np.abs(time - 15e-9) < 1e-9, vbld[1], vbld[0])
    return vectors


def test_standby_command(tmp_path, meas_cli):
    write_raw(tmp_path / "off.raw", standby_vectors(0.2e-6, {"v(xdut.lg_p)": 0.24, "v(xdut.lg_n)": 0.20}))
    write_raw(tmp_path / "on.raw", standby_vectors(0.5e-6, {"v(xdut.lg_p)": 0.21, "v(xdut.lg_n)": 0.23},
                                                   vbld=(1.2, 1.18), iref=15e-3))
    printed = ok(meas_cli("standby", "off.raw", "on.raw", folder=tmp_path))
    assert printed["standby_ua"] == pytest.approx(0.2, rel=1e-3)
    assert printed["standby_ref_on_ua"] == pytest.approx(0.5, rel=1e-3)
    assert printed["lo_gate_max_mv"] == pytest.approx(240, rel=1e-3)
    assert printed["vbld_min_v"] == pytest.approx(1.18, rel=1e-6)
    assert printed["iref_on_mv"] == pytest.approx(15, rel=1e-6)
    assert printed["iref_off_mv"] == pytest.approx(0, abs=1e-9)
    assert printed["standby_first_half_ua"] == pytest.approx(0.2, rel=1e-3)
    assert printed["standby_second_half_ua"] == pytest.approx(0.2, rel=1e-3)
    assert printed["standby_drift_ratio"] == pytest.approx(1, abs=1e-3)
    # lg_p swings 0.24 V about 0 against drains at 1.2 V, so a switch's gate-drain sets the stress
    assert printed["stress_v"] == pytest.approx(1.44, abs=1e-4)
    assert printed["stress_gd_v"] == pytest.approx(1.44, abs=1e-4)
    assert printed["stress_gs_v"] == pytest.approx(0.23, abs=1e-4)
    assert printed["stress_gb_v"] == pytest.approx(0.24, abs=1e-4)


def half_means(current, slope, start, periods):
    """Exact means of a current that falls in a straight line, over each half of the window."""
    half = periods // 2 * LO_PERIOD
    middle = [start + half / 2, start + 1.5 * half]
    return [current + slope * (time - 20e-9) for time in middle]


# 20 na/ns falling and 3 na/ns rising
@pytest.mark.parametrize("slope", [-20e-9 / 1e-9, 3e-9 / 1e-9], ids=["falling", "rising"])
def test_standby_halves_follow_the_drift(tmp_path, meas_cli, slope):
    # the reference-off record alone sets the halves; the on record tilts the other way
    write_raw(tmp_path / "off.raw", standby_vectors(2e-6, {}, slope=slope))
    write_raw(tmp_path / "on.raw", standby_vectors(3e-6, {}, slope=-slope))
    start, periods = 6e-9, 52
    printed = ok(meas_cli("standby", "off.raw", "on.raw", "--start", start, "--periods", periods, folder=tmp_path))
    first, second = half_means(2e-6, slope, start, periods)
    assert printed["standby_first_half_ua"] == pytest.approx(first * 1e6, rel=1e-4)
    assert printed["standby_second_half_ua"] == pytest.approx(second * 1e6, rel=1e-4)
    assert printed["standby_drift_ratio"] == pytest.approx(second / first, rel=1e-4)
    assert (printed["standby_drift_ratio"] > 1) == (slope > 0)
    assert printed["standby_ua"] == pytest.approx((first + second) / 2 * 1e6, rel=1e-4)


def test_standby_picks_the_worst_in_either_order(tmp_path, meas_cli):
    # the worst gate and t node sit in the on record here, the worst vbld in the off record
    write_raw(tmp_path / "off.raw", standby_vectors(0.2e-6, {"v(xdut.lg_n)": 0.24, "v(xdut.lg_p)": 0.20,
                                                             "v(xdut.xcore.t_n)": 0.05}, vbld=(1.2, 1.18)))
    write_raw(tmp_path / "on.raw", standby_vectors(0.5e-6, {"v(xdut.lg_n)": 0.21, "v(xdut.lg_p)": 0.26,
                                                            "v(xdut.xcore.t_p)": 0.08}))
    printed = ok(meas_cli("standby", "off.raw", "on.raw", folder=tmp_path))
    assert printed["lo_gate_max_mv"] == pytest.approx(260, rel=1e-3)
    assert printed["t_node_max_mv"] == pytest.approx(80, rel=1e-3)
    assert printed["vbld_min_v"] == pytest.approx(1.18, rel=1e-6)

    # and the other way round
    printed = ok(meas_cli("standby", "on.raw", "off.raw", folder=tmp_path))
    assert printed["standby_ua"] == pytest.approx(0.5, rel=1e-3)
    assert printed["lo_gate_max_mv"] == pytest.approx(260, rel=1e-3)
    assert printed["t_node_max_mv"] == pytest.approx(80, rel=1e-3)
    assert printed["vbld_min_v"] == pytest.approx(1.18, rel=1e-6)


def test_standby_reads_no_reference_on_record_at_a_raised_lo(tmp_path, meas_cli):
    # the deck runs the reference-on transient at the nominal lo only
    write_raw(tmp_path / "raised.raw", standby_vectors(0.2e-6, {}, lo=0.424))
    printed = ok(meas_cli("standby", "raised.raw", "absent.raw", folder=tmp_path))
    assert printed["standby_ua"] == pytest.approx(0.2, rel=1e-3)
    assert "standby_ref_on_ua" not in printed and "iref_on_mv" not in printed
    assert "stress_v" in printed

    write_raw(tmp_path / "nominal.raw", standby_vectors(0.2e-6, {}))
    fails(meas_cli("standby", "nominal.raw", "absent.raw", folder=tmp_path), "no such file")

    vectors = standby_vectors(0.2e-6, {})
    del vectors["v(los_p)"]
    write_raw(tmp_path / "no_lo.raw", vectors)
    fails(meas_cli("standby", "no_lo.raw", "nominal.raw", folder=tmp_path), "no vector 'v(los_p)'")


def test_standby_failures(tmp_path, meas_cli):
    write_raw(tmp_path / "off.raw", standby_vectors(0.2e-6, {}))
    fails(meas_cli("standby", "off.raw", "absent.raw", folder=tmp_path), "no such file")

    write_raw(tmp_path / "high.raw", standby_vectors(0.2e-6, {}, enable=1.2))
    fails(meas_cli("standby", "off.raw", "high.raw", folder=tmp_path), "not low")

    write_raw(tmp_path / "feeding.raw", standby_vectors(-0.2e-6, {}))
    fails(meas_cli("standby", "feeding.raw", "off.raw", folder=tmp_path), "not negative")

    vectors = standby_vectors(0.2e-6, {})
    del vectors["v(xdut.vbld)"]
    write_raw(tmp_path / "no_vbld.raw", vectors)
    fails(meas_cli("standby", "no_vbld.raw", "off.raw", folder=tmp_path), "no vector 'v(xdut.vbld)'")

    fails(meas_cli("standby", "off.raw", "off.raw", "--periods", 51, folder=tmp_path), "even number")

    # a first half that feeds the supply voids the ratio, though the whole window draws current
    write_raw(tmp_path / "crossing.raw", standby_vectors(0.1e-6, {}, slope=0.1e-6 / 4e-9))
    fails(meas_cli("standby", "crossing.raw", "off.raw", "--start", 10e-9, "--periods", 102, folder=tmp_path),
          "not negative")


# device stress

def stress_record(levels, stop=20e-9, step=10e-12):
    """Every stress node at its level in V, a constant or a function of time."""
    time = np.arange(0, stop + step / 2, step)
    vectors = {"time": time}
    for name in standby.STRESS_NODES:
        level = levels.get(name, 0.0)
        vectors[name] = level(time) if callable(level) else np.full_like(time, level)
    return vectors


@pytest.mark.parametrize("levels, part, value", [
    # a switch gate 0.35 V below vss, its drain at 1.32 V
    ({"v(xdut.lg_n)": -0.35, "v(xdut.out_p)": 1.32, "v(xdut.out_n)": 1.32}, "gate_drain", 1.67),
    # a switch gate above its drain counts by magnitude
    ({"v(xdut.lg_p)": 1.0, "v(xdut.out_n)": -0.2}, "gate_drain", 1.2),
    ({"v(xdut.lg_p)": -0.3, "v(xdut.xcore.t_n)": 0.9}, "gate_source", 1.2),
    ({"v(xdut.g_n)": 0.1, "v(xdut.s_n)": 1.05}, "gate_source", 0.95),
    ({"v(xdut.g_p)": 1.3, "v(xdut.xcore.t_p)": 0.2}, "gate_drain", 1.1),
    ({"v(xdut.lg_n)": 1.62}, "gate_bulk", 1.62),
    ({"v(xdut.g_p)": -0.4}, "gate_bulk", 0.4),
], ids=["switch below drain", "switch above drain", "switch source", "m2 source", "m1 drain", "switch bulk",
        "m1 bulk"])
def test_stress_reads_each_device_terminal(levels, part, value):
    worst = standby.stress(stress_record(levels), 5e-9, 15e-9)
    assert worst[part] == pytest.approx(value, abs=1e-12)
    figures = standby.stress_figures(worst)
    assert figures["stress_v"] == pytest.approx(max(worst.values()), abs=1e-12)
    assert figures["stress_v"] >= value - 1e-12


@pytest.mark.parametrize("levels", [
    {"v(xdut.g_p)": 0.9, "v(xdut.s_n)": -0.9},
    {"v(xdut.g_n)": 0.9, "v(xdut.xcore.t_p)": -0.9},
    {"v(xdut.lg_p)": 0.9, "v(xdut.s_p)": -0.9},
    {"v(xdut.g_p)": 0.9, "v(xdut.out_p)": -0.9},
], ids=["g_p and s_n", "g_n and t_p", "lg_p and s_p", "g_p and out_p"])
def test_stress_pairs_terminals_by_device(levels):
    # the two nodes belong to no one device, so each reads only its 0.9 V against nodes at 0
    worst = standby.stress(stress_record(levels), 5e-9, 15e-9)
    assert max(worst.values()) == pytest.approx(0.9, abs=1e-12)


def test_stress_reads_the_window_only():
    # a gate pulse of 2 V from 2 to 3 ns lies before the window, one of 1.7 V at 14.5 ns inside it
    def gate(time):
        return np.where((time > 2e-9) & (time < 3e-9), -2.0, np.where(np.abs(time - 14.5e-9) < 0.1e-9, -1.7, 0.0))

    levels = {"v(xdut.lg_p)": gate, "v(xdut.out_p)": 0.0, "v(xdut.out_n)": 0.0}
    assert standby.stress(stress_record(levels), 5e-9, 15e-9)["gate_bulk"] == pytest.approx(1.7, abs=1e-12)
    assert standby.stress(stress_record(levels), 5e-9, 14e-9)["gate_bulk"] == pytest.approx(0.0, abs=1e-12)
    assert standby.stress(stress_record(levels), 1e-9, 4e-9)["gate_bulk"] == pytest.approx(2.0, abs=1e-12)


def test_stress_needs_every_node_and_the_whole_window():
    vectors = stress_record({})
    del vectors["v(xdut.s_n)"]
    with pytest.raises(ValueError, match=r"no vector 'v\(xdut.s_n\)'"):
        standby.stress(vectors, 5e-9, 15e-9)
    with pytest.raises(tone.RecordError, match="window needs"):
        standby.stress(stress_record({}), 5e-9, 25e-9)


def test_standby_stress_comes_from_the_reference_off_record(tmp_path, meas_cli):
    # 3 dB more lo in the reference-on record moves nothing
    write_raw(tmp_path / "off.raw", standby_vectors(0.2e-6, {"v(xdut.lg_p)": 0.34, "v(xdut.lg_n)": 0.34},
                                                    levels={"v(xdut.out_p)": 1.32, "v(xdut.out_n)": 1.32}))
    write_raw(tmp_path / "on.raw", standby_vectors(0.2e-6, {"v(xdut.lg_p)": 0.48},
                                                   levels={"v(xdut.out_p)": 1.32, "v(xdut.out_n)": 1.32}))
    printed = ok(meas_cli("standby", "off.raw", "on.raw", folder=tmp_path))
    assert printed["stress_v"] == pytest.approx(1.66, abs=1e-4)
    assert printed["stress_gd_v"] == pytest.approx(1.66, abs=1e-4)

    # parked 0.28 V higher, the same lo stays inside 1.6 V
    write_raw(tmp_path / "parked.raw", standby_vectors(
        0.2e-6, {"v(xdut.lg_p)": 0.34, "v(xdut.lg_n)": 0.34},
        levels={"v(xdut.out_p)": 1.32, "v(xdut.out_n)": 1.32, "v(xdut.lg_p)": 0.28, "v(xdut.lg_n)": 0.28}))
    printed = ok(meas_cli("standby", "parked.raw", "on.raw", folder=tmp_path))
    assert printed["stress_v"] == pytest.approx(1.38, abs=1e-4)
    assert printed["stress_gb_v"] == pytest.approx(0.62, abs=1e-4)

    # the drains are read from the reference-off record alone
    vectors = standby_vectors(0.2e-6, {})
    del vectors["v(xdut.out_p)"]
    write_raw(tmp_path / "no_drain.raw", vectors)
    ok(meas_cli("standby", "off.raw", "no_drain.raw", folder=tmp_path))
    fails(meas_cli("standby", "no_drain.raw", "off.raw", folder=tmp_path), "no vector 'v(xdut.out_p)'")


def test_conversion_reads_the_stress_over_its_window(tmp_path, meas_cli):
    time = np.arange(0, 24e-9, 2e-12)
    rf = 5e-3 * np.sin(2 * math.pi * 5.4e9 * time)
    intermediate = 20e-3 * np.sin(2 * math.pi * IF_HZ * time)
    vectors = {"time": time, "v(rf_p)": rf, "v(rf_n)": -rf, "v(if_p)": 0.5 + intermediate, "v(if_n)": 0.5 - intermediate}
    levels = stress_record({"v(xdut.out_p)": 0.9, "v(xdut.out_n)": 0.9, "v(xdut.g_p)": 0.6, "v(xdut.g_n)": 0.6,
                            "v(xdut.xcore.t_p)": 0.3, "v(xdut.xcore.t_n)": 0.3}, stop=time[-1], step=2e-12)
    for name in standby.STRESS_NODES:
        vectors[name] = np.interp(time, levels["time"], levels[name])
    # the gates swing 0.8 V about 1 V before the window (20 to 23.3 ns) and 0.45 V inside it
    lo = np.sin(2 * math.pi * LO_HZ * time)
    crest = np.where(time >= 20e-9, 0.45, 0.8)
    vectors["v(xdut.lg_p)"] = 1.0 + crest * lo
    vectors["v(xdut.lg_n)"] = 1.0 - crest * lo
    write_raw(tmp_path / "conversion.raw", vectors)
    printed = ok(meas_cli("conversion", "conversion.raw", folder=tmp_path))
    assert printed["gain_db"] == pytest.approx(20 * math.log10(4), abs=1e-3)
    assert printed["stress_gd_v"] == pytest.approx(0.55, abs=1e-3)
    assert printed["stress_gb_v"] == pytest.approx(1.45, abs=1e-3)
    assert printed["stress_gs_v"] == pytest.approx(1.15, abs=1e-3)
    assert printed["stress_v"] == pytest.approx(1.45, abs=1e-3)

    del vectors["v(xdut.xcore.t_n)"]
    write_raw(tmp_path / "no_core.raw", vectors)
    fails(meas_cli("conversion", "no_core.raw", folder=tmp_path), "no vector 'v(xdut.xcore.t_n)'")


# settled standby record

SETTLED_STEP = 20e-12
SETTLED_STOP = 1420e-9


def settled_vectors(drawn, stop=SETTLED_STOP, enable=0.0):
    """A long reference-off record whose drawn current is drawn(time), with the lo's displacement current on top."""
    time = np.arange(0, stop + SETTLED_STEP / 2, SETTLED_STEP)
    swing = np.sin(2 * math.pi * LO_HZ * time)
    return {"time": time, "i(vdd)": -drawn(time) + 7e-6 * swing, "v(vdd)": np.full_like(time, 1.2),
            "v(en)": np.full_like(time, enable)}


def exponential(settled, excess, tau):
    return lambda time: settled + excess * np.exp(-time / tau)


def exact_window_mean(settled, excess, tau, begin, end):
    return settled + excess * tau * (np.exp(-begin / tau) - np.exp(-end / tau)) / (end - begin)


def test_settle_takes_the_last_window(tmp_path, meas_cli):
    write_raw(tmp_path / "settled.raw", settled_vectors(exponential(4.5e-6, 0.5e-6, 150e-9)))
    printed = ok(meas_cli("standby_settled", "settle", "settled.raw", folder=tmp_path))
    assert printed["settled_window_ns"] == pytest.approx(100, rel=1e-9)
    assert printed["settled_end_ns"] == pytest.approx(1420, rel=1e-9)
    last = exact_window_mean(4.5e-6, 0.5e-6, 150e-9, 1320e-9, 1420e-9)
    before = exact_window_mean(4.5e-6, 0.5e-6, 150e-9, 1220e-9, 1320e-9)
    assert printed["settled_ua"] == pytest.approx(last * 1e6, rel=1e-5)
    assert printed["settled_change_pct"] == pytest.approx((last / before - 1) * 100, abs=1e-4)


def test_settle_fails_on_a_current_still_falling(tmp_path, meas_cli):
    # 0.2 ua of excess with 600 ns to fall still moves 2.4 % between the last two windows
    write_raw(tmp_path / "slow.raw", settled_vectors(exponential(0.13e-6, 0.2e-6, 600e-9)))
    fails(meas_cli("standby_settled", "settle", "slow.raw", folder=tmp_path), "not settled")
    # the same record passes a looser tolerance
    ok(meas_cli("standby_settled", "settle", "slow.raw", "--tolerance", 0.03, folder=tmp_path))


def test_settle_failures(tmp_path, meas_cli):
    fails(meas_cli("standby_settled", "settle", "absent.raw", folder=tmp_path), "no such file")

    write_raw(tmp_path / "short.raw", settled_vectors(exponential(1e-6, 0, 1e-9), stop=200e-9))
    fails(meas_cli("standby_settled", "settle", "short.raw", folder=tmp_path), "fewer than two windows")

    write_raw(tmp_path / "high.raw", settled_vectors(exponential(1e-6, 0, 1e-9), enable=1.2))
    fails(meas_cli("standby_settled", "settle", "high.raw", folder=tmp_path), "not low")

    # a supply that feeds no current in one window voids the record
    write_raw(tmp_path / "feeding.raw", settled_vectors(lambda time: np.where(time > 1000e-9, -1e-9, 1e-6)))
    fails(meas_cli("standby_settled", "settle", "feeding.raw", folder=tmp_path), "not negative")


CONDITIONS = ["typ", "slow_hot", "slow_cold", "fast_cold", "fast_hot", "fast_hot_vdd_1.32"]
NOTE = "# Power-down mode\n\nHand-written text.\n\n## Results\n\nMore text.\n"


def settled_run(folder, high_supply, skip=(), unsettled=()):
    """Two run folders as signoff leaves them, the second for the raised supply: the bench's figure and the
    settled figures at every condition."""
    for index, condition in enumerate(CONDITIONS):
        if condition.endswith("_vdd_1.32"):
            folder = high_supply
        bench = folder / "spec" / "standby" / condition
        bench.mkdir(parents=True)
        (bench / "post.log").write_text(f"standby_ua = {1.05 + index}\nstandby_drift_ratio = 0.99\n")
        if condition in skip:
            continue
        settled = folder / "spec" / "standby_settled" / condition
        settled.mkdir(parents=True)
        (settled / "run.log").write_text("Accepted timepoints = 410000\n")
        if condition not in unsettled:
            (settled / "post.log").write_text(f"settled_ua = {1.0 + index}\nsettled_change_pct = -0.4\n"
                                              "settled_window_ns = 100\nsettled_end_ns = 1420\n")


@pytest.fixture
def settled_config(tmp_path, meas_cli):
    path = tmp_path / "settled.toml"
    ok(meas_cli("standby_settled", "config", path))
    return path


def test_settled_config_and_conditions(settled_config, monkeypatch):
    from meas import runs, standby_settled

    data = runs.load(settled_config)
    assert data["name"] == standby_settled.NAME
    assert [bench["name"] for bench in data["bench"]] == ["standby", "standby_settled"]
    # no row names an 'at', or signoff sim would run every corner at it
    assert not any("at" in row for row in data["spec"])
    monkeypatch.chdir(ROOT)
    wanted = standby_settled.conditions(*runs.project())
    assert [standby_settled.folder_name(*condition) for condition in wanted] == CONDITIONS


def test_settled_notes_replace_their_section(tmp_path, meas_cli):
    settled_run(tmp_path / "run", tmp_path / "high")
    note = tmp_path / "note.md"
    note.write_text(NOTE)
    args = ("standby_settled", "notes", tmp_path / "run", tmp_path / "high", note, "--command", "make x")
    assert ok(meas_cli(*args)) == {}
    first = note.read_text()
    assert first.startswith(NOTE)
    assert "`make x`" in first
    assert "| fast_hot at 1.32 V | 6.05 | 6 | +0.83 | -0.4000 | 410,000 |" in first
    assert "| typ | 1.05 | 1 | +5.00 |" in first

    # a second run replaces the section in place and keeps what follows it
    note.write_text(first + "\n## Later\n\nKept.\n")
    ok(meas_cli(*args))
    second = note.read_text()
    assert second.count("## Settled standby current") == 1
    assert second.endswith("## Later\n\nKept.\n")
    assert second.startswith(NOTE)


@pytest.mark.parametrize("case, words", [
    ({"skip": ["fast_hot_vdd_1.32"]}, ["fast_hot at 1.32 V", "was not run"]),
    ({"unsettled": ["slow_cold"]}, ["slow_cold", "printed no settled_ua"]),
], ids=["missing", "never settled"])
def test_settled_notes_fail_and_leave_the_note(tmp_path, meas_cli, case, words):
    settled_run(tmp_path / "run", tmp_path / "high", **case)
    note = tmp_path / "note.md"
    note.write_text(NOTE)
    fails(meas_cli("standby_settled", "notes", tmp_path / "run", tmp_path / "high", note, "--command", "make x"),
          *words)
    assert note.read_text() == NOTE
