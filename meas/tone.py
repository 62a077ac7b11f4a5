"""Tones, means and levels of transient records with uneven time steps.

The record is taken as piecewise linear between its points and each segment
is integrated in closed form, so the result does not depend on how the steps
fall. A tone's phasor is then divided by what the same grid gives for a unit
tone, which removes the loss of the straight lines on fast tones.
"""

import math

import numpy as np

# series below this phase step, to avoid cancellation in the closed form
SERIES_LIMIT = 0.5
SERIES_TERMS = 16


class RecordError(ValueError):
    """A record that cannot give the figure asked for."""


def window(start, period, periods):
    """Start and end of a window of whole periods."""
    if not period > 0 or not math.isfinite(period):
        raise RecordError(f"period must be positive, got {period}")
    if periods < 1 or int(periods) != periods:
        raise RecordError(f"periods must be a whole number of at least 1, got {periods}")
    return start, start + periods * period


def clip(time, values, start, stop):
    """The record's points inside [start, stop], with both ends interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values)
    if time.ndim != 1 or time.shape != values.shape:
        raise RecordError(f"time and values differ in shape ({time.shape} and {values.shape})")
    if len(time) < 2:
        raise RecordError(f"record has {len(time)} points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise RecordError("record holds values that are not finite")
    if np.any(np.diff(time) < 0):
        raise RecordError("time runs backwards in the record")

    # the last point of a run may fall a rounding error short of the stop time
    slack = 1e-9 * (stop - start)
    if time[0] > start + slack or time[-1] < stop - slack:
        raise RecordError(
            f"record spans {time[0]:.6g} s to {time[-1]:.6g} s, "
            f"the window needs {start:.6g} s to {stop:.6g} s")

    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values.real)
    if np.iscomplexobj(values):
        edges = edges + 1j * np.interp([start, stop], time, values.imag)
    clipped_time = np.concatenate(([start], time[inside], [stop]))
    clipped_values = np.concatenate((edges[:1], values[inside], edges[1:]))
    return clipped_time, clipped_values


def _weights(theta):
    """Integrals over s in [0, 1] of exp(-j theta s) times (1 - s) and times s."""
    u = -1j * np.asarray(theta, dtype=float)
    whole = np.empty_like(u)
    ramp = np.empty_like(u)

    small = np.abs(u) < SERIES_LIMIT
    term = np.ones_like(u[small])
    whole[small] = 0
    ramp[small] = 0
    for k in range(SERIES_TERMS):
        whole[small] += term / (k + 1)
        ramp[small] += term / (k + 2)
        term = term * u[small] / (k + 1)

    large = ~small
    exp_u = np.exp(u[large])
    whole[large] = (exp_u - 1) / u[large]
    ramp[large] = (exp_u * (u[large] - 1) + 1) / u[large] ** 2
    return whole - ramp, ramp


def integrate(time, values, freq):
    """Integral of the piecewise-linear record times exp(-j 2 pi f t)."""
    omega = 2 * math.pi * freq
    origin = time[0]
    step = np.diff(time)
    left, right = _weights(omega * step)
    phase = np.exp(-1j * omega * (time[:-1] - origin))
    total = np.sum(step * phase * (values[:-1] * left + values[1:] * right))
    return total * np.exp(-1j * omega * origin)


def _check_harmonic(freq, period):
    cycles = freq * period
    if abs(cycles - round(cycles)) > 1e-6:
        raise RecordError(
            f"{freq:.6g} Hz is not a whole multiple of the window's base "
            f"frequency {1 / period:.6g} Hz")


def phasor(time, values, freq, start, period, periods=1):
    """Complex peak amplitude A of the tone at freq, so that x = Re(A exp(j 2 pi f t)).

    The window starts at start and lasts periods whole periods of period, and freq
    must be a whole multiple of 1/period.
    """
    if not freq > 0:
        raise RecordError(f"tone frequency must be positive, got {freq}")
    begin, end = window(start, period, periods)
    _check_harmonic(freq, period)
    clipped_time, clipped_values = clip(time, values, begin, end)

    # straight lines between the points cut a tone's peaks (1 - (2 pi f dt)^2 / 12), so
    # the result is divided by what the same grid gives for a unit tone
    unit = np.exp(2j * math.pi * freq * np.asarray(time, dtype=float))
    unit_time, unit_values = clip(time, unit, begin, end)
    response = integrate(unit_time, unit_values, freq) / (end - begin)
    return 2 * integrate(clipped_time, clipped_values, freq) / (end - begin) / response


def amplitude(time, values, freq, start, period, periods=1):
    """Peak amplitude of the tone at freq."""
    return abs(phasor(time, values, freq, start, period, periods))


def mean(time, values, start, period, periods=1):
    """Mean of the record over the same window as phasor."""
    begin, end = window(start, period, periods)
    clipped_time, clipped_values = clip(time, values, begin, end)
    return np.real_if_close(integrate(clipped_time, clipped_values, 0.0) / (end - begin)).item()


def minimum(time, values, start, period, periods=1):
    """Least value of the record over the same window."""
    begin, end = window(start, period, periods)
    return float(np.min(clip(time, values, begin, end)[1]))


def dbm(peak, resistance=100.0):
    """Available power in dBm of a source of open-circuit peak amplitude peak."""
    if not peak > 0:
        raise RecordError(f"amplitude must be positive for a level in dBm, got {peak}")
    return 10 * math.log10(peak ** 2 / (8 * resistance) / 1e-3)


def peak_from_dbm(level, resistance=100.0):
    """Open-circuit peak amplitude of a source of available power level dBm."""
    return math.sqrt(8 * resistance * 1e-3 * 10 ** (level / 10))
