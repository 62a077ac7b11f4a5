import subprocess

import pytest

from conftest import figures

# pair currents as voltages across 1 kohm: a base with a small lo ripple, and a
# notch at 65 ns, where the ripple crosses zero, for the least current
BASE_MA = {"p": 1.0, "n": 0.9}
NOTCH_MA = {"p": 0.5, "n": 0.6}


def pair_deck():
    lines = ["pair currents record"]
    for side in ("p", "n"):
        lines += [
            f"vbase_{side} pair_{side} a_{side} dc {BASE_MA[side]}",
            f"vripple_{side} a_{side} b_{side} sin(0 0.01 5.1e9)",
            f"vnotch_{side} b_{side} 0 pwl(0 0 64n 0 65n -{NOTCH_MA[side]} 66n 0)",
            f"rpair_{side} pair_{side} 0 1k",
        ]
    lines += [
        ".control",
        "set num_threads=1",
        "tran 2p 70n 0 2p",
        "let i_pair_p = v(pair_p)/1000",
        "let i_pair_n = v(pair_n)/1000",
        "write pairs.raw i_pair_p i_pair_n",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def pair_record(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pairs")
    (folder / "pairs.cir").write_text(pair_deck())
    result = subprocess.run(["ngspice", "-b", "pairs.cir"], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def test_pair_currents(pair_record, meas_cli):
    result = meas_cli("pairs", "pairs.raw", folder=pair_record)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert set(printed) == {"dc_pair_p_ma", "dc_pair_n_ma", "min_pair_p_ma", "min_pair_n_ma"}
    for side in ("p", "n"):
        assert printed[f"dc_pair_{side}_ma"] == pytest.approx(BASE_MA[side], abs=1e-5)
        assert printed[f"min_pair_{side}_ma"] == pytest.approx(BASE_MA[side] - NOTCH_MA[side], abs=1e-4)


def test_pair_window_past_the_record_fails(pair_record, meas_cli):
    result = meas_cli("pairs", "pairs.raw", "--rf-start", 65e-9, folder=pair_record)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "window needs" in result.stderr


def test_pair_record_without_currents_fails(records, meas_cli):
    result = meas_cli("pairs", "idle.raw", folder=records)
    assert result.returncode != 0
    assert "i_pair_p" in result.stderr
