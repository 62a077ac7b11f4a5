"""Writes ngspice decks of known signals and runs them into raw files for the tests.

    python3 tests/cases/make_records.py FOLDER

The tests run it into a temporary folder, so the raw files are never committed.
Only voltage sources, resistors and capacitors are used. Each signal is a stack
of sources, so every tone and offset is known exactly.
"""

import subprocess
import sys
from pathlib import Path

START = 20e-9
IF_PERIOD = 1 / 300e6

# gains 5 and 4.5, so compression is 20 log10(5 / 4.5) = 0.915 dB
CONVERSION = {"lo": (10e-3, 50e-3), "hi": (100e-3, 450e-3)}
OFFSET_V = 3.2e-3
SUPPLY_A = 10e-3
PAIR_MINIMUM_A = {"p": 0.6e-3, "n": 0.7e-3}

# two-tone output amplitudes (V, differential) and the input power of each tone
TWO_TONE_DBM = -30.0
TWO_TONE = {
    "upper_worse": {300e6: 100e-3, 310e6: 90e-3, 290e6: 1e-3, 320e6: 2e-3},
    "lower_worse": {300e6: 100e-3, 310e6: 90e-3, 290e6: 2e-3, 320e6: 1e-3},
}

# core nodes of the device stress, as the conversion bench saves them: dc levels, with a 5.1 GHz
# swing on the switch gates. the largest is a switch's gate 1.1 V below out_p; the largest gate-source
# is m1's 0.57 V, since g_p and s_n (0.58 V apart) belong to no one device
CORE_LEVELS = {"lg_p": 0.45, "lg_n": 0.45, "out_p": 1.2, "out_n": 1.15, "xcore.t_p": 0.3, "xcore.t_n": 0.32,
               "g_p": 0.62, "g_n": 0.6, "s_p": 0.05, "s_n": 0.04}
LO_GATE_SWING = 0.35
CORE_STRESS = {"gate_drain": 1.1, "gate_source": 0.57, "gate_bulk": 0.8}

NOISE_TEMP_C = 27.0
NOISE_SOURCE = ("rs_p", "rs_n")
NOISE_RF_STAGE = ("rs_*", "rg_*", "rt_*")

# uneven steps, as breakpoints of a fast pulse and an RC that the step control follows
STEPS = """
vedge edge 0 pulse(0 1 0.1n 13p 17p 0.77n 1.53n)
redge edge slow 1k
cedge slow 0 0.2p
"""

CONTROL = """
.control
set num_threads=1
{body}
.endc
.end
"""


def sine(name, plus, minus, amplitude, freq, cosine=False, offset=0.0):
    phase = " 0 0 90" if cosine else ""
    return f"{name} {plus} {minus} dc {offset:.6g} sin({offset:.6g} {amplitude:.9g} {freq:.9g}{phase})\n"


def differential_pair(prefix, node, amplitude, freq, leak=0.0, offset=0.0):
    """Two sides in antiphase around 0.6 V, with an LO leak on the positive side."""
    lines = ""
    for side, sign in (("p", 1), ("n", -1)):
        lines += sine(f"v{prefix}tone_{side}", f"{node}_{side}", f"{prefix}a_{side}", sign * amplitude / 2, freq)
        lines += sine(f"v{prefix}leak_{side}", f"{prefix}a_{side}", f"{prefix}b_{side}",
                      leak if side == "p" else 0.0, 5.1e9)
        level = 0.6 + (offset if side == "p" else 0.0)
        lines += f"v{prefix}dc_{side} {prefix}b_{side} 0 dc {level:.9g}\n"
        lines += f"r{prefix}load_{side} {node}_{side} 0 1k\n"
    return lines


def transient(stop, step="2p"):
    return f"tran {step} {stop:.6g} 0 {step}"


def conversion_deck(rf_amplitude, if_amplitude, write):
    netlist = "conversion record\n" + STEPS
    netlist += differential_pair("r", "rf", rf_amplitude, 5.4e9)
    netlist += differential_pair("i", "if", if_amplitude, 300e6, leak=20e-3)

    # pair currents, 1 mA with a cosine that dips to the minimum
    for side, least in PAIR_MINIMUM_A.items():
        netlist += sine(f"vpair_{side}", f"pair_{side}", "0", 1.0 - least * 1e3, 300e6, cosine=True, offset=1.0)
        netlist += f"rpair_{side} pair_{side} 0 1k\n"
    for name, level in CORE_LEVELS.items():
        swing = LO_GATE_SWING if name.startswith("lg_") else 0.0
        sign = -1 if name == "lg_n" else 1
        netlist += sine(f"vcore_{name.replace('.', '_')}", f"xdut.{name}", "0", sign * swing, 5.1e9, offset=level)
    body = "\n".join([
        transient(START + 4 * IF_PERIOD + 0.5e-9),
        "let i_pair_p = v(pair_p) / 1000",
        "let i_pair_n = v(pair_n) / 1000",
        write,
    ])
    return netlist + CONTROL.format(body=body)


def idle_deck(offset, feeds):
    netlist = "idle record\n" + STEPS
    netlist += differential_pair("i", "if", 40e-3, 300e6, leak=20e-3, offset=offset)
    netlist += "vdd vdd 0 dc 1.2\n"
    if feeds:
        netlist += f"rload vdd 0 {1.2 / SUPPLY_A:.9g}\n"
        netlist += "iripple vdd 0 dc 0 sin(0 2m 5.1e9)\n"
    else:
        netlist += f"rback vdd high {1.0 / SUPPLY_A:.9g}\nvhigh high 0 dc 2.2\n"
    name = "idle.raw" if feeds else "idle_reversed.raw"
    body = "\n".join([transient(START + 4 * IF_PERIOD + 0.5e-9), f"write {name} v(if_p) v(if_n) i(vdd)"])
    return netlist + CONTROL.format(body=body)


def two_tone_deck(tones, name):
    netlist = "two-tone record\n" + STEPS
    previous = "if_p"
    for number, (freq, amplitude) in enumerate(tones.items()):
        netlist += sine(f"vtone{number}", previous, f"tone{number}", amplitude, freq)
        previous = f"tone{number}"
    netlist += f"vdc {previous} 0 dc 0.6\nrload_p if_p 0 1k\nvif_n if_n 0 dc 0.6\nrload_n if_n 0 1k\n"
    body = "\n".join([transient(START + 100e-9 + 0.5e-9, "10p"), f"write {name} v(if_p) v(if_n)"])
    return netlist + CONTROL.format(body=body)


def noise_deck():
    netlist = """noise record
vrfp src_p 0 dc 0 ac 0.5
vrfn src_n 0 dc 0 ac 0.5 180
rs_p src_p rf_p 50
rs_n src_n rf_n 50
cin_p rf_p 0 0.4p
cin_n rf_n 0 0.4p
rg_p rf_p t_p 200
rg_n rf_n t_n 200
rt_p t_p 0 300
rt_n t_n 0 300
ct_p t_p 0 0.2p
ct_n t_n 0 0.2p
rl_p if_p 0 500
rl_n if_n 0 500
rx_p t_p if_p 2k
rx_n t_n if_n 2k
rdiv_a src_p div 1k
rdiv_b div 0 1k
"""
    body = "\n".join([
        "noise v(t_p,t_n) vrfp lin 2 4.8e9 5.4e9 1",
        "setplot noise1",
        "write noise_rf_root.raw",
        "set sqrnoise",
        "noise v(t_p,t_n) vrfp lin 2 4.8e9 5.4e9 1",
        "setplot noise3",
        "write noise_rf.raw",
        "noise v(if_p,if_n) vrfp lin 1 300e6 300e6 1",
        "setplot noise5",
        "write noise_if.raw",
        "noise v(div) vrfp lin 1 300e6 300e6 1",
        "setplot noise6",
        "write noise_divider.raw",
        "ac lin 3 5.0e9 5.8e9",
        "write noise_ac.raw v(t_p) v(t_n) v(rf_p) v(rf_n)",
    ])
    return netlist + CONTROL.format(body=body)


def decks():
    core = " ".join(f"v(xdut.{name})" for name in CORE_LEVELS)
    yield "conversion_lo.cir", conversion_deck(*CONVERSION["lo"], "\n".join([
        f"write conversion_lo.raw v(rf_p) v(rf_n) v(if_p) v(if_n) i_pair_p i_pair_n {core}",
        "set filetype=ascii",
        f"write conversion_ascii.raw v(rf_p) v(rf_n) v(if_p) v(if_n) i_pair_p i_pair_n {core}",
    ]))
    yield "conversion_hi.cir", conversion_deck(
        *CONVERSION["hi"], f"write conversion_hi.raw v(rf_p) v(rf_n) v(if_p) v(if_n) i_pair_p i_pair_n {core}")
    yield "idle.cir", idle_deck(OFFSET_V, feeds=True)
    yield "idle_reversed.cir", idle_deck(OFFSET_V, feeds=False)
    for name, tones in TWO_TONE.items():
        yield f"two_tone_{name}.cir", two_tone_deck(tones, f"two_tone_{name}.raw")
    yield "noise.cir", noise_deck()


def generate(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in decks():
        (folder / name).write_text(text)
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                                timeout=120)
        (folder / name).with_suffix(".log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
            raise RuntimeError(f"ngspice failed on {name}, see {(folder / name).with_suffix('.log')}")
    return folder


if __name__ == "__main__":
    generate(sys.argv[1])
