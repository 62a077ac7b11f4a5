# Input match

The input match is read from the sparam bench (benches/sparam.sp): a .sp sweep from 4.5 to 6.5 GHz in 50 MHz steps with the LO at rest, 50 ohm a port, so that the differential S11 is against 100 ohm. meas/match.py takes the mixed-mode Sdd11 from the .s2p, reads it at 5.4 GHz (linear between the two nearest points), and finds its minimum on a quadratic through the least point and its two neighbours. The differential input impedance is 100 (1 + Sdd11) / (1 - Sdd11) at 5.4 GHz.

The gate inductor Lg is 3.35 nH a side (cells/thetamix.spice). The core was simulated from its schematic netlist (signoff sim --schematic). The run was made by `make match MATCH_VIEW=schematic` on 2026-12-23. When the notes were written, the cells were those of commit e438eb2 with changes not yet committed in cells/bias.spice, cells/bleed.spice, cells/gm.spice.

## Results

| Corner | Sdd11 at 5.4 GHz (dB) | Minimum at (GHz) | Sdd11 at the minimum (dB) | Zin at 5.4 GHz (ohm) |
|---|---|---|---|---|
| typ | -30.77 | 5.441 | -33.06 | 95.6 - j3.6 |
| slow_hot | -23.68 | 5.396 | -23.68 | 87.7 + j0.3 |
| slow_cold | -24.09 | 5.344 | -24.92 | 89.3 + j4.9 |
| fast_cold | -26.72 | 5.492 | -32.37 | 104.9 - j8.1 |
| fast_hot | -22.85 | 5.545 | -30.99 | 94.5 - j12.9 |
