import math
import subprocess

import pytest

from conftest import ROOT
from meas import conversion, modelfit, rawfile, spicerun, tone

# hard switching, no nonlinearity: the closed form below holds
LINEAR = {
    "r_in": 50.0, "l_in": 3.7e-9, "c_in": 0.26e-12, "gm": 0.027, "g3": 0.0,
    "g_node": 4e-3, "c_t": 0.3e-12, "v_t0": 0.39, "i_sw": 1.2e-3, "g_sw": 9e-3, "v_dsat": 0.2,
    "r_lo": 10.0, "c_lo": 0.11e-12, "a_lo": 0.77, "v_k": 1e-3,
    "r_load": 320.0, "c_out": 0.1e-12, "g_in": 0.0,
    "a_buf": 0.66, "f_hp": 52e6, "f_lp": 6e9, "v_if0": 0.53, "r_ref": 4.4e3,
}


def closed_form_gain_db(p, rf=5.4e9, intermediate=300e6):
    """Pins to IF with ideal switching: (2/pi) |i_pair / v_pin| |z_out| |h_buffer|."""
    omega = 2 * math.pi * rf
    z_c = 1 / (1j * omega * p["c_in"])
    z_in = p["r_in"] + 1j * omega * p["l_in"] + z_c
    share = p["g_sw"] / (p["g_sw"] + p["g_node"] + 1j * omega * p["c_t"])
    pair = p["gm"] * z_c / z_in * share
    z_out = 1 / (1 / p["r_load"] + 2j * math.pi * intermediate * p["c_out"])
    buffer = modelfit.buffer_response(p, intermediate)
    return 20 * math.log10(2 / math.pi * abs(pair) * abs(z_out) * buffer)


def test_prepare_drops_defined_cells_and_anchors_includes(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "op.inc").write_text(".param v_g0=0.6\n")
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias a b\n.ends bias\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include cells/bias.spice\n.include cells/thetamix.spice\n"
                    ".include benches/lo_drive.inc\n.include op.inc\n.end\n")

    lines = spicerun.prepare(deck, folder, header, netlist, ROOT).read_text().splitlines()
    assert lines[:3] == ["title", f".include {header}", f".include {netlist}"]
    assert f".include {ROOT / 'cells/thetamix.spice'}" in lines
    assert f".include {ROOT / 'benches/lo_drive.inc'}" in lines
    assert f".include {folder / 'op.inc'}" in lines
    assert not any("bias.spice" in line for line in lines)


def test_prepare_refuses_a_missing_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include nowhere.inc\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text("\n")
    with pytest.raises(spicerun.SpiceError):
        spicerun.prepare(deck, tmp_path, header, None, ROOT)


def test_figures_reads_each_name_once_and_refuses_gaps():
    text = "noise\nv_t0 = 0.3875\nswitch_vdsat = 1.9e-01\n"
    assert spicerun.figures(text, ("v_t0", "switch_vdsat")) == {"v_t0": 0.3875, "switch_vdsat": 0.19}
    with pytest.raises(spicerun.SpiceError):
        spicerun.figures(text, ("v_t0", "v_out0"))
    with pytest.raises(spicerun.SpiceError):
        spicerun.figures("v_t0 = nan(ind)x\n", ("v_t0",))


def test_command_fails_outside_a_bench(meas_cli, monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(key, raising=False)
    result = meas_cli("model", "bench")
    assert result.returncode == 1
    assert "SIGNOFF_HEADER" in result.stderr or "SIGNOFF_DIR" in result.stderr


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    target = folder / "thetamix.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/thetamix.va"), "-o", str(target)], check=True,
                   capture_output=True, timeout=120)
    init = folder / "init"
    init.mkdir()
    (init / ".spiceinit").write_text(f"set num_threads=1\nosdi {target}\n")
    return init


def run_model(tmp_path, init, params, monkeypatch):
    (tmp_path / "model.card").write_text(modelfit.card("thetamix_fit", "thetamix", params))
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    deck = spicerun.prepare(ROOT / "benches/model_conversion.sp", tmp_path, header, None, ROOT)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    spicerun.run(deck, ["model_m40.raw", "model_m20.raw"])
    gains = []
    for name in ("model_m40.raw", "model_m20.raw"):
        vectors = rawfile.read(tmp_path / name)
        gains.append(20 * math.log10(conversion.conversion(vectors, 20e-9, 4, path=name)[2]))
    return gains


def test_model_gain_follows_its_closed_form(tmp_path, osdi, monkeypatch):
    low, high = run_model(tmp_path, osdi, LINEAR, monkeypatch)
    assert low == pytest.approx(closed_form_gain_db(LINEAR), abs=0.15)
    # only the pair's square law compresses here
    assert 0 < low - high < 0.3


def test_model_compresses_as_its_pair_current_nears_zero(tmp_path, osdi, monkeypatch):
    starved = dict(LINEAR, i_sw=0.4e-3)
    low, high = run_model(tmp_path, osdi, starved, monkeypatch)
    assert low == pytest.approx(closed_form_gain_db(starved), abs=0.15)
    assert low - high > 1.0


def test_model_converts_nothing_with_en_low(tmp_path, osdi, monkeypatch):
    (tmp_path / "model.card").write_text(modelfit.card("thetamix_fit", "thetamix", LINEAR))
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    bench = (ROOT / "benches/model_conversion.sp").read_text()
    off = bench.replace("iref vdd thetamix_fit", "iref 0 thetamix_fit")
    assert off != bench
    (tmp_path / "model_off.sp").write_text(off)
    deck = spicerun.prepare(tmp_path / "model_off.sp", tmp_path, header, None, ROOT)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(osdi))
    spicerun.run(deck, ["model_m40.raw", "model_m20.raw"])

    period = 1 / 300e6
    for name in ("model_m40.raw", "model_m20.raw"):
        vectors = rawfile.read(tmp_path / name)
        time = vectors["time"]
        output = vectors["v(if_p)"] - vectors["v(if_n)"]
        # on, the same source gives about 20 mV at -40 dBm
        assert tone.amplitude(time, output, 300e6, 20e-9, period, 4) < 1e-6
        assert tone.mean(time, vectors["v(if_p)"], 20e-9, period, 4) == pytest.approx(LINEAR["v_if0"], abs=1e-3)
        assert tone.amplitude(time, vectors["v(rf_p)"] - vectors["v(rf_n)"], 5.4e9, 20e-9, period, 4) > 1e-3
