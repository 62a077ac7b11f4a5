"""SSB noise-figure estimate of the mixer from .noise runs and the conversion gain.

ngspice has no periodic noise analysis, so the figure is an estimate. The RF
stage is simulated at 5.4 and 4.8 GHz with the quad held at balance and its
internal noise is folded by a fixed factor. The IF side is simulated at 300
MHz. Both are referred to the IF output through the simulated gain.
"""

import argparse
import fnmatch
import math
import os
from dataclasses import dataclass

import numpy as np

from meas import cli, conversion, rawfile, tone

FOLDING = math.pi ** 2 / 4
REFERENCE_K = 290.0


class NoiseError(ValueError):
    """Noise spectra or a gain that cannot give a noise figure."""


@dataclass
class NoiseFigure:
    nf_ssb_db: float
    source_signal: float
    source_image: float
    rf_internal: float
    if_side: float
    total: float
    k: float

    @property
    def noise_factor(self):
        return self.total / self.source_signal


def _positive(name, value):
    try:
        magnitude = abs(value)
    except TypeError:
        raise NoiseError(f"{name} is missing ({value!r})") from None
    if not (math.isfinite(magnitude) and magnitude > 0):
        raise NoiseError(f"{name} is missing or not positive ({value!r})")
    if not isinstance(value, complex) and not value > 0:
        raise NoiseError(f"{name} is not positive ({value!r})")
    return magnitude


def _spectrum(name, densities):
    if not densities:
        raise NoiseError(f"the {name} spectrum is missing")
    lowered = {}
    for device, density in densities.items():
        if density is None or not math.isfinite(density) or density < 0:
            raise NoiseError(f"the {name} spectrum has {density!r} V^2/Hz for {device}")
        lowered[device.lower()] = density
    if len(lowered) != len(densities):
        raise NoiseError(f"the {name} spectrum names a device twice")
    return lowered


def _matching(densities, patterns, name):
    if not patterns:
        raise NoiseError(f"no devices named for the {name}")
    chosen = set()
    for pattern in patterns:
        found = fnmatch.filter(densities, pattern.lower())
        if not found:
            raise NoiseError(f"{pattern!r} matches no device of the {name} spectrum")
        chosen.update(found)
    return chosen


def noise_figure(rf_signal, rf_image, if_band, gain, h_t, source, rf_stage, temperature,
                 folding=FOLDING):
    """SSB noise figure and its parts, each as an output density in V^2/Hz.

    rf_signal and rf_image are the RF-band .noise run (output v(t_p) - v(t_n), quad at
    balance) at 5.4 and 4.8 GHz, and if_band the IF-band run (output v(if_p) - v(if_n)) at
    300 MHz, each as {device: output noise density in V^2/Hz}, one entry per device, so that
    the run's total is the sum of the entries. Device names are compared in lower case.

    gain is the linear conversion voltage gain G_c, RF pins to IF output, and h_t the gain
    (linear or complex) at 5.4 GHz from the RF pins to the t nodes, so K = G_c / |h_t|.
    source names the source resistors in the RF spectra (names or glob patterns).
    N_if is the IF-band total less every device that rf_stage names (names or glob patterns).
    temperature is the simulation's in kelvin, and the source parts are scaled by 290 / T.

        total  = K^2 [(N_src_sig + N_src_img) 290/T + folding N_int] + N_if
        signal = K^2 N_src_sig 290/T
        NF     = 10 log10(total / signal)
    """
    gain = _positive("conversion gain", gain)
    h_t = _positive("RF-pin to t-node gain", h_t)
    temperature = _positive("temperature", temperature)
    if temperature < 100:
        raise NoiseError(f"temperature {temperature} K is too low, it must be given in kelvin")
    folding = _positive("folding factor", folding)
    rf_signal = _spectrum("RF-band 5.4 GHz", rf_signal)
    rf_image = _spectrum("RF-band 4.8 GHz", rf_image)
    if_band = _spectrum("IF-band", if_band)

    source_signal = sum(rf_signal[name] for name in _matching(rf_signal, source, "source at 5.4 GHz"))
    source_image = sum(rf_image[name] for name in _matching(rf_image, source, "source at 4.8 GHz"))
    internal = sum(rf_signal.values()) - source_signal
    removed = _matching(if_band, rf_stage, "RF stage at IF")
    kept = [density for device, density in if_band.items() if device not in removed]
    if not kept:
        raise NoiseError("the RF stage covers every device of the IF-band spectrum")
    if not source_signal > 0:
        raise NoiseError("the source resistors add no noise at 5.4 GHz")

    k_squared = (gain / h_t) ** 2
    scale = REFERENCE_K / temperature
    parts = {
        "source_signal": k_squared * source_signal * scale,
        "source_image": k_squared * source_image * scale,
        "rf_internal": k_squared * folding * max(internal, 0.0),
        "if_side": sum(kept),
    }
    total = sum(parts.values())
    return NoiseFigure(10 * math.log10(total / parts["source_signal"]), total=total,
                       k=math.sqrt(k_squared), **parts)


def device_densities(plot, freq, path="noise run"):
    """{device: output density in V^2/Hz} at freq from an ngspice noise plot.

    The plot must hold per-device vectors (.noise with a points-per-summary argument).
    Each device's own parts (onoise_r1_thermal beside onoise_r1) are left out, and the
    devices are checked to add up to onoise_spectrum.
    """
    vectors = plot.vectors
    frequencies = np.real(rawfile.vector(vectors, "frequency", path))
    index = int(np.argmin(np.abs(frequencies - freq)))
    if abs(frequencies[index] - freq) > 1e-6 * freq:
        raise NoiseError(f"{path}: no point at {freq:.6g} Hz in the noise run")

    total_name = "onoise_spectrum"
    rawfile.vector(vectors, total_name, path)
    unit = plot.types[total_name]
    if unit not in ("voltage-density", "voltage^2-density"):
        raise NoiseError(f"{path}: {total_name} is a {unit}, not an output voltage noise")
    power = 1 if unit.startswith("voltage^2") else 2

    names = [name for name in vectors if name.startswith("onoise_") and name != total_name]
    known = set(names)
    devices = [name for name in names
               if not any(name[:cut] in known for cut in range(len("onoise_"), len(name))
                          if name[cut] == "_")]
    if not devices:
        raise NoiseError(f"{path}: no per-device noise vectors (give .noise a points-per-summary)")

    densities = {name.removeprefix("onoise_"): float(np.real(vectors[name][index])) ** power
                 for name in devices}
    total = float(np.real(vectors[total_name][index])) ** power
    if not math.isclose(sum(densities.values()), total, rel_tol=1e-6):
        raise NoiseError(
            f"{path}: devices add up to {sum(densities.values()):.6g} V^2/Hz, "
            f"{total_name} is {total:.6g} V^2/Hz at {freq:.6g} Hz")
    return densities


def transfer(vectors, freq, output, inputs, path="ac run"):
    """Complex differential gain at freq between two pairs of .ac vectors."""
    frequencies = np.real(rawfile.vector(vectors, "frequency", path))
    numerator = conversion.differential(vectors, *output, path)
    denominator = conversion.differential(vectors, *inputs, path)
    if not frequencies[0] <= freq <= frequencies[-1]:
        raise NoiseError(f"{path}: {freq:.6g} Hz is outside the run, "
                         f"{frequencies[0]:.6g} to {frequencies[-1]:.6g} Hz")
    ratio = numerator / denominator
    return complex(np.interp(freq, frequencies, ratio.real) + 1j * np.interp(freq, frequencies, ratio.imag))


def _noise_plot(path):
    return rawfile.select(rawfile.read_plots(path), "Noise Spectral Density", path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.noise", description=__doc__)
    parser.add_argument("--conversion", required=True, help="transient raw file for the conversion gain")
    parser.add_argument("--ac", required=True, help=".ac raw file for the gain from the RF pins to t")
    parser.add_argument("--rf-noise", required=True, help=".noise raw file at 4.8 and 5.4 GHz, output at t")
    parser.add_argument("--if-noise", required=True, help=".noise raw file at 300 MHz, output at IF")
    parser.add_argument("--source", nargs="+", required=True, help="source resistors, as in the raw file")
    parser.add_argument("--rf-stage", nargs="+", required=True,
                        help="devices (glob patterns allowed) left out of the IF-band noise")
    parser.add_argument("--temp", type=float, default=None,
                        help="simulation temperature in C (default $SIGNOFF_TEMP)")
    parser.add_argument("--folding", type=float, default=FOLDING, help="default pi^2/4")
    parser.add_argument("--t-pair", nargs=2, default=("v(t_p)", "v(t_n)"), metavar=("POS", "NEG"))
    cli.add_window(parser, start=conversion.START, periods=conversion.PERIODS)
    conversion.add_tones(parser)
    args = parser.parse_args(argv)

    celsius = args.temp
    if celsius is None:
        if not os.environ.get("SIGNOFF_TEMP"):
            raise NoiseError("no --temp given and SIGNOFF_TEMP is unset")
        celsius = float(os.environ["SIGNOFF_TEMP"])

    conversion_path = cli.locate(args.conversion)
    try:
        gain = conversion.conversion(rawfile.read(conversion_path), args.start, args.periods, args.period,
                                     args.rf, args.intermediate, conversion_path)[2]
    except tone.RecordError as error:
        raise NoiseError(f"no conversion gain: {error}") from None

    ac_path = cli.locate(args.ac)
    h_t = transfer(rawfile.read(ac_path, "AC Analysis"), args.rf, args.t_pair, ("v(rf_p)", "v(rf_n)"),
                   ac_path)

    rf_path = cli.locate(args.rf_noise)
    rf_plot = _noise_plot(rf_path)
    if_path = cli.locate(args.if_noise)
    if_plot = _noise_plot(if_path)

    result = noise_figure(
        device_densities(rf_plot, args.rf, rf_path),
        device_densities(rf_plot, args.rf - 2 * args.intermediate, rf_path),
        device_densities(if_plot, args.intermediate, if_path),
        gain, h_t, args.source, args.rf_stage, celsius + 273.15, args.folding)

    signal = result.source_signal
    cli.report({
        "nf_ssb_db": result.nf_ssb_db,
        "noise_factor": result.noise_factor,
        "factor_source_image": result.source_image / signal,
        "factor_rf_internal": result.rf_internal / signal,
        "factor_if_side": result.if_side / signal,
        "gain_db": 20 * math.log10(gain),
        "gain_t_db": 20 * math.log10(abs(h_t)),
    })


if __name__ == "__main__":
    cli.run(main)
