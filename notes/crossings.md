# Crossings of the corner ranges

Each block's shortest benches (conversion, sparam, noise, compression, powerup, stability) were run once at each crossing below, on the circuit as it stood. Every row that those benches carry was judged at every crossing against its locked bar, including the rows that the specification sets at typ alone.

The run was made with `signoff run build/crossings/crossings.toml -j 3 --out build/signoff/crossings` on 2026-12-23, and its verdict was PASS. `make crossings` writes the configuration afresh from the project's files, runs it and rewrites this file. Drawn cells were simulated from their extracted layout: core (build/gds/core.gds). The simulations took 19 min.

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
| ss_cold_bcs | 10.61 | 9.829 | -24.24 | 8.734 | 0.6605 | 0.02949 | 0.9339 | 80.34 |
| ss_hot_wcs_lo | 10.42 | 9.552 | -15.93 | 10.18 | 0.5404 | 0.08019 | 0.7401 | 82.94 |
| ss_hot_wcs_hi | 11.34 | 10.49 | -16.05 | 9.648 | 0.5399 | 0.1086 | 3.012 | 80.12 |
| ff_cold_lo | 10.68 | 9.53 | -20.93 | 8.593 | 0.7013 | 0.05778 | 1.921 | 77.35 |
| tt_wcs | 11.56 | 10.53 | -15.32 | 8.958 | 0.6416 | 0.08049 | 2.296 | 79.03 |
| tt_bcs | 10.71 | 9.936 | -22.93 | 9.078 | 0.6353 | 0.07593 | 2.588 | 78.71 |

The LO ±3 dB gain is the lower of the two LO levels. The least pair current is that of the weaker switch pair at the -20 dBm crest.

## Rows

| Row | Bar | Result |
|---|---|---|
| conversion_gain | at least 8 dB | 10.4165 dB (at least 8) at ss_hot_wcs_lo; 6 values from 10.416 to 11.561 |
| s11 | at most -8 dB | -15.3225 dB (at most -8) at tt_wcs; 6 values from -24.239 to -15.322 |
| noise_figure | at most 11 dB | 10.1824 dB (at most 11) at ss_hot_wcs_lo; 6 values from 8.5925 to 10.182 |
| compression | at most 1 dB | 0.701313 dB (at most 1) at ff_cold_lo; 6 values from 0.5399 to 0.70131 |
| conversion_typ | at least 8 dB | 10.4165 dB (at least 8) at ss_hot_wcs_lo; 6 values from 10.416 to 11.561 |
| servo_stability | at least 60 deg | 77.3451 deg (at least 60) at ff_cold_lo; 6 values from 77.345 to 82.936 |
| servo_startup | at most 10 % | 3.01219 % (at most 10) at ss_hot_wcs_hi; 6 values from 0.74013 to 3.0122 |
| conversion_lo_drive | at least 8 dB | 9.52966 dB (at least 8) at ff_cold_lo lo_amp=0.424; 12 values from 9.5297 to 11.093 |
| noise_figure_stretch | at most 9 dB | missed on the schematic: 10.1824 dB (at most 9) at ss_hot_wcs_lo; 6 values from 8.5925 to 10.182, 3 outside |

Signoff noted: bias, ifbuf, inductor: simulated from the SPICE netlist, with no layout extracted.

## Misses

- noise_figure_stretch (stretch), at most 9 dB: missed at ss_hot_wcs_lo (10.18 dB, 1.18 dB outside); ss_hot_wcs_hi (9.648 dB, 0.648 dB outside); tt_bcs (9.078 dB, 0.0776 dB outside).
