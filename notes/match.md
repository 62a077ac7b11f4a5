# Input match

The input match is read from the sparam bench (benches/sparam.sp): a .sp sweep from 4.5 to 6.5 GHz in 50 MHz steps with the LO at rest, 50 ohm a port, so that the differential S11 is against 100 ohm. meas/match.py takes the mixed-mode Sdd11 from the .s2p, reads it at 5.4 GHz (linear between the two nearest points), and finds its minimum on a quadratic through the least point and its two neighbours. The differential input impedance is 100 (1 + Sdd11) / (1 - Sdd11) at 5.4 GHz.

The gate inductor Lg is 3.22 nH a side (cells/thetamix.spice). The core was simulated from its extracted netlist, with the bias network, the IF buffer and the inductors schematic. The run was made by `make match MATCH_VIEW=extracted` on 2026-12-24. When the notes were written, the cells were those of commit b1941ed.

## Results

| Corner | Sdd11 at 5.4 GHz (dB) | Minimum at (GHz) | Sdd11 at the minimum (dB) | Zin at 5.4 GHz (ohm) |
|---|---|---|---|---|
| typ | -15.65 | 5.548 | -16.49 | 73.9 - j12.2 |
| slow_hot | -13.43 | 5.462 | -13.52 | 65.2 - j5.1 |
| slow_cold | -14.28 | 5.437 | -14.32 | 67.7 - j3.0 |
| fast_cold | -17.24 | 5.638 | -21.09 | 83.8 - j19.5 |
| fast_hot | -14.55 | 5.634 | -16.41 | 73.7 - j19.5 |
