"""Summary of the gm/id sweeps (benches/gmid.sp) at two corners, with a plot."""

import argparse
from pathlib import Path

import numpy as np

from meas import cli

CORNERS = (("tt", 27), ("ss", 85))


def load(folder, device):
    path = Path(folder) / f"gmid_{device}.txt"
    table = np.loadtxt(path)
    if table.ndim != 2 or len(table) < 10:
        raise ValueError(f"{path}: too few points")
    gm_id = table[:, 1]
    density = np.abs(table[:, 3]) * 1e6
    order = np.argsort(density)
    return density[order], gm_id[order]


def density_at(density, gm_id, target):
    """Current density (uA/um) where gm/id falls to target, on the falling branch."""
    falling = density > density[np.argmax(gm_id)]
    return float(np.interp(-target, -gm_id[falling], density[falling]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.gmid", description=__doc__)
    parser.add_argument("folder", help="build folder holding CORNER_TEMP/ runs")
    parser.add_argument("--gm-id", type=float, default=8.5)
    parser.add_argument("--current-ma", type=float, default=3.0, help="m1 drain current")
    parser.add_argument("--plot", help="png file to write")
    args = parser.parse_args(argv)

    figures = {}
    curves = {}
    for corner, temp in CORNERS:
        run = Path(args.folder) / f"{corner}_{temp}"
        nmos = load(run, "nmos")
        pmos = load(run, "pmos")
        curves[f"{corner} {temp} C"] = (nmos, pmos)
        density = density_at(*nmos, args.gm_id)
        figures[f"nmos_{corner}_{temp}_density_uA_um"] = density
        figures[f"nmos_{corner}_{temp}_width_um"] = args.current_ma * 1e3 / density
        figures[f"nmos_{corner}_{temp}_gm_id_at_50"] = float(np.interp(50, *nmos))
        figures[f"pmos_{corner}_{temp}_gm_id_at_31"] = float(np.interp(31, *pmos))
    cli.report(figures)

    if args.plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        figure, axes = plt.subplots(figsize=(6, 4))
        for label, ((nd, ng), (pd, pg)) in curves.items():
            axes.semilogx(nd, ng, label=f"nmos L 0.13 um, {label}")
            axes.semilogx(pd, pg, "--", label=f"pmos L 0.2 um, {label}")
        axes.axhline(args.gm_id, color="grey", linewidth=0.8)
        axes.set_xlim(1, 300)
        axes.set_ylim(0, 30)
        axes.set_xlabel("drain current density (uA/um)")
        axes.set_ylabel("gm/id (1/V)")
        axes.set_title("gm/id sweep, nmos vds 0.3 V, pmos vsd 0.9 V (schematic)")
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend(fontsize=7)
        figure.tight_layout()
        figure.savefig(args.plot, dpi=90)


if __name__ == "__main__":
    cli.run(main)
