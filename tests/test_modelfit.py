import math

import numpy as np
import pytest

from meas import modelfit

RF = 5.4e9


def series_impedance(freq, r, l, c):
    omega = 2 * math.pi * np.asarray(freq)
    return r + 1j * omega * l + 1 / (1j * omega * c)


def test_input_network_known_answer():
    freq = np.arange(4.5e9, 6.5e9 + 1, 50e6)
    fitted = modelfit.input_network(freq, series_impedance(freq, 48.0, 3.9e-9, 0.23e-12), RF)
    assert fitted["r_in"] == pytest.approx(48.0, rel=1e-6)
    assert fitted["l_in"] == pytest.approx(3.9e-9, rel=1e-4)
    assert fitted["c_in"] == pytest.approx(0.23e-12, rel=1e-4)


def test_input_network_tells_inductance_from_capacitance():
    freq = np.arange(4.5e9, 6.5e9 + 1, 50e6)
    low = modelfit.input_network(freq, series_impedance(freq, 50.0, 2.0e-9, 0.5e-12), RF)
    high = modelfit.input_network(freq, series_impedance(freq, 50.0, 4.0e-9, 0.25e-12), RF)
    assert high["l_in"] == pytest.approx(2 * low["l_in"], rel=1e-4)
    assert high["c_in"] == pytest.approx(low["c_in"] / 2, rel=1e-4)


@pytest.mark.parametrize("change", ["nan", "outside", "short", "falling"])
def test_input_network_refuses_bad_records(change):
    freq = np.arange(4.5e9, 6.5e9 + 1, 50e6)
    z = series_impedance(freq, 48.0, 3.9e-9, 0.23e-12)
    if change == "nan":
        z[10] = np.nan
    elif change == "outside":
        freq, z = freq[:10], z[:10]
    elif change == "short":
        keep = np.abs(freq - RF) < 60e6
        freq, z = freq[keep], z[keep]
    else:
        freq = freq[::-1]
    with pytest.raises(modelfit.FitError):
        modelfit.input_network(freq, z, RF)


def test_input_network_refuses_a_parallel_network():
    freq = np.arange(4.5e9, 6.5e9 + 1, 50e6)
    admittance = 1 / 50 + 1j * 2 * math.pi * freq * 1e-12
    with pytest.raises(modelfit.FitError):
        modelfit.input_network(freq, 1 / admittance, RF)


def test_cubic_known_answer():
    v = np.arange(-0.15, 0.1501, 0.005)
    i = 3e-3 + 0.025 * v + 0.02 * v ** 2 - 0.4 * v ** 3
    fitted = modelfit.cubic(v, i)
    assert fitted["gm"] == pytest.approx(0.025, rel=1e-6)
    assert fitted["g3"] == pytest.approx(0.4, rel=1e-5)


def test_cubic_keeps_the_sign_of_an_expanding_term():
    v = np.arange(-0.15, 0.1501, 0.005)
    fitted = modelfit.cubic(v[::-1], 0.025 * v[::-1] + 0.3 * v[::-1] ** 3)
    assert fitted["g3"] == pytest.approx(-0.3, rel=1e-5)


@pytest.mark.parametrize("change", ["one_sided", "nan", "narrow", "lengths"])
def test_cubic_refuses_bad_sweeps(change):
    v = np.arange(-0.15, 0.1501, 0.005)
    i = 0.025 * v
    if change == "one_sided":
        v = v + 0.2
    elif change == "nan":
        i = i.copy()
        i[3] = np.nan
    elif change == "narrow":
        v = v / 10
    else:
        i = i[:-1]
    with pytest.raises(modelfit.FitError):
        modelfit.cubic(v, i)


def test_t_node_known_answer():
    omega = 2 * math.pi * RF
    y_switch = 8e-3 * np.exp(0.2j)
    y_dm = 12e-3 + 1j * omega * 0.3e-12
    fitted = modelfit.t_node(y_dm, y_switch, RF)
    assert fitted["g_sw"] == pytest.approx(8e-3)
    assert fitted["g_node"] == pytest.approx(4e-3)
    assert fitted["c_t"] == pytest.approx(0.3e-12)


@pytest.mark.parametrize("y_switch", [20e-3, float("nan")])
def test_t_node_refuses_impossible_shares(y_switch):
    with pytest.raises(modelfit.FitError):
        modelfit.t_node(12e-3 + 10e-3j, y_switch, RF)


def test_pin_gm_known_answer():
    network = {"r_in": 50.0, "l_in": 3.7e-9, "c_in": 0.26e-12}
    omega = 2 * math.pi * RF
    z_c = 1 / (1j * omega * network["c_in"])
    z_in = network["r_in"] + 1j * omega * network["l_in"] + z_c
    assert modelfit.pin_gm(0.027 * z_c / z_in, network, RF) == pytest.approx(0.027)
    with pytest.raises(modelfit.FitError):
        modelfit.pin_gm(0.0, network, RF)


def test_lo_input_known_answer():
    freq = 5.1e9
    z = 12.0 + 1 / (1j * 2 * math.pi * freq * 0.11e-12)
    v_pin = z / (z + 50)
    fitted = modelfit.lo_input(1.0, v_pin, 0.77 * v_pin, freq)
    assert fitted["r_lo"] == pytest.approx(12.0)
    assert fitted["c_lo"] == pytest.approx(0.11e-12)
    assert fitted["a_lo"] == pytest.approx(0.77)


def test_lo_input_refuses_an_inductive_pin():
    freq = 5.1e9
    z = 12.0 + 1j * 2 * math.pi * freq * 1e-9
    v_pin = z / (z + 50)
    with pytest.raises(modelfit.FitError):
        modelfit.lo_input(1.0, v_pin, v_pin, freq)


def test_load_known_answer():
    freq = np.logspace(7, 10, 61)
    coupled = (1j * freq / 50e6) / (1 + 1j * freq / 50e6)
    admittance = 1 / 330 + 2j * math.pi * freq * 0.1e-12 + 2e-4 * coupled
    fitted = modelfit.load(freq, 1 / admittance, 50e6)
    assert fitted["r_load"] == pytest.approx(330, rel=1e-6)
    assert fitted["c_out"] == pytest.approx(0.1e-12, rel=1e-6)
    assert fitted["g_in"] == pytest.approx(2e-4, rel=1e-6)


def test_buffer_known_answer():
    freq = np.logspace(7, 10, 61)
    s = 1j * freq
    h = 0.68 * (s / 52e6) / (1 + s / 52e6) / (1 + s / 6e9)
    fitted = modelfit.buffer(freq, h)
    assert fitted["a_buf"] == pytest.approx(0.68, rel=1e-4)
    assert fitted["f_hp"] == pytest.approx(52e6, rel=1e-4)
    assert fitted["f_lp"] == pytest.approx(6e9, rel=1e-3)
    assert modelfit.buffer_response(fitted, 300e6) == pytest.approx(abs(h[np.argmin(abs(freq - 300e6))]), rel=0.05)


def test_buffer_refuses_a_response_of_another_shape():
    freq = np.logspace(7, 10, 61)
    s = 1j * freq
    h = 0.68 / (1 + s / 1e9 / 0.2 + (s / 1e9) ** 2)
    with pytest.raises(modelfit.FitError):
        modelfit.buffer(freq, h)


def test_card_lists_every_parameter_and_refuses_nan():
    text = modelfit.card("fit", "thetamix", {"gm": 0.027, "c_in": 2.6e-13})
    assert text.splitlines() == [".model fit thetamix", "+ c_in=2.6e-13", "+ gm=0.027"]
    with pytest.raises(modelfit.FitError):
        modelfit.card("fit", "thetamix", {"gm": float("nan")})
