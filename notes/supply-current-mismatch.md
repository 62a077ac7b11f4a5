# Supply current over mismatch

Failure: over 30 mismatch samples at typ the first cut drew 9.42 to 11.52 mA, and 7 samples lay above the 11 mA limit (current bench, schematic, `signoff run --only spec`).

Cause: M1's gate bias came from iref itself, in a diode of 2.5 um at L = 0.13 um. Its mismatch went straight to the two 90 um transconductors, which carry 7 mA of the 10 mA, at a ratio of 36 to 1.

Fix: iref now goes into a long diode (10 um at L = 0.5 um) that feeds the pmos master. A pmos copy of 3.5 master units (350 uA) drives a replica built from two of M1's own 5 um fingers, so the ratio to M1 is 9 to 1 and the replica matches M1's finger shape. At equal VDS the replica sets 3.1 mA in M1; M1 sits at a lower VDS and takes 2.6 mA at typ. The nominal supply current is now 9.08 mA with the LO running, and the 30 samples read 8.67 to 9.57 mA, sigma 0.23 mA (schematic, `signoff sim signoff/thetamix.toml current --corner typ --samples 30`).

At the lower M1 current the other rows still hold at typ: conversion gain 11.51 dB, S11 -22.6 dB, NF estimate 8.83 dB, compression 0.66 dB (schematic, `signoff sim` of each bench at typ, with 30 fF on each t node).

On the extracted core the nominal supply current is 9.02 mA and the 30 samples read 8.75 to 9.52 mA (`signoff run signoff/thetamix.toml`, rows supply_current and supply_current_mismatch).
