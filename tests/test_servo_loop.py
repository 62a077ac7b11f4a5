import cmath
import math

import numpy as np
import pytest

from conftest import ROOT, figures, write_binary_raw
from meas import servo_loop

LO_HZ = 5.1e9
CORNERS = ["typ", "slow_hot", "slow_cold", "fast_cold", "fast_hot"]
TONES = {"slow_hot": [5e6, 10e6, 20e6], "fast_cold": [17e6, 34e6, 68e6], "typ": [15e6, 30e6, 60e6]}


def uneven_time(stop, step=7e-12, seed=3):
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, int(2 * stop / step)) * step
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop - step / 10], stop)


def record(gain, freq=10e6, settle=150e-9, stop=None, driven=3e-3, ripple=20e-3):
    """cm_amp carries the tone, cm carries -gain times it, both on a ripple at the LO and its harmonic."""
    stop = stop if stop is not None else settle + 2 / freq
    time = uneven_time(stop)
    forward = driven * np.cos(2 * math.pi * freq * time + 0.4)
    back = abs(gain) * driven * np.cos(2 * math.pi * freq * time + 0.4 + cmath.phase(-gain))
    lo = ripple * np.sin(2 * math.pi * LO_HZ * time) + ripple / 2 * np.cos(4 * math.pi * LO_HZ * time)
    return {
        "time": time,
        "v(cm_amp)": 0.7 + forward + lo,
        "v(cm)": 0.7 + back + lo,
        "v(ftest_hz)": np.full_like(time, freq),
        "v(tsettle_s)": np.full_like(time, settle),
    }


def write_raw(path, vectors):
    write_binary_raw(path, vectors, "fake loop")


@pytest.mark.parametrize("gain", [2 * cmath.exp(-1j * math.radians(100)), 0.5 * cmath.exp(-1j * math.radians(135))])
def test_loop_gain_reads_a_known_gain_through_the_lo_ripple(gain):
    found, freq, periods, _, _, settle = servo_loop.loop_gain(record(gain))
    assert settle == 150e-9
    assert freq == 10e6 and periods == 2
    assert abs(found - gain) < 1e-3 * abs(gain)


def test_positive_feedback_reads_as_a_phase_near_zero_not_near_180():
    # cm following cm_amp in phase is positive feedback, so -cm/cm_amp has its phase at 180
    found = servo_loop.loop_gain(record(-1.0))[0]
    assert abs(abs(math.degrees(cmath.phase(found))) - 180) < 0.1


def test_window_is_the_last_whole_periods():
    vectors = record(1.0, settle=150e-9, stop=150e-9 + 3.5 / 10e6)
    assert servo_loop.loop_gain(vectors)[2] == 3


def test_a_record_shorter_than_a_period_after_settling_fails():
    with pytest.raises(servo_loop.LoopError, match="less than a period"):
        servo_loop.loop_gain(record(1.0, stop=150e-9 + 0.5 / 10e6))


def test_a_frequency_that_is_not_constant_fails():
    vectors = record(1.0)
    vectors["v(ftest_hz)"] = vectors["v(ftest_hz)"] * np.linspace(1, 1.01, len(vectors["time"]))
    with pytest.raises(servo_loop.LoopError, match="not a constant"):
        servo_loop.loop_gain(vectors)


def test_no_tone_fails():
    vectors = record(1.0, driven=0.0, ripple=0.0)
    with pytest.raises(servo_loop.LoopError):
        servo_loop.loop_gain(vectors)


def test_crossing_interpolates_in_log_frequency_in_either_order():
    # -20 dB a decade through 0 dB at 100 MHz, the phase falling 10 degrees a decade
    points = [(1e6, 40.0, -70.0), (10e6, 20.0, -80.0), (1e9, -20.0, -100.0)]
    for ordered in (points, points[::-1]):
        freq, phase = servo_loop.crossing(ordered)
        assert freq == pytest.approx(100e6, rel=1e-9)
        assert phase == pytest.approx(-90.0)
    freq, _ = servo_loop.crossing([(20e6, -6.0, -95.0), (5e6, 6.0, -90.0)])
    assert freq == pytest.approx(10e6, rel=1e-9)
    assert servo_loop.margin(-95.0) == pytest.approx(85.0)


def test_crossing_needs_a_bracket():
    with pytest.raises(servo_loop.LoopError, match="do not bracket"):
        servo_loop.crossing([(5e6, 6.0, -90.0), (10e6, 1.0, -95.0)])
    with pytest.raises(servo_loop.LoopError, match="at least two"):
        servo_loop.crossing([(5e6, 6.0, -90.0)])


def test_patch_parts_the_amplifier_gate_from_cm():
    text = (ROOT / "cells" / "bias.spice").read_text()
    patched = servo_loop.patch_bias(text)
    assert patched.splitlines()[1].endswith(" sret en cm cm_amp")
    assert "xmsa da cm_amp stail vss" in patched
    assert "xmsa da cm stail" not in patched
    # the sense resistors still meet at cm
    assert "xrsn_p out_p cm vss" in patched and "xrsn_n out_n cm vss" in patched


def test_patch_refuses_a_bias_without_the_amplifier_line():
    text = (ROOT / "cells" / "bias.spice").read_text().replace("xmsa da cm stail", "xmsa da cmx stail")
    with pytest.raises(servo_loop.LoopError, match="xmsa"):
        servo_loop.patch_bias(text)


@pytest.mark.parametrize("deck_name", ["servo_loop.sp", "servo_loop_ac.sp"])
def test_deck_instantiates_the_patched_bias_with_the_top_level_otherwise(deck_name):
    # the decks write the top level out: every element as in thetamix, the bias with cm and cm_amp added
    top = (ROOT / "cells" / "thetamix.spice").read_text()
    body = top[top.index(".subckt thetamix"):top.index(".ends thetamix")]
    deck = [line.split() for line in (ROOT / "benches" / deck_name).read_text().splitlines()
            if line.strip() and not line.startswith(("*", "."))]
    for line in body.splitlines():
        if not line.strip() or line.startswith(("*", ".")):
            continue
        expected = [{"vss": "0", "en": "vdd"}.get(node, node) for node in line.split()]
        if expected[0] == "xbias":
            expected = expected[:-1] + ["cm", "cm_amp", "bias"]
        assert expected in deck, " ".join(expected)


def test_read_prints_the_figures(tmp_path, meas_cli):
    gain = 2 * cmath.exp(-1j * math.radians(100))
    write_raw(tmp_path / "servo_loop.raw", record(gain))
    result = meas_cli("servo_loop", "read", "servo_loop.raw", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["loop_gain_db"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert found["loop_phase_deg"] == pytest.approx(-100, abs=0.1)
    assert found["ftest_mhz"] == pytest.approx(10)


def test_read_fails_on_a_missing_or_garbled_record(tmp_path, meas_cli):
    assert meas_cli("servo_loop", "read", "servo_loop.raw", folder=tmp_path).returncode == 1
    (tmp_path / "servo_loop.raw").write_text("Title: nothing\nPlotname: x\n")
    result = meas_cli("servo_loop", "read", "servo_loop.raw", folder=tmp_path)
    assert result.returncode == 1 and result.stdout == ""


def write_ac_raw(path, frequencies, loop):
    names = ["frequency", "loop"]
    table = np.column_stack([frequencies.astype(complex), loop])
    packed = np.column_stack([table.real[:, 0], table.imag[:, 0], table.real[:, 1], table.imag[:, 1]])
    header = ["Title: fake ac", "Date: none", "Plotname: AC Analysis", "Flags: complex",
              f"No. Variables: 2", f"No. Points: {len(frequencies)}", "Variables:",
              "\t0\tfrequency\tfrequency", "\t1\tloop\tnotype"]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + packed.astype("<f8").tobytes())


def single_pole(freq, dc=100.0, pole=0.1e6):
    return dc / (1 + 1j * freq / pole)


def fake_loop_run(folder, tones, skip=()):
    """A single pole of 100 at each corner, its unity-gain frequency just below the corner's middle tone."""
    for corner, corner_tones in tones.items():
        pole = 0.1e6 * sorted(corner_tones)[1] / 10e6
        stability = folder / "stability" / "spec" / "stability" / corner
        stability.mkdir(parents=True)
        (stability / "run.log").write_text("phase_margin_deg = 85.1\nunity_mhz = 10.2\nloop_gain_db = 40\n")
        ac = folder / "ac" / "spec" / "servo_loop_ac" / corner
        ac.mkdir(parents=True)
        (ac / "run.log").write_text("phase_margin_deg = 90.6\nunity_mhz = 9.95\nloop_gain_db = 40\n")
        frequencies = np.logspace(3, 9, 241)
        write_ac_raw(ac / "servo_loop_ac.raw", frequencies, single_pole(frequencies, pole=pole))
        for amp in (0.0, 0.3):
            for freq in corner_tones:
                if (corner, amp, freq) in skip:
                    continue
                run = folder / f"tones_{corner}" / "spec" / "servo_loop" / f"{corner}_ftest_{freq}_lo_amp_{amp}"
                run.mkdir(parents=True)
                gain = single_pole(freq, pole=pole) * (0.9 if amp else 1.0)
                (run / "post.log").write_text(
                    f"ftest_mhz = {freq / 1e6}\nloop_gain_db = {20 * math.log10(abs(gain))}\n"
                    f"loop_phase_deg = {math.degrees(cmath.phase(gain))}\nperiods = 2\ndriven_mv = 3\n"
                    "settle_ns = 250\n")


def table_row(text, start):
    line = next(line for line in text.splitlines() if line.startswith(start))
    return [cell.strip() for cell in line.strip("| ").split("|")]


def test_notes_interpolate_each_corner_with_its_own_tones(tmp_path):
    fake_loop_run(tmp_path, TONES)
    output = tmp_path / "notes.md"
    corners = ["slow_hot", "fast_cold", "typ"]
    assert servo_loop.write_notes(tmp_path, output, "make servo-loop", corners, TONES) == []
    text = output.read_text()

    # a single pole of 100 at 0.1 MHz crosses unity at 9.95 MHz, 0.9 of it at 8.95 MHz, both
    # scaled with the pole at each corner
    assert "| slow_hot | 10.20 MHz, 85.1 deg | 9.95 MHz, 90.6 deg | 10.0" in text
    for corner in corners:
        scale = TONES[corner][1] / 10e6
        rest, running, move = table_row(text, f"| {corner} | 10.20")[3:6]
        assert float(rest.split()[0]) == pytest.approx(9.95 * scale, rel=0.01)
        assert float(running.split()[0]) == pytest.approx(8.95 * scale, rel=0.01)
        assert move.startswith("-10.")
    assert "| slow_hot | running | 10.000 | 2 | 3.00 | " in text
    assert "| fast_cold | rest | 68.000 | 2 | 3.00 | " in text
    assert "| typ | 40.0 | 40.0 | 15, 30, 60 |" in text


def test_notes_name_the_running_lo_move_over_every_corner(tmp_path):
    fake_loop_run(tmp_path, TONES)
    output = tmp_path / "notes.md"
    servo_loop.write_notes(tmp_path, output, "make servo-loop", ["slow_hot", "fast_cold", "typ"], TONES)
    assert "Over the 3 corners read with the LO both at rest and running" in output.read_text()


def test_notes_report_a_missing_tone_and_a_missing_bench(tmp_path):
    fake_loop_run(tmp_path, TONES, skip={("fast_cold", 0.3, 34e6)})
    (tmp_path / "stability" / "spec" / "stability" / "slow_hot" / "run.log").write_text("nothing\n")
    output = tmp_path / "notes.md"
    failures = servo_loop.write_notes(tmp_path, output, "make servo-loop", list(TONES), TONES)
    assert any("slow_hot: the stability bench" in line for line in failures)
    assert "fast_cold, LO running, 34 MHz: not run (no run folder)" in failures
    assert len(failures) == 2
    text = output.read_text()
    assert "| slow_hot | missing |" in text
    assert "## Failures" in text


def test_notes_name_a_corner_without_tones_or_runs(tmp_path):
    fake_loop_run(tmp_path, TONES)
    output = tmp_path / "notes.md"
    failures = servo_loop.write_notes(tmp_path, output, "make servo-loop", CORNERS, TONES)
    assert "slow_cold: no test tones were given" in failures
    assert "fast_hot: the stability bench gave no phase margin" in failures
    assert table_row(output.read_text(), "| slow_cold |")[1:] == ["missing"] * 5
    assert "| fast_hot | missing | missing | none given |" in output.read_text()


def test_notes_name_a_failed_tone_and_skip_the_crossing_it_leaves_unbracketed(tmp_path):
    tones = {"typ": [15e6, 30e6]}
    fake_loop_run(tmp_path, tones)
    (tmp_path / "tones_typ" / "spec" / "servo_loop" / "typ_ftest_30000000.0_lo_amp_0.3" / "post.log").write_text("")
    failures = servo_loop.write_notes(tmp_path, tmp_path / "notes.md", "make servo-loop", ["typ"], tones)
    assert "typ, LO running, 30 MHz: no loop gain (run failed)" in failures
    assert any(line.startswith("typ, LO running: 1 test tones") for line in failures)
    assert table_row((tmp_path / "notes.md").read_text(), "| typ |")[4:6] == ["missing", "missing"]


def test_tones_are_checked_against_the_corners_and_the_lo():
    corners = ["typ", "slow_hot"]
    servo_loop.check_tones({"typ": [15e6, 30e6, 60e6], "slow_hot": [5e6, 10e6, 40.8e6]}, corners)
    with pytest.raises(servo_loop.LoopError, match="no tones for slow_hot"):
        servo_loop.check_tones({"typ": [15e6, 30e6]}, corners)
    with pytest.raises(servo_loop.LoopError, match="fast_hot, which is not a corner"):
        servo_loop.check_tones({"typ": [15e6, 30e6], "slow_hot": [5e6, 10e6], "fast_hot": [5e6, 10e6]}, corners)
    with pytest.raises(servo_loop.LoopError, match="40 MHz is not 5.1 GHz"):
        servo_loop.check_tones({"typ": [15e6, 40e6], "slow_hot": [5e6, 10e6]}, corners)
    with pytest.raises(servo_loop.LoopError, match="two different tones"):
        servo_loop.check_tones({"typ": [15e6, 15e6], "slow_hot": [5e6, 10e6]}, corners)


def test_every_corner_of_the_limits_is_run():
    limits = {"corner": [{"name": name} for name in CORNERS]}
    assert servo_loop.corner_names(limits) == CORNERS
    with pytest.raises(servo_loop.LoopError, match="no \\[\\[corner\\]\\]"):
        servo_loop.corner_names({})


def test_config_runs_every_corner_of_the_limits(tmp_path):
    signoff = ROOT / "signoff"
    config, limits = servo_loop.runs.project(signoff / "thetamix.toml", signoff / "thetamix.limits.toml")
    data = servo_loop.build(config, limits, tmp_path / "cells")
    assert [entry["name"] for entry in data["corner"]] == [entry["name"] for entry in limits["corner"]]


def test_tones_must_name_a_corner_and_numbers():
    assert servo_loop.parse_tones(["slow_hot:5e6,10e6"]) == {"slow_hot": [5e6, 10e6]}
    for entry in ("slow_hot", "slow_hot:", "slow_hot:5e6,ten"):
        with pytest.raises(servo_loop.LoopError):
            servo_loop.parse_tones([entry])
