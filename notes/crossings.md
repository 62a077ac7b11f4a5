# Crossings of the corner ranges

Each block's shortest benches (conversion, sparam, noise, compression, powerup, stability) were run once at each crossing below, on the circuit as it stood. Every row that those benches carry was judged at every crossing against its locked bar, including the rows that the specification sets at typ alone.

The run was made with `make crossings` on 2026-12-24, and its verdict was PASS. `make crossings` writes the configuration afresh from the project's files, runs it and rewrites this file. Drawn cells were simulated from their extracted layout: core (build/gds/core.gds), bias (build/gds/bias.gds), ifbuf (build/gds/ifbuf.gds). The simulations took 21 min.

## Corners

| Corner | Process | VDD (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ss_cold_bcs | ss | 1.08 | -20 | bcs |
| ss_hot_wcs_lo | ss | 1.08 | 85 | wcs |
| ss_hot_wcs_hi | ss | 1.32 | 85 | wcs |
| ff_cold_lo | ff | 1.08 | -20 | bcs |
| tt_wcs | tt | 1.2 | 27 | wcs |
| tt_bcs | tt | 1.2 | 27 | bcs |

## Figures

| Corner | Gain (dB) | Gain, LO ±3 dB (dB) | S11 (dB) | NF (dB) | Compression (dB) | Least pair current (mA) | Drop error (%) | Phase margin (deg) |
|---|---|---|---|---|---|---|---|---|
| ss_cold_bcs | 12.95 | 12.33 | -14.04 | 8.131 | 0.6808 | 0.01186 | 1.615 | 77.91 |
| ss_hot_wcs_lo | 13.92 | 13.22 | -13.08 | 9.486 | 0.6438 | 0.04687 | 0.5186 | 80.65 |
| ss_hot_wcs_hi | 14.91 | 13.94 | -14.73 | 8.932 | 0.6436 | 0.05301 | 2.92 | 77.46 |
| ff_cold_lo | 13.16 | 12.25 | -15.59 | 7.972 | 0.7528 | 0.02439 | 2.064 | 74.08 |
| tt_wcs | 15.09 | 14.29 | -15.24 | 8.292 | 0.7532 | 0.03283 | 2.36 | 76.08 |
| tt_bcs | 13.11 | 12.39 | -14.73 | 8.44 | 0.6705 | 0.0355 | 2.639 | 75.7 |

The LO ±3 dB gain is the lower of the two LO levels. The least pair current is that of the weaker switch pair at the -20 dBm crest.

## Rows

| Row | Bar | Result |
|---|---|---|
| conversion_gain | at least 8 dB | 12.9474 dB (at least 8) at ss_cold_bcs; 6 values from 12.947 to 15.093 |
| s11 | at most -8 dB | -13.0794 dB (at most -8) at ss_hot_wcs_lo; 6 values from -15.593 to -13.079 |
| noise_figure | at most 11 dB | 9.4864 dB (at most 11) at ss_hot_wcs_lo; 6 values from 7.9717 to 9.4864 |
| compression | at most 1 dB | 0.753248 dB (at most 1) at tt_wcs; 6 values from 0.64359 to 0.75325 |
| conversion_typ | at least 8 dB | 12.9474 dB (at least 8) at ss_cold_bcs; 6 values from 12.947 to 15.093 |
| servo_stability | at least 60 deg | 74.0847 deg (at least 60) at ff_cold_lo; 6 values from 74.085 to 80.651 |
| servo_startup | at most 10 % | 2.92013 % (at most 10) at ss_hot_wcs_hi; 6 values from 0.51855 to 2.9201 |
| conversion_lo_drive | at least 8 dB | 12.2512 dB (at least 8) at ff_cold_lo lo_amp=0.424; 12 values from 12.251 to 14.501 |
| noise_figure_stretch | at most 9 dB | missed: 9.4864 dB (at most 9) at ss_hot_wcs_lo; 6 values from 7.9717 to 9.4864, 1 outside |

## Misses

- noise_figure_stretch (stretch), at most 9 dB: missed at ss_hot_wcs_lo (9.486 dB, 0.486 dB outside).
