# Input match

The input match is read from the sparam bench (benches/sparam.sp): a .sp sweep from 4.5 to 6.5 GHz in 50 MHz steps with the LO at rest, 50 ohm a port, so that the differential S11 is against 100 ohm. meas/match.py takes the mixed-mode Sdd11 from the .s2p, reads it at 5.4 GHz (linear between the two nearest points), and finds its minimum on a quadratic through the least point and its two neighbours. The differential input impedance is 100 (1 + Sdd11) / (1 - Sdd11) at 5.4 GHz.

The gate inductor Lg is 3.35 nH a side (cells/thetamix.spice). The core was simulated from its extracted netlist, with the bias network, the IF buffer and the inductors schematic. The run was made by `make match MATCH_VIEW=extracted` on 2026-12-23. When the notes were written, the cells were those of commit f610e62.

## Results

| Corner | Sdd11 at 5.4 GHz (dB) | Minimum at (GHz) | Sdd11 at the minimum (dB) | Zin at 5.4 GHz (ohm) |
|---|---|---|---|---|
| typ | -26.48 | 5.301 | -34.33 | 96.2 + j8.5 |
| slow_hot | -20.76 | 5.249 | -24.33 | 88.5 + j12.9 |
| slow_cold | -20.18 | 5.213 | -25.85 | 90.3 + j16.0 |
| fast_cold | -30.64 | 5.362 | -32.09 | 105.1 + j3.2 |
| fast_hot | -31.81 | 5.414 | -32.06 | 95.1 - j1.2 |
