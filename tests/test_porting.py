import json
import math
import tomllib

import numpy as np
import pytest

import make_touchstone
from conftest import ROOT
from meas import porting, runs

OMEGA = 2 * math.pi * porting.TUNE_FREQ


@pytest.fixture(scope="module")
def project():
    return runs.load(ROOT / runs.CONFIG), runs.load(ROOT / runs.LIMITS)


def element_lines(text):
    return [line.split() for line in text.splitlines() if line.strip() and not line.startswith(("*", "."))]


def test_bleed_bench_keeps_the_top_level():
    # the bleed study writes the top level out by hand, with the servo output parted from vbld
    top = (ROOT / "cells" / "thetamix.spice").read_text()
    body = top[top.index(".subckt thetamix"):top.index(".ends thetamix")]
    bench = element_lines((ROOT / "benches" / "study_bleed.sp").read_text())
    for fields in element_lines(body):
        expected = [{"vss": "0", "en": "vdd"}.get(node, node) for node in fields]
        if expected[0] == "xbias":
            expected = ["vbld_amp" if node == "vbld" else node for node in expected]
        assert expected in bench, " ".join(expected)


# cell copies

def test_gm_copy_resizes_or_removes_cex():
    text = (ROOT / "cells" / "gm.spice").read_text()
    resized = porting.gm_copy(text, 9.5)
    assert resized.count("cap_cmim w=9.5u l=9.5u") == 2
    assert "w=8u l=8u" not in resized
    removed = porting.gm_copy(text, 0)
    assert "xcex" not in removed
    assert "xm1 " in removed and "xm2 " in removed


def test_gm_copy_below_the_least_mim_fails():
    with pytest.raises(porting.PortingError, match="at least"):
        porting.gm_copy((ROOT / "cells" / "gm.spice").read_text(), 1.0)


def test_thetamix_copy_retunes_lg_and_renames_the_coil():
    text = porting.thetamix_copy((ROOT / "cells" / "thetamix.spice").read_text(), 4.25)
    lines = element_lines(text)
    assert ["xlg_p", "rfi_p", "g_p", "coil", "ind=4.25n"] in lines
    assert ["xlg_n", "rfi_n", "g_n", "coil", "ind=4.25n"] in lines
    assert ["xls_p", "s_p", "vss", "coil", "ind=0.4n"] in lines
    assert " inductor " not in text
    assert text.index(".include coil.spice") < text.index(".subckt thetamix")


def test_a_changed_cell_is_an_error():
    text = (ROOT / "cells" / "gm.spice").read_text().replace("xcex2", "xcexb")
    with pytest.raises(porting.PortingError, match="expected 2 match"):
        porting.gm_copy(text, 8)
    with pytest.raises(porting.PortingError, match="expected 2 match"):
        porting.thetamix_copy("xlg_p a b inductor ind=3.6n\n", 3.0)


def test_write_cells_copies_every_cell(tmp_path):
    porting.write_cells(tmp_path, 6.5, 3.9)
    names = {path.name for path in tmp_path.iterdir()}
    assert names == {path.name for path in (ROOT / "cells").glob("*.spice")} | {"coil.spice"}
    assert (tmp_path / "quad.spice").read_text() == (ROOT / "cells" / "quad.spice").read_text()
    assert "w=6.5u l=6.5u" in (tmp_path / "gm.spice").read_text()
    assert ".subckt coil a b" in (tmp_path / "coil.spice").read_text()


def test_write_cells_without_a_cell_fails(tmp_path):
    source = tmp_path / "cells"
    source.mkdir()
    (source / "gm.spice").write_text((ROOT / "cells" / "gm.spice").read_text())
    with pytest.raises(porting.PortingError, match="thetamix.spice: no such file"):
        porting.write_cells(tmp_path / "out", 8, 3.6, source)


# configurations

def test_configurations_run_the_schematic(project, tmp_path):
    config, limits = project
    stack = porting.stack_config(config, limits)
    assert "cell" not in stack
    expected = config["library"]["cells"] + [entry["name"] for entry in config.get("cell", [])]
    assert stack["library"]["cells"] == expected and "core" in expected
    assert stack["library"]["schematic"] == "cells/{cell}.spice"
    assert [corner["name"] for corner in stack["corner"]] == list(porting.STACK_CORNERS)

    bleed = porting.bleed_config(config, limits)
    assert {corner["name"]: corner["params"]["compression"] for corner in bleed["corner"]} == porting.BLEED_CORNERS

    cex = porting.cex_config(config, limits, "build/porting/cells/tuned/cex_5", ("typ", "slow_hot"),
                             ["sparam", "conversion", "noise"])
    assert cex["library"]["cells"][-1] == "thetamix"
    assert cex["library"]["schematic"] == "build/porting/cells/tuned/cex_5/{cell}.spice"
    assert [bench["deck"] for bench in cex["bench"]] == ["benches/sparam.sp", "benches/conversion.sp",
                                                          "benches/noise.sp"]
    for data in (stack, bleed, cex):
        path = tmp_path / "generated.toml"
        runs.write_config(path, data, ["test"])
        assert tomllib.loads(path.read_text()) == data


# lg tuning

def test_tuned_lg_known_answer():
    assert porting.tuned_lg_nh(15.0, 15.0) == pytest.approx(porting.DESIGN_LG_NH)
    # 2 omega times 1 nH of differential reactance short of the design: 1 nH more a side
    assert porting.tuned_lg_nh(15.0 - 2 * OMEGA * 1e-9, 15.0) == pytest.approx(porting.DESIGN_LG_NH + 1.0)


def test_input_reactance_from_touchstone(tmp_path):
    impedance = 80 + 30j
    path = tmp_path / "floating.s2p"
    make_touchstone.write(path, make_touchstone.FREQUENCIES, [make_touchstone.series(impedance)] * 3)
    assert porting.input_reactance(path) == pytest.approx(30.0, abs=1e-9)


def test_input_reactance_of_a_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.s2p"
    path.write_text("# HZ S RI R 50\nnot numbers\n")
    with pytest.raises(ValueError):
        porting.input_reactance(path)


# figures with the lo running

def lo_record(prefix="xdut."):
    time = np.linspace(0, 40e-9, 40001)
    lo = np.sign(np.sin(2 * np.pi * 5.1e9 * time))
    return {
        "time": time,
        "v(vdd)": np.full_like(time, 1.2),
        f"v({prefix}out_p)": np.full_like(time, 0.8),
        f"v({prefix}out_n)": np.full_like(time, 0.9),
        f"v({prefix}xcore.t_p)": np.full_like(time, 0.4),
        f"v({prefix}s_p)": np.full_like(time, 0.01),
        f"v({prefix}lg_p)": 1.0 + 0.2 * lo,
        f"v({prefix}lg_n)": 1.0 - 0.2 * lo,
        "i(i_m1)": np.full_like(time, 3e-3),
        "i(i_bleed)": np.full_like(time, 2e-3),
        "i(i_m3)": np.full_like(time, 0.5e-3),
        "i(i_m4)": np.full_like(time, 0.5e-3),
        "v(m1_vdsat)": np.full_like(time, 0.2),
        # 0.3 V while m3 is on, 0.5 V while it is off
        "v(m3_vdsat)": 0.4 - 0.1 * lo,
    }


def test_lo_running_known_answer():
    figures = porting.lo_running(lo_record(), 20e-9)
    assert figures["lo_drop_v"] == pytest.approx(0.35)
    assert figures["lo_switch_vds_v"] == pytest.approx(0.4)
    assert figures["lo_m1_margin_mv"] == pytest.approx(190.0)
    assert figures["lo_m1_margin_least_mv"] == pytest.approx(190.0)
    assert figures["lo_switch_margin_least_mv"] == pytest.approx(100.0)
    assert figures["lo_i_switch_ma"] == pytest.approx(1.0)
    assert figures["lo_share"] == pytest.approx(2 / 3)
    assert porting.lo_running(lo_record(prefix=""), 20e-9)["lo_share"] == pytest.approx(2 / 3)


def test_lo_running_short_record_fails():
    with pytest.raises(porting.PortingError, match="window needs"):
        porting.lo_running(lo_record(), 30e-9)


def test_lo_running_without_a_node_fails():
    record = lo_record()
    del record["v(xdut.s_p)"]
    with pytest.raises(porting.PortingError, match="node names"):
        porting.lo_running(record, 20e-9)


def test_bleed_post_needs_the_compression_parameter(meas_cli, tmp_path):
    result = meas_cli("porting", "bleed", "low.raw", "high.raw", folder=tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_COMPRESSION" in result.stderr


# notes from a fake run folder

STACK_FIGURES = {name: 0.5 for name in porting.STACK_REST + porting.STACK_LO}
STACK_FIGURES.update({"vdd_v": 1.08, "i_m1_ma": 2.1, "load_ohm": 380.0, "drop_no_bleed_v": 0.798, "share": 0.54,
                      "lo_share": 0.56})

# share: (switch least, m1 least, gain, compression)
BLEED_FIGURES = {0.0: (-150.0, 5.0, 4.0, 3.0), 0.25: (-40.0, 100.0, 9.0, 1.5), 0.45: (20.0, 150.0, 11.5, 0.8),
                 0.6: (60.0, 180.0, 12.0, 0.6), 0.72: (90.0, 200.0, 11.8, 0.7), 0.85: (120.0, 220.0, 10.5, 1.4)}

# cex: (s11 typ, s11 slow_hot, nf typ, nf slow_hot)
CEX_FIGURES = {0.0: (-12.0, -13.0, 9.8, 11.0), 5.0: (-18.0, -19.0, 9.0, 10.2), 6.5: (-21.0, -21.5, 8.8, 10.0),
               8.0: (-22.0, -19.0, 8.7, 10.1), 9.5: (-19.0, -15.0, 8.9, 10.3), 11.0: (-16.0, -12.5, 9.1, 10.6)}


def write_run(folder, run_log="", post_log=""):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" + run_log)
    (folder / "post.log").write_text(post_log)


def lines(figures):
    return "".join(f"{name} = {value}\n" for name, value in figures.items())


def fake_run(root, failed_step=None):
    layout = porting.Layout(root)
    steps = [{"step": "stack", "command": "signoff sim stack", "status": 0, "cpu_s": 60.0, "wall_s": 30.0},
             {"step": "bleed", "command": "signoff sim bleed", "status": 0, "cpu_s": 120.0, "wall_s": 60.0}]
    if failed_step:
        steps.append({"step": failed_step, "command": f"signoff sim {failed_step}", "status": 1, "cpu_s": 1.0,
                      "wall_s": 1.0})
        layout.log(failed_step).parent.mkdir(parents=True, exist_ok=True)
        layout.log(failed_step).write_text("sparam typ: ngspice: Error: singular matrix\nNot a sign-off.\n")
    root.mkdir(parents=True, exist_ok=True)
    layout.manifest.write_text(json.dumps({"steps": steps}))
    design = porting.variant_name(porting.DESIGN_CEX_UM)
    layout.tuning.write_text(json.dumps({"design": design, "problems": [], "variants": {
        porting.variant_name(cex): {"cex_um": cex, "xdd_ohm": 15.7 - 10 * (8 - cex), "lg_nh": 3.6 + 0.1 * (8 - cex)}
        for cex in porting.CEX_UM}}))

    stack = layout.run("stack", "spec", "study_stack")
    for corner in porting.STACK_CORNERS:
        rest = {name: STACK_FIGURES[name] for name in porting.STACK_REST}
        lo = {name: STACK_FIGURES[name] for name in porting.STACK_LO}
        write_run(stack / corner, lines(rest), lines(lo))

    bleed = layout.run("bleed", "spec", "study_bleed")
    for corner, compression in porting.BLEED_CORNERS.items():
        for share, (switch, m1, gain, squeeze) in BLEED_FIGURES.items():
            rest = {name: 0.5 for name in porting.BLEED_REST} | {"target_share": share, "share": share}
            lo = {name: 0.5 for name in porting.BLEED_LO} | {
                "lo_switch_margin_least_mv": switch, "lo_m1_margin_least_mv": m1, "gain_db": gain}
            if compression:
                lo |= {"gain_hi_db": gain - squeeze, "compression_db": squeeze}
            write_run(bleed / porting.share_folder(corner, share), lines(rest), lines(lo))

    for cex, (s11_typ, s11_hot, nf_typ, nf_hot) in CEX_FIGURES.items():
        spec = layout.run("cex", porting.variant_name(cex), "spec")
        for corner, s11, nf in (("typ", s11_typ, nf_typ), ("slow_hot", s11_hot, nf_hot)):
            write_run(spec / "sparam" / corner, post_log=f"sdd11_db = {s11}\n")
            write_run(spec / "conversion" / corner, "m1_margin_mv = 170\nswitch_margin_mv = 220\n",
                      "gain_db = 11.2\nvif_mv = 20\nvrf_mv = 4.8\n")
            write_run(spec / "noise" / corner, post_log=f"nf_ssb_db = {nf}\ngain_db = 11.21\n"
                                                         f"factor_rf_internal = {2 + abs(cex - 5) / 10}\n"
                                                         "factor_if_side = 2.9\n")
    return layout


def test_notes_known_answer(tmp_path):
    layout = fake_run(tmp_path / "porting")
    text, failed = porting.notes_text(layout, "make porting")
    assert not failed
    assert "The runs were made with `make porting`" in text
    assert "Every run passed and every figure is present." in text
    assert "| Drop of the whole M1 current in the load (V) | 0.798 | 0.798 | 0.798 |" in text
    assert "At slow_cold M1 carries 2.10 mA a side" in text
    assert "would drop 0.80 V, against a supply of 1.08 V" in text
    # the on switch is in triode at 0 and 0.25 and saturated from 0.45: -40 to 20 crosses at 0.25 + 0.2 * 2/3
    assert ("With the LO running the on switch is in triode at the shares 0 and 0.25, and saturated from a share "
            "of about 0.38.") in text
    assert "With the LO running M1 is in saturation at every share, by at least 5 mV." in text
    assert "The gain peaks at 12.00 dB at a share of 0.6." in text
    assert "Compression is worst at a share of 0, with 3.00 dB." in text
    assert "At typ the best S11 is -22.0 dB at 8 um and the lowest NF is 8.70 dB at 8 um" in text
    assert "At slow_hot the best S11 is -21.5 dB at 6.5 um and the lowest NF is 10.00 dB at 6.5 um" in text
    assert "| 8 (design) | 3.600 | 15.7 | -22.0 | -19.0 | 8.70 | 10.10 | 11.20 | 11.20 | 4.80 | 2.30 | 2.90 |" in text
    assert "its differential input reactance there is 15.7 ohm at typ" in text
    assert "At typ the RF stage's own noise factor is least at 5 um (2.00), while the IF-side part" in text
    assert "is least at 0 um (2.90 to 2.90)" in text
    assert "agrees with the conversion bench's gain within 0.010 dB" in text
    assert "3.0 processor minutes" in text
    assert "| missing" not in text and "missing |" not in text


def test_notes_say_what_failed_and_what_is_missing(tmp_path):
    layout = fake_run(tmp_path / "porting", failed_step="cex_5")
    (layout.run("stack", "spec", "study_stack", "slow_hot") / "post.log").write_text("lo_share = 0.5\n")
    text, failed = porting.notes_text(layout, "make porting")
    assert failed
    assert "`signoff sim cex_5` exited with 1: sparam typ: ngspice: Error: singular matrix" in text
    assert "- study_stack at slow_hot: no lo_drop_v" in text
    assert "| Load drop, LO running (V) | 0.500 | missing | 0.500 |" in text


def test_notes_with_a_run_folder_gone(tmp_path):
    layout = fake_run(tmp_path / "porting")
    folder = layout.run("bleed", "spec", "study_bleed", porting.share_folder("typ", 0.6))
    for path in folder.iterdir():
        path.unlink()
    folder.rmdir()
    text, failed = porting.notes_text(layout, "make porting")
    assert failed
    assert "- study_bleed at typ, share 0.6: no run folder" in text
    assert "With the LO running the on switch is not judged at every share, since figures are missing." in text


def test_a_garbled_post_log_is_an_error(tmp_path):
    layout = fake_run(tmp_path / "porting")
    (layout.run("cex", "cex_8", "spec", "noise", "typ") / "post.log").write_text("nf_ssb_db = 8.7\nTraceback\n")
    with pytest.raises(porting.PortingError, match="not a figure line: 'Traceback'"):
        porting.notes_text(layout, "make porting")


def test_a_figure_that_is_not_a_number_is_an_error(tmp_path):
    layout = fake_run(tmp_path / "porting")
    (layout.run("stack", "spec", "study_stack", "typ") / "run.log").write_text("drop_v = nan\n")
    with pytest.raises(porting.PortingError, match="not a finite number"):
        porting.notes_text(layout, "make porting")


def test_a_missing_or_garbled_manifest_is_an_error(tmp_path):
    layout = fake_run(tmp_path / "porting")
    layout.manifest.write_text("{")
    with pytest.raises(porting.PortingError, match="manifest is garbled"):
        porting.notes_text(layout, "make porting")
    layout.manifest.unlink()
    with pytest.raises(porting.PortingError, match="cannot read the manifest"):
        porting.notes_text(layout, "make porting")
