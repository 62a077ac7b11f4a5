# Input match

The input match is read from the sparam bench (benches/sparam.sp): a .sp sweep from 4.5 to 6.5 GHz in 50 MHz steps with the LO at rest, 50 ohm a port, so that the differential S11 is against 100 ohm. meas/match.py takes the mixed-mode Sdd11 from the .s2p, reads it at 5.4 GHz (linear between the two nearest points), and finds its minimum on a quadratic through the least point and its two neighbours. The differential input impedance is 100 (1 + Sdd11) / (1 - Sdd11) at 5.4 GHz.

The gate inductor Lg is 3.22 nH a side (cells/thetamix.spice). The core was simulated from its extracted netlist, with the bias network, the IF buffer and the inductors schematic. The run was made by `make match MATCH_VIEW=extracted` on 2026-12-23. When the notes were written, the cells were those of commit 10a812f.

## Results

| Corner | Sdd11 at 5.4 GHz (dB) | Minimum at (GHz) | Sdd11 at the minimum (dB) | Zin at 5.4 GHz (ohm) |
|---|---|---|---|---|
| typ | -32.45 | 5.404 | -32.47 | 95.4 - j0.3 |
| slow_hot | -23.16 | 5.350 | -23.62 | 87.6 + j4.1 |
| slow_cold | -23.42 | 5.314 | -25.05 | 89.4 + j7.2 |
| fast_cold | -29.27 | 5.467 | -33.67 | 104.2 - j5.6 |
| fast_hot | -24.52 | 5.519 | -30.56 | 94.3 - j10.0 |
