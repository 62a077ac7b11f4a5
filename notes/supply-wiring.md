# Supply wiring between the core and the bias block

The servo holds the load drop (the core's vdd less the output common mode) to the drop of a ten-strip reference string carrying a tenth of the load current. Any resistance in the shared supply wiring between the string's top and the loads' top appears as an error in that drop, and moves the switch current with it. The same holds in vss for M1's gate replica against M1's source return.

The bench benches/supply_wiring.sp writes the thetamix top level out with the core on its own vdd and vss. The supply source and the bench ground sit at the bias block, with the IF buffer on that side, and the core reaches them through a resistance rwire in vdd and another in vss. Ls returns to the core's vss (M1's source return), where the bias block's sret port also goes, and Lg's RF side is unchanged. The bench runs the compression bench's two transients (-20 dBm with the switch-pair probes, then -40 dBm) and prints:

- the drop error, the load drop less the string's own drop (its top less ref), in % of the string's drop, at the operating point (t = 0), which the servo holds with the LO at rest
- the least switch-pair current at the -20 dBm crest, the smaller of the two pairs
- the compression at -20 dBm against -40 dBm

The drop across the vdd wiring and the rise of the core's vss are printed as well. A wiring resistance of 1 uohm stands for none.

The current design has the strings in the load block, on the core's vdd, and the replica's source on M1's return. The earlier design, commit bccc3af, had both strings in the bias block on the bias block's vdd and the replica's source on the bias block's vss, so its 2 ohm sits between the strings and the loads. Its run uses the same bench with the top-level lines written out from that commit's cells (meas/supply_wiring.py, before), including that commit's Lg. The make target takes those cells from the repository with git archive.

Every figure below comes from the schematic of every block (signoff sim --schematic), made by `make supply-wiring`. When the notes were written, the current design's cells were those of commit 10a812f.

## Results

| Design | Lg | Corner | rwire (ohm) | Drop error (%) | Least pair current (uA) | Compression (dB) | Gain at -40 dBm (dB) | vdd drop (mV) | vss rise (mV) |
|---|---|---|---|---|---|---|---|---|---|
| before | 3.6 nH | slow_cold | 2 | -1.86 | 22.5 | 0.81 | 12.33 | 7.8 | 7.8 |
| before | 3.6 nH | slow_cold | none | 0.44 | 23.3 | 0.82 | 12.44 | 0.0 | 0.0 |
| before | 3.6 nH | slow_hot | 2 | -3.54 | 65.2 | 0.59 | 10.13 | 8.2 | 8.2 |
| before | 3.6 nH | slow_hot | none | -0.68 | 69.5 | 0.60 | 10.25 | 0.0 | 0.0 |
| after | 3.22 nH | slow_cold | 2 | 0.62 | 19.3 | 0.86 | 13.12 | 8.9 | 9.2 |
| after | 3.22 nH | slow_cold | none | 0.48 | 18.6 | 0.85 | 13.18 | 0.0 | 0.0 |
| after | 3.22 nH | slow_hot | 2 | -0.40 | 64.0 | 0.62 | 10.86 | 9.4 | 9.6 |
| after | 3.22 nH | slow_hot | none | -0.61 | 62.4 | 0.62 | 10.91 | 0.0 | 0.0 |

## Effect of 2 ohm

The change that the 2 ohm wiring makes against none, at each corner.

| Design | Corner | Drop error (points) | Least pair current (uA) | Compression (dB) |
|---|---|---|---|---|
| before | slow_cold | -2.30 | -0.8 | -0.011 |
| before | slow_hot | -2.86 | -4.3 | -0.005 |
| after | slow_cold | 0.14 | 0.7 | 0.005 |
| after | slow_hot | 0.21 | 1.6 | 0.002 |

With the before design, 2 ohm moves the drop error by -2.30 and -2.86 points at slow_cold and slow_hot.

With the after design, 2 ohm moves the drop error by +0.14 and +0.21 points at slow_cold and slow_hot.
