"""Command benches of the Verilog-A model, each fitting the model at its corner first.

    python3 -m meas.model bench    the fit, with its t node's c_t, g_node and g_sw, then model against
                                   transistor gain, the model's compression at -20 dBm and its IIP3 from two tones
    python3 -m meas.model fit      the fit alone, with its parameters printed
"""

import argparse
import json
import math
from pathlib import Path

import numpy as np

from meas import cli, conversion, modelfit, rawfile, sparam, spicerun, tone, twotone

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
MODEL_NAME = "thetamix_fit"
MODULE = "thetamix"
LO_HZ = 5.1e9
TWO_TONES = (5.400e9, 5.410e9)
TWO_TONE_LEVELS = (-30.0, -36.0)
# the second 100 ns window: the first still holds the onset's tail near the products
TWO_TONE_START = 120e-9
# fit_tnode's window: four if periods, which part its test tones 75 MHz apart
TNODE_START = 20e-9
TNODE_PERIODS = 4

OPERATING_POINT = ("switch_id_gm", "switch_vdsat", "v_t0", "v_out0", "v_if0", "v_g0", "v_lo0", "v_bld0",
                   "v_iref0", "v_dd0", "v_fg0")


def _phasor(vectors, name, path):
    values = np.atleast_1d(rawfile.vector(vectors, name, path))
    if values.size != 1:
        raise modelfit.FitError(f"{path}: {name} holds {values.size} points, one expected")
    return complex(values[0])


def _run(name, folder, header, netlist, outputs, with_netlist=True):
    deck = spicerun.prepare(BENCHES / name, folder, header, netlist if with_netlist else None, ROOT)
    return spicerun.run(deck, outputs)


def fit(folder, header, netlist):
    """Run the block benches at this corner and return the model's parameters."""
    folder = Path(folder)

    # operating point, lo input
    log = _run("fit_op.sp", folder, header, netlist, ["fit_lo.raw"])
    op = spicerun.figures(log, OPERATING_POINT, "fit_op.log")
    (folder / "op.inc").write_text(
        "* written by meas.model from fit_op.log\n"
        + "".join(f".param {name}={op[name]:.9g}\n" for name in OPERATING_POINT))
    path = folder / "fit_lo.raw"
    lo = rawfile.read(path)
    params = modelfit.lo_input(_phasor(lo, "v(los_p)", path), _phasor(lo, "v(lo_p)", path),
                               _phasor(lo, "v(xdut.lg_p)", path), LO_HZ)

    # input network
    _run("sparam.sp", folder, header, netlist, ["sparam.s2p"])
    network = sparam.load(folder / "sparam.s2p")
    sdd = sparam.sdd11_curve(network, source=folder / "sparam.s2p")
    z_side = sparam.REFERENCE_OHM * (1 + sdd) / (1 - sdd)
    params.update(modelfit.input_network(network.f, z_side, cli.RF_HZ))

    # t node and transconductor with the lo running
    log = _run("fit_tnode.sp", folder, header, netlist, ["fit_tnode.raw"])
    current = -1j * spicerun.figures(log, ("itest",), "fit_tnode.log")["itest"]
    path = folder / "fit_tnode.raw"
    running = rawfile.read(path)
    time = rawfile.vector(running, "time", path)

    def tone_of(first, second, sign, freq):
        wave = (rawfile.vector(running, first, path) + sign * rawfile.vector(running, second, path)) / 2
        return tone.phasor(time, wave, freq, TNODE_START, TNODE_PERIODS / cli.IF_HZ, 1)

    t_nodes = ("v(xdut.xcore.t_p)", "v(xdut.xcore.t_n)")
    outputs = ("v(xdut.out_p)", "v(xdut.out_n)")
    y_cm = current / tone_of(*t_nodes, 1, cli.RF_HZ)
    y_dm = current / tone_of(*t_nodes, -1, 5.325e9)
    y_dm = y_dm.real + 1j * y_dm.imag * cli.RF_HZ / 5.325e9
    y_out = np.mean([current / tone_of(*outputs, 1, freq) for freq in (5.325e9, 5.475e9)])
    share = tone_of(*outputs, 1, cli.RF_HZ) * y_out / current
    params.update(modelfit.t_node(y_dm, share * y_cm, cli.RF_HZ))

    v_pin = tone_of("v(rf_p)", "v(rf_n)", -1, cli.RF_HZ)
    i_drain = -y_dm * tone_of(*t_nodes, -1, cli.RF_HZ)
    gm_rf = modelfit.pin_gm(i_drain / v_pin, params, cli.RF_HZ)

    # transconductor's large-signal sweep, scaled to the voltage across c_in
    _run("fit_gm.sp", folder, header, netlist, ["fit_gm.raw"])
    path = folder / "fit_gm.raw"
    sweep = rawfile.read(path)
    v_gs = np.real(rawfile.vector(sweep, "v_gs", path))
    i_m1 = np.real(rawfile.vector(sweep, "i(i_m1)", path))
    v_gs0 = float(np.interp(0.0, np.real(rawfile.vector(sweep, "v(v-sweep)", path)), v_gs))
    static = modelfit.cubic(v_gs - v_gs0, i_m1)
    scale = gm_rf / static["gm"]
    params["gm"] = gm_rf
    params["g3"] = static["g3"] * scale ** 3

    # loads and buffer
    _run("fit_buffer.sp", folder, header, netlist, ["fit_buffer.raw"])
    path = folder / "fit_buffer.raw"
    out = rawfile.read(path)
    freq = np.real(rawfile.vector(out, "frequency", path))
    v_out = rawfile.vector(out, "v(xdut.out_p)", path) - rawfile.vector(out, "v(xdut.out_n)", path)
    v_if = rawfile.vector(out, "v(if_p)", path) - rawfile.vector(out, "v(if_n)", path)
    params.update(modelfit.buffer(freq, v_if / v_out))
    params.update(modelfit.load(freq, v_out / 2, params["f_hp"]))

    # the level of the buffer's response comes from the mixer's own if with the lo running,
    # here the 225 MHz product of the differential test current at t: an if injected at the
    # outputs reads 0.3 dB higher, since the follower also mixes the outputs' sidebands about
    # twice the lo with their ripple there
    product = 5.325e9 - LO_HZ
    running_gain = abs(tone_of("v(if_p)", "v(if_n)", -1, product) / tone_of(*outputs, -1, product))
    params["a_buf"] *= running_gain / modelfit.buffer_response(params, product)

    # followers' large-signal sweep, referred from their gates to the outputs through the
    # buffer's gain over the followers' own
    _run("fit_follower.sp", folder, header, netlist, ["fit_follower.raw"])
    path = folder / "fit_follower.raw"
    sweep = rawfile.read(path)
    follower = modelfit.cubic(np.real(rawfile.vector(sweep, "v(v_in)", path)),
                              np.real(rawfile.vector(sweep, "v_out", path)))
    params["k3_buf"] = follower["g3"] / follower["gm"] * (params["a_buf"] / follower["gm"]) ** 2

    # switch pair, headroom and levels from the operating point
    params["i_sw"] = (op["v_dd0"] - op["v_out0"]) / params["r_load"]
    params["v_k"] = 2 * op["switch_id_gm"]
    params["v_dsat"] = op["switch_vdsat"]
    params["v_t0"] = op["v_t0"]
    params["v_if0"] = op["v_if0"]
    params["r_ref"] = op["v_iref0"] / 100e-6

    (folder / "model.card").write_text(
        "* written by meas.model from the block benches in this folder\n"
        + modelfit.card(MODEL_NAME, MODULE, params))
    (folder / "model_fit.json").write_text(json.dumps(
        {"parameters": params, "gm_static": static["gm"], "g3_static": static["g3"]}, indent=1) + "\n")
    return params


def _gain(path):
    vectors = rawfile.read(path)
    return 20 * math.log10(conversion.conversion(vectors, conversion.START, conversion.PERIODS, path=path)[2])


def _agreement(folder, header, netlist):
    """Model and transistor conversion gain at -40 dBm, and the model's compression at -20 dBm."""
    _run("model_conversion.sp", folder, header, netlist, ["model_m40.raw", "model_m20.raw"], with_netlist=False)
    _run("conversion.sp", folder, header, netlist, ["conversion.raw"])
    model_db = _gain(folder / "model_m40.raw")
    transistor_db = _gain(folder / "conversion.raw")
    return {"gain_error_db": model_db - transistor_db, "gain_model_db": model_db,
            "gain_transistor_db": transistor_db,
            "compression_model_db": model_db - _gain(folder / "model_m20.raw")}


def _iip3(folder, header, netlist):
    """The model's worse IIP3 from two tones at two levels, with the products' slopes."""
    _run("model_twotone.sp", folder, header, netlist, ["model_twotone_m30.raw", "model_twotone_m36.raw"],
         with_netlist=False)
    high, low = TWO_TONE_LEVELS
    f1, f2 = TWO_TONES
    worst, _, levels_high = twotone.record(folder / "model_twotone_m30.raw", high, f1, f2, LO_HZ,
                                           TWO_TONE_START, 100e-9, 1)
    _, _, levels_low = twotone.record(folder / "model_twotone_m36.raw", low, f1, f2, LO_HZ,
                                      TWO_TONE_START, 100e-9, 1)
    slopes = [20 * math.log10(levels_high[key] / levels_low[key]) / (high - low)
              for key in ("product_lower", "product_upper")]
    return {"iip3_dbm": worst, "im3_slope_min": min(slopes), "im3_slope_max": max(slopes)}


def bench(folder, header, netlist):
    """Fit once at this corner, then every figure that the model rows read."""
    params = fit(folder, header, netlist)
    t_node = {"c_t_ff": params["c_t"] * 1e15, "g_node_ms": params["g_node"] * 1e3, "g_sw_ms": params["g_sw"] * 1e3}
    return {**t_node, **_agreement(folder, header, netlist), **_iip3(folder, header, netlist)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.model", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("bench", choices=("bench", "fit"))
    args = parser.parse_args(argv)

    folder, header, netlist = spicerun.environment()
    if args.bench == "bench":
        cli.report(bench(folder, header, netlist))
    else:
        for key, value in sorted(fit(folder, header, netlist).items()):
            print(f"# {key} {value:.6g}")


if __name__ == "__main__":
    cli.run(main)
