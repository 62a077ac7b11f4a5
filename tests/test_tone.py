import math

import numpy as np
import pytest

from meas import tone
from meas.tone import RecordError

IF_HZ = 300e6
PERIOD = 1 / IF_HZ


def uneven_time(stop, shortest, longest, seed=1):
    """Steps that wander like ngspice's, with bursts of short ones as at breakpoints."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(shortest, longest, int(2 * stop / (shortest + longest)) + 10)
    steps[rng.integers(0, len(steps), len(steps) // 50)] = shortest / 20
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop + longest]


def mixer_output(time, if_peak, phase=0.4, offset=0.31):
    """IF tone with an RF carrier, an LO leak, a second IF harmonic and a DC offset."""
    return (if_peak * np.cos(2 * math.pi * IF_HZ * time + phase)
            + 0.2 * np.cos(2 * math.pi * 5.4e9 * time + 1.0)
            + 0.05 * np.sin(2 * math.pi * 5.1e9 * time)
            + 0.1 * if_peak * np.cos(2 * math.pi * 2 * IF_HZ * time)
            + offset)


def test_if_tone_of_known_power():
    # -40 dBm from 100 ohm is 1e-7 W, so the open-circuit peak is sqrt(8 * 100 * 1e-7) = 8.944 mV
    peak = math.sqrt(8e-5)
    time = uneven_time(40e-9, 0.2e-12, 3e-12)
    record = mixer_output(time, peak)

    found = tone.phasor(time, record, IF_HZ, 20e-9, PERIOD, 4)
    assert abs(tone.dbm(abs(found)) - (-40.0)) < 0.1
    assert abs(found) == pytest.approx(peak, rel=1e-4)
    assert np.angle(found) == pytest.approx(0.4, abs=1e-4)


def test_carrier_on_coarse_steps():
    # 10 ps steps are a fifth of a radian at 5.4 GHz, where straight lines alone read 0.3% low
    time = uneven_time(40e-9, 2e-12, 10e-12, seed=2)
    record = mixer_output(time, 0.01)
    assert tone.amplitude(time, record, 5.4e9, 20e-9, PERIOD, 4) == pytest.approx(0.2, rel=1e-4)

    # the carrier's own interpolation error spreads over the spectrum and reaches the leak
    assert tone.amplitude(time, record, 5.1e9, 20e-9, PERIOD, 4) == pytest.approx(0.05, rel=1e-3)


def test_absent_tone_reads_near_zero():
    time = uneven_time(40e-9, 0.2e-12, 3e-12)
    record = mixer_output(time, 0.01)
    assert tone.amplitude(time, record, 900e6, 20e-9, PERIOD, 4) < 1e-6


def test_mean_and_minimum():
    time = uneven_time(40e-9, 0.2e-12, 3e-12)
    record = mixer_output(time, 0.01, offset=-0.0032)
    assert tone.mean(time, record, 20e-9, PERIOD, 4) == pytest.approx(-0.0032, abs=1e-6)

    # a parabola through zero at 22 ns, and its negative, least at the window start 2 ns away
    parabola = 1e6 * (time - 22e-9) ** 2
    assert tone.minimum(time, parabola, 20e-9, PERIOD, 1) == pytest.approx(0.0, abs=1e-17)
    assert tone.minimum(time, -parabola, 20e-9, PERIOD, 1) == pytest.approx(-4e-12, rel=1e-3)


def test_piecewise_linear_integral_is_exact():
    # a ramp is piecewise linear on any grid, and its integral against exp(-j w t) is closed form
    time = uneven_time(5e-9, 0.5e-12, 40e-12, seed=3)
    omega = 2 * math.pi * 5.4e9

    def antiderivative(t):
        return np.exp(-1j * omega * t) * (1j * t / omega + 1 / omega ** 2)

    found = tone.integrate(time, time, 5.4e9)
    exact = antiderivative(time[-1]) - antiderivative(time[0])
    assert found == pytest.approx(exact, rel=1e-9)


def test_window_outside_record_fails():
    time = uneven_time(30e-9, 0.2e-12, 3e-12)
    record = mixer_output(time, 0.01)
    with pytest.raises(RecordError, match="window needs"):
        tone.phasor(time, record, IF_HZ, 20e-9, PERIOD, 4)
    with pytest.raises(RecordError, match="window needs"):
        tone.mean(time + 21e-9, record, 20e-9, PERIOD, 1)


def test_tone_off_the_window_grid_fails():
    time = uneven_time(40e-9, 0.2e-12, 3e-12)
    with pytest.raises(RecordError, match="not a whole multiple"):
        tone.phasor(time, np.zeros_like(time), 5.35e9 + 1e6, 20e-9, PERIOD, 4)


def test_bad_records_fail():
    time = uneven_time(40e-9, 0.2e-12, 3e-12)
    record = mixer_output(time, 0.01)
    with pytest.raises(RecordError, match="backwards"):
        tone.phasor(time[::-1], record, IF_HZ, 20e-9, PERIOD, 4)
    record[len(record) // 2] = np.nan
    with pytest.raises(RecordError, match="not finite"):
        tone.phasor(time, record, IF_HZ, 20e-9, PERIOD, 4)
    with pytest.raises(RecordError, match="whole number"):
        tone.phasor(time, record, IF_HZ, 20e-9, PERIOD, 2.5)


def test_dbm_of_a_100_ohm_source():
    # 0 dBm available from 100 ohm is sqrt(8 * 100 * 1e-3) = 0.894 V open-circuit peak
    assert tone.dbm(math.sqrt(0.8)) == pytest.approx(0.0, abs=1e-12)
    assert tone.dbm(1.0) == pytest.approx(10 * math.log10(1 / 0.8), abs=1e-12)

    # at -20 dBm a matched pin carries a quarter of the open-circuit differential peak, 22.4 mV
    assert tone.peak_from_dbm(-20) / 4 == pytest.approx(22.36e-3, rel=1e-3)
    with pytest.raises(RecordError):
        tone.dbm(0.0)
