import math

import pytest

import make_records
from meas import noise, rawfile
from meas.noise import NoiseError

from conftest import figures

# hand-worked case, densities in V^2/Hz
#   RF run at 5.4 GHz: sources 1e-18 + 1e-18 = 2e-18, the rest 3e-18 + 1e-18 = 4e-18
#   RF run at 4.8 GHz: sources 0.5e-18 + 0.5e-18 = 1e-18
#   IF run: 3e-16 + 3e-16 + 4e-16 = 1e-15 once the RF stage (rs_*, m*) is taken out
#   K = G_c / |H_t| = 4 / 0.5 = 8, K^2 = 64, and 290 / T = 0.5 at T = 580 K
#   source, signal band  64 * 2e-18 * 0.5       = 6.4e-17
#   source, image band   64 * 1e-18 * 0.5       = 3.2e-17
#   RF stage, folded     64 * 2.5 * 4e-18       = 6.4e-16
#   IF side                                     = 1.0e-15
#   total 1.736e-15, noise factor 1.736e-15 / 6.4e-17 = 27.125, NF 14.334 dB
RF_SIGNAL = {"rs_p": 1e-18, "rs_n": 1e-18, "m1": 3e-18, "m2": 1e-18}
RF_IMAGE = {"rs_p": 0.5e-18, "rs_n": 0.5e-18, "m1": 9e-18, "m2": 2e-18}
IF_BAND = {"rs_p": 1e-17, "m1": 2e-17, "rload_p": 3e-16, "rload_n": 3e-16, "q.xbuf.m3": 4e-16}
SOURCE = ["rs_p", "rs_n"]
RF_STAGE = ["rs_*", "m*"]


def hand_case(**change):
    arguments = dict(rf_signal=RF_SIGNAL, rf_image=RF_IMAGE, if_band=IF_BAND, gain=4.0, h_t=0.5,
                     source=SOURCE, rf_stage=RF_STAGE, temperature=580.0, folding=2.5)
    arguments.update(change)
    return noise.noise_figure(**arguments)


def test_hand_worked_case():
    result = hand_case()
    assert result.k == pytest.approx(8.0, rel=1e-12)
    assert result.source_signal == pytest.approx(6.4e-17, rel=1e-12)
    assert result.source_image == pytest.approx(3.2e-17, rel=1e-12)
    assert result.rf_internal == pytest.approx(6.4e-16, rel=1e-12)
    assert result.if_side == pytest.approx(1.0e-15, rel=1e-12)
    assert result.noise_factor == pytest.approx(27.125, rel=1e-12)
    assert result.nf_ssb_db == pytest.approx(10 * math.log10(27.125), abs=1e-9)
    assert result.nf_ssb_db == pytest.approx(14.334, abs=1e-3)


def test_default_folding_and_complex_gain():
    # pi^2/4 in place of 2.5: 64 * 2.4674 * 4e-18 = 6.3165e-16, noise factor 26.994
    result = hand_case(folding=noise.FOLDING, h_t=0.3 + 0.4j)
    assert result.rf_internal == pytest.approx(64 * math.pi ** 2 / 4 * 4e-18, rel=1e-12)
    assert result.noise_factor == pytest.approx(26.994, abs=1e-3)


@pytest.mark.parametrize("gain", [None, float("nan"), 0.0, -4.0, float("inf")])
def test_missing_gain_fails(gain):
    with pytest.raises(NoiseError, match="conversion gain"):
        hand_case(gain=gain)


def test_missing_transfer_fails():
    with pytest.raises(NoiseError, match="t-node gain"):
        hand_case(h_t=None)


@pytest.mark.parametrize("spectrum", ["rf_signal", "rf_image", "if_band"])
def test_missing_spectrum_fails(spectrum):
    with pytest.raises(NoiseError, match="spectrum is missing"):
        hand_case(**{spectrum: {}})
    with pytest.raises(NoiseError, match="spectrum is missing"):
        hand_case(**{spectrum: None})


def test_unknown_devices_fail():
    with pytest.raises(NoiseError, match="'rsrc' matches no device"):
        hand_case(source=["rsrc"])
    with pytest.raises(NoiseError, match="'lg_\\*' matches no device"):
        hand_case(rf_stage=["rs_*", "lg_*"])
    with pytest.raises(NoiseError, match="every device"):
        hand_case(rf_stage=["*"])
    with pytest.raises(NoiseError, match="nan"):
        hand_case(rf_image={**RF_IMAGE, "m2": float("nan")})


def test_densities_of_a_divider(records):
    # two 1 kohm at 27 C into the middle node: 4 k T R / 4 = 4.144e-18 V^2/Hz each
    expected = 1.380649e-23 * 300.15 * 1000
    plot = rawfile.select(rawfile.read_plots(records / "noise_divider.raw"), "Noise Spectral", "divider")
    densities = noise.device_densities(plot, 300e6)
    assert densities["rdiv_a"] == pytest.approx(expected, rel=1e-5)
    assert densities["rdiv_b"] == pytest.approx(expected, rel=1e-5)
    assert not any(name.endswith(("_thermal", "_1overf")) for name in densities)


def test_root_and_squared_runs_agree(records):
    squared = rawfile.read_plots(records / "noise_rf.raw")[0]
    root = rawfile.read_plots(records / "noise_rf_root.raw")[0]
    for freq in (4.8e9, 5.4e9):
        one = noise.device_densities(squared, freq)
        other = noise.device_densities(root, freq)
        assert one.keys() == other.keys()
        for name in one:
            assert other[name] == pytest.approx(one[name], rel=1e-9, abs=1e-40)
    with pytest.raises(NoiseError, match="no point at 5e\\+09 Hz"):
        noise.device_densities(squared, 5.0e9)


def test_densities_must_add_up(records):
    plot = rawfile.read_plots(records / "noise_rf.raw")[0]
    for name in [name for name in plot.vectors if name.startswith("onoise_rt_p")]:
        del plot.vectors[name]
    with pytest.raises(NoiseError, match="add up"):
        noise.device_densities(plot, 5.4e9)


def test_command_line(records, meas_cli):
    arguments = ["--conversion", "conversion_lo.raw", "--ac", "noise_ac.raw", "--rf-noise", "noise_rf.raw",
                 "--if-noise", "noise_if.raw", "--source", *make_records.NOISE_SOURCE,
                 "--rf-stage", *make_records.NOISE_RF_STAGE, "--temp", make_records.NOISE_TEMP_C]
    result = meas_cli("noise", *arguments, folder=records)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)

    # the same sums by hand from the files
    rf_plot = rawfile.read_plots(records / "noise_rf.raw")[0]
    if_plot = rawfile.read_plots(records / "noise_if.raw")[0]
    ac = rawfile.read(records / "noise_ac.raw")
    h_t = ((ac["v(t_p)"] - ac["v(t_n)"]) / (ac["v(rf_p)"] - ac["v(rf_n)"]))[1]
    expected = noise.noise_figure(
        noise.device_densities(rf_plot, 5.4e9), noise.device_densities(rf_plot, 4.8e9),
        noise.device_densities(if_plot, 300e6), 5.0, h_t, make_records.NOISE_SOURCE,
        make_records.NOISE_RF_STAGE, 300.15)
    assert printed["nf_ssb_db"] == pytest.approx(expected.nf_ssb_db, abs=1e-4)
    assert printed["gain_db"] == pytest.approx(20 * math.log10(5.0), abs=1e-4)
    assert printed["factor_if_side"] == pytest.approx(expected.if_side / expected.source_signal, rel=1e-4)

    # the image band is read at 4.8 GHz, where the input network passes more
    assert printed["factor_source_image"] > 1.0
    assert printed["noise_factor"] == pytest.approx(
        1 + printed["factor_source_image"] + printed["factor_rf_internal"] + printed["factor_if_side"], rel=1e-4)

    # no temperature anywhere fails
    missing = meas_cli("noise", *arguments[:-2], folder=records)
    assert missing.returncode != 0
    assert "SIGNOFF_TEMP" in missing.stderr
    assert missing.stdout == ""


def test_celsius_is_refused():
    with pytest.raises(NoiseError, match="kelvin"):
        hand_case(temperature=27.0)


def test_device_names_in_any_case():
    upper = {name.upper(): density for name, density in RF_SIGNAL.items()}
    assert hand_case(rf_signal=upper, source=["RS_P", "rs_n"]).nf_ssb_db == pytest.approx(hand_case().nf_ssb_db)
