"""Parameters of the Verilog-A model from the block benches' records."""

import math

import numpy as np
from scipy import optimize


class FitError(ValueError):
    """Records that cannot give a parameter."""


def _finite(name, values):
    values = np.asarray(values)
    if values.size == 0:
        raise FitError(f"{name}: no points")
    if not np.all(np.isfinite(values)):
        raise FitError(f"{name}: holds a value that is not a finite number")
    return values


def _positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise FitError(f"{name} comes out as {value:.6g}, not a positive number")
    return value


def input_network(freq, z_side, centre=5.4e9):
    """Series r, l and c a side that give the input impedance of one side and its slope at centre.

    With x = w l - 1/(w c), w l = (x + w dx/dw) / 2 and 1/(w c) = (w dx/dw - x) / 2. The slope
    comes from a parabola through the five points nearest centre.
    """
    freq = _finite("frequencies", freq).astype(float)
    z_side = _finite("impedances", z_side).astype(complex)
    if freq.shape != z_side.shape:
        raise FitError("frequencies and impedances differ in length")
    if np.any(np.diff(freq) <= 0):
        raise FitError("frequencies do not rise")
    if not freq[0] < centre < freq[-1]:
        raise FitError(f"{centre:.6g} Hz lies outside the record")
    if freq.size < 5:
        raise FitError("fewer than 5 points")

    nearest = np.sort(np.argsort(np.abs(freq - centre))[:5])
    x = freq[nearest] / centre - 1
    reactance = np.polynomial.polynomial.polyfit(x, z_side[nearest].imag, 2)
    resistance = np.polynomial.polynomial.polyfit(x, z_side[nearest].real, 2)[0]
    omega = 2 * math.pi * centre
    at, slope = reactance[0], reactance[1]
    return {
        "r_in": _positive("r_in", float(resistance)),
        "l_in": _positive("l_in", float((at + slope) / 2 / omega)),
        "c_in": 1 / _positive("1/c_in", float((slope - at) / 2 * omega)),
    }


def cubic(v, i, span=0.1):
    """gm and g3 of i = i0 + gm v + a2 v^2 - g3 v^3 + a4 v^4 + a5 v^5 within |v| <= span.

    v is taken from the point of the sweep where it crosses zero, which must lie inside it.
    """
    v = _finite("sweep voltages", v).astype(float)
    i = _finite("sweep currents", i).astype(float)
    if v.shape != i.shape:
        raise FitError("sweep voltages and currents differ in length")
    order = np.argsort(v)
    v, i = v[order], i[order]
    if not v[0] < 0 < v[-1]:
        raise FitError("the sweep does not cross its operating point")
    inside = np.abs(v) <= span
    if np.count_nonzero(inside) < 12:
        raise FitError(f"fewer than 12 sweep points within {span:.3g} V of the operating point")
    if v[inside].min() > -0.8 * span or v[inside].max() < 0.8 * span:
        raise FitError(f"the sweep covers less than 80% of +-{span:.3g} V")
    coefficients = np.polynomial.polynomial.polyfit(v[inside], i[inside], 5)
    return {"gm": _positive("gm", float(coefficients[1])), "g3": float(-coefficients[3])}


def t_node(y_dm, y_switch, freq):
    """g_sw, g_node and c_t from a t node's differential admittance y_dm and the admittance
    y_switch that the switch pairs present at it.

    The model's node keeps y_dm whole, so that the t voltage follows, and its switch pair
    conducts |y_switch|, so that the share reaching the outputs follows.
    """
    omega = 2 * math.pi * freq
    for name, value in (("y_dm", y_dm), ("y_switch", y_switch)):
        if not np.isfinite(complex(value)):
            raise FitError(f"{name} is not a finite number")
    g_sw = abs(y_switch)
    if not g_sw < abs(y_dm):
        raise FitError(f"the switch pairs take {g_sw / abs(y_dm):.3g} of the node's admittance, not less than 1")
    return {
        "g_sw": _positive("g_sw", float(g_sw)),
        "g_node": _positive("g_node", float(y_dm.real - g_sw)),
        "c_t": _positive("c_t", float(y_dm.imag / omega)),
    }


def pin_gm(transfer, network, freq):
    """Transconductance on the voltage across c_in that gives transfer, the signal current at t
    over the voltage at the RF pin, through the series network r_in, l_in, c_in.
    """
    if not (np.isfinite(complex(transfer)) and abs(transfer) > 0):
        raise FitError(f"the current at t over the pin voltage is {transfer}")
    omega = 2 * math.pi * freq
    z_c = 1 / (1j * omega * network["c_in"])
    z_in = network["r_in"] + 1j * omega * network["l_in"] + z_c
    return _positive("gm", float(abs(transfer * z_in / z_c)))


def lo_input(v_source, v_pin, v_gate, freq, source_ohm=50.0):
    """Series r_lo and c_lo a side and the gate over pin ratio a_lo at the LO frequency."""
    omega = 2 * math.pi * freq
    current = (v_source - v_pin) / source_ohm
    if not abs(current) > 0:
        raise FitError("no current into the LO pin")
    impedance = v_pin / current
    if not impedance.imag < 0:
        raise FitError(f"the LO input is not capacitive ({impedance:.4g} ohm)")
    return {
        "r_lo": max(float(impedance.real), 0.0),
        "c_lo": _positive("c_lo", float(-1 / (omega * impedance.imag))),
        "a_lo": _positive("a_lo", float(abs(v_gate / v_pin))),
    }


def load(freq, z_side, f_hp, low=10e6, high=1e9):
    """r_load, c_out and g_in a side from the output impedance over low to high.

    The admittance is taken as 1/r_load + jw c_out + g_in (jf/f_hp) / (1 + jf/f_hp): the load
    resistor, the node's capacitance and the buffer's input behind its coupling.
    """
    freq = _finite("frequencies", freq).astype(float)
    z_side = _finite("impedances", z_side).astype(complex)
    band = (freq >= low) & (freq <= high)
    if np.count_nonzero(band) < 6:
        raise FitError(f"fewer than 6 points between {low:.3g} and {high:.3g} Hz")
    f, admittance = freq[band], 1 / z_side[band]
    coupled = (1j * f / f_hp) / (1 + 1j * f / f_hp)
    columns = np.column_stack([np.ones_like(f), 2j * math.pi * f, coupled])
    matrix = np.vstack([columns.real, columns.imag])
    target = np.concatenate([admittance.real, admittance.imag])
    (conductance, capacitance, g_in), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    return {
        "r_load": 1 / _positive("1/r_load", float(conductance)),
        "c_out": _positive("c_out", float(capacitance)),
        "g_in": max(float(g_in), 0.0),
    }


def buffer(freq, h, low=30e6, high=3e9):
    """a_buf, f_hp and f_lp of h = a (jf/f_hp) / (1 + jf/f_hp) / (1 + jf/f_lp) over low to high."""
    freq = _finite("frequencies", freq).astype(float)
    h = _finite("responses", h).astype(complex)
    band = (freq >= low) & (freq <= high)
    if np.count_nonzero(band) < 6:
        raise FitError(f"fewer than 6 points between {low:.3g} and {high:.3g} Hz")
    f, target = freq[band], h[band]

    def model(params):
        gain, f_hp, f_lp = np.exp(params)
        s = 1j * f
        return gain * (s / f_hp) / (1 + s / f_hp) / (1 + s / f_lp)

    def residual(params):
        error = (model(params) - target) / np.abs(target)
        return np.concatenate([error.real, error.imag])

    start = np.log([np.abs(target).max(), 50e6, 2e9])
    result = optimize.least_squares(residual, start)
    worst = float(np.max(np.abs(model(result.x) - target) / np.abs(target)))
    if not result.success or worst > 0.05:
        raise FitError(f"a one-zero two-pole response misses the buffer by {100 * worst:.1f}%")
    gain, f_hp, f_lp = (float(value) for value in np.exp(result.x))
    return {"a_buf": gain, "f_hp": f_hp, "f_lp": f_lp}


def buffer_response(params, freq):
    """|h| of the fitted buffer at freq."""
    s = 1j * freq
    return abs(params["a_buf"] * (s / params["f_hp"]) / (1 + s / params["f_hp"]) / (1 + s / params["f_lp"]))


def card(name, module, parameters):
    """A .model card for ngspice."""
    lines = [f".model {name} {module}"]
    for key in sorted(parameters):
        value = parameters[key]
        if not math.isfinite(value):
            raise FitError(f"{key} is not a finite number ({value})")
        lines.append(f"+ {key}={value:.9g}")
    return "\n".join(lines) + "\n"
