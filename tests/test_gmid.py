import numpy as np
import pytest

from meas import gmid


def write_sweep(folder, device, density_ua_um, gm_id):
    # as wrdata writes it: sweep, gm/id, sweep, density in A/um
    folder.mkdir(parents=True, exist_ok=True)
    sweep = np.arange(len(gm_id))
    table = np.column_stack([sweep, gm_id, sweep, density_ua_um * 1e-6])
    np.savetxt(folder / f"gmid_{device}.txt", table)


def test_density_on_falling_branch():
    # gm/id = 20 / (1 + density/10): 8.5 is reached at 13.53 uA/um, and a rising
    # stretch in weak inversion must not be taken
    density = np.geomspace(0.1, 300, 400)
    gm_id = 20 / (1 + density / 10)
    gm_id[:20] = np.linspace(15, 19.9, 20)
    assert gmid.density_at(density, gm_id, 8.5) == pytest.approx(10 * (20 / 8.5 - 1), rel=1e-3)


def test_load_sorts_and_scales_pmos_sign(tmp_path):
    density = np.array([80.0, 40.0, 20.0, 10.0, 5.0, 2.5, 1.2, 0.6, 0.3, 0.15, 0.07])
    write_sweep(tmp_path, "pmos", -density, 20 / (1 + density / 10))
    got_density, got_gm_id = gmid.load(tmp_path, "pmos")
    assert np.all(np.diff(got_density) > 0)
    assert got_density[-1] == pytest.approx(80.0)
    assert got_gm_id[-1] == pytest.approx(20 / 9)


def test_short_sweep_fails(tmp_path):
    write_sweep(tmp_path, "nmos", np.array([1.0, 2.0]), np.array([10.0, 9.0]))
    with pytest.raises(ValueError, match="too few points"):
        gmid.load(tmp_path, "nmos")
