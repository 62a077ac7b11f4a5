# Porting to 1.2 V

These simulations show how the low-noise Gilbert mixer of Ho and Saavedra was brought from 180 nm CMOS at 2 V to sg13_lv devices at 1.2 V: what the stack from vdd to vss holds at the low supply, why the bleed pair must carry most of the transconductor's current, and how Cex sets the input match and the noise. The bias density of M1 is justified by `make gmid` (notes/gmid-sizing.md).

The runs were made with `make porting` on 2026-12-23. Every run is on the schematic (`signoff sim --schematic`), because the Cex study changes the core's cells, and the core, the bias network, the IF buffer and the lumped Lg and Ls are all simulated from their netlists with the wire loads of cells/thetamix.spice. The figures are those of the schematic and can differ from the README's, which are on the extracted core. The configurations are generated under build/porting/config from signoff/thetamix.toml with the locked corners. The stack runs at typ, slow_hot, slow_cold, the bleed study at typ, slow_cold with the target shares 0, 0.25, 0.45, 0.6, 0.72, 0.85, and the Cex study at typ, slow_hot with Cex of 0, 5, 6.5, 8, 9.5, 11 um square.

## Headroom stack

The stack bench (benches/study_stack.sp) takes the operating point with the LO at rest at balance, then runs the LO from that point for 53 ns with the RF at rest. The LO figures are means over four IF periods from 40 ns, and the least margins are taken over the same window. The switch margin with the LO running is that of M3 while its gate is above M4's, which is least at the LO crest. VDSAT is the kit model's own (vdss) for the device itself.

| Quantity | typ | slow_hot | slow_cold |
|---|---|---|---|
| vdd (V) | 1.200 | 1.080 | 1.080 |
| Load drop, LO at rest (V) | 0.389 | 0.318 | 0.370 |
| Load drop, LO running (V) | 0.389 | 0.320 | 0.371 |
| out_p, LO at rest (V) | 0.811 | 0.762 | 0.710 |
| out_p, LO running (V) | 0.811 | 0.760 | 0.709 |
| Switch VDS at balance (V) | 0.423 | 0.437 | 0.423 |
| Switch VDSAT at balance (V) | 0.196 | 0.198 | 0.174 |
| Switch VDS less VDSAT at balance (mV) | 227 | 240 | 249 |
| On switch VDS less VDSAT, least with the LO running (mV) | 7 | 27 | 19 |
| t_p, LO at rest (V) | 0.388 | 0.325 | 0.287 |
| t_p, LO running (V) | 0.473 | 0.408 | 0.379 |
| M1 VDS, LO at rest (V) | 0.384 | 0.322 | 0.284 |
| M1 VDSAT, LO at rest (V) | 0.207 | 0.209 | 0.183 |
| M1 VDS less VDSAT, LO at rest (mV) | 177 | 113 | 101 |
| M1 VDS less VDSAT, mean with the LO running (mV) | 261 | 196 | 193 |
| M1 VDS less VDSAT, least with the LO running (mV) | 222 | 156 | 150 |
| s_p (mV) | 3.6 | 3.0 | 2.9 |
| Bleed VSD less VSDSAT, LO at rest (mV) | 508 | 445 | 543 |
| vbld, LO at rest (V) | 0.463 | 0.335 | 0.332 |
| vbld, LO running (V) | 0.444 | 0.313 | 0.311 |
| vlo (V) | 1.043 | 0.989 | 0.991 |
| M1 current, LO at rest (mA) | 2.62 | 2.22 | 2.11 |
| M1 current, LO running (mA) | 2.76 | 2.36 | 2.25 |
| Bleed current, LO at rest (mA) | 1.51 | 1.23 | 1.13 |
| Bleed current, LO running (mA) | 1.65 | 1.36 | 1.27 |
| Switch-pair current, LO at rest (mA) | 1.11 | 1.00 | 0.98 |
| Switch-pair current, LO running (mA) | 1.12 | 1.00 | 0.98 |
| Bleed share, LO at rest | 0.575 | 0.552 | 0.537 |
| Bleed share, LO running | 0.596 | 0.575 | 0.566 |
| Load resistance (ohm) | 349 | 319 | 380 |
| Drop of the whole M1 current in the load (V) | 0.915 | 0.709 | 0.800 |
| Drop that puts the switch at the edge of saturation, t_p held (V) | 0.616 | 0.557 | 0.620 |
| Largest switch share of M1's current at that drop | 0.673 | 0.786 | 0.775 |
| Drop drift between the windows from 20 and 40 ns (mV) | -0.3 | -5.9 | -1.6 |

At slow_cold M1 carries 2.11 mA a side with the LO at rest. Through the 380 ohm load that whole current would drop 0.80 V, against a supply of 1.08 V that must also hold M1's and the switch's VDS. The bleed pair takes 0.54 of M1's current at rest and 0.57 with the LO running, so the switches carry the rest. With the servo holding the drop, the on switch keeps 19 mV of VDS less VDSAT at the LO crest and M1 at least 150 mV. The bleed study below shows what the switches and M1 keep at other shares.

## Bleed share

This is a study of the design space only. The bleed bench (benches/study_bleed.sp) writes the top level out by hand with the servo amplifier's output parted from the bleed gates, which an ideal source (vbld) drives instead. The servo therefore holds nothing here. For each target share I_b / I_M1 the deck sweeps vbld with the LO at rest, takes the vbld that gives that share at balance (vdd for a share of zero), prints the stack at that point, and runs a -40 dBm transient with the conversion bench's drive, length and window. The figures with the LO running are means over four IF periods from 20 ns, the window of the gain. With the LO running the share falls a little below its target, because M1's current rises with t while the bleed's gate is held. At typ a -20 dBm transient follows, and compression is the -40 dBm gain less the -20 dBm gain. The shares in the sentences under each table are the target shares.

### typ

| Target share | vbld (V) | Share at rest | Share, LO running | Switch-pair current, LO running (mA) | Load drop, LO running (V) | M1 VDS less VDSAT at rest (mV) | M1 least, LO running (mV) | Switch VDS less VDSAT at balance (mV) | On switch least, LO running (mV) | Gain (dB) | Compression at -20 dBm (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.200 | 0.000 | 0.000 | 2.38 | 0.831 | 39 | 34 | -156 | -304 | 3.12 | 0.75 |
| 0.25 | 0.596 | 0.250 | 0.242 | 1.94 | 0.679 | 107 | 110 | -10 | -215 | 8.45 | 0.92 |
| 0.45 | 0.509 | 0.450 | 0.428 | 1.53 | 0.535 | 149 | 161 | 134 | -123 | 11.26 | 0.85 |
| 0.6 | 0.454 | 0.600 | 0.567 | 1.19 | 0.416 | 184 | 201 | 246 | -33 | 12.10 | 0.79 |
| 0.72 | 0.413 | 0.720 | 0.678 | 0.90 | 0.315 | 217 | 240 | 335 | 52 | 11.88 | 0.69 |
| 0.85 | 0.369 | 0.850 | 0.801 | 0.58 | 0.201 | 268 | 296 | 426 | 154 | 10.65 | 0.71 |

At balance with the LO at rest the switches are in triode at the shares 0 and 0.25, and saturated from a share of about 0.26. With the LO running the on switch is in triode at the shares 0, 0.25, 0.45 and 0.6, and saturated from a share of about 0.65. M1 at balance with the LO at rest is in saturation at every share, by at least 39 mV. With the LO running M1 is in saturation at every share, by at least 34 mV. The gain peaks at 12.10 dB at a share of 0.6. Compression is worst at a share of 0.25, with 0.92 dB.

### slow_cold

| Target share | vbld (V) | Share at rest | Share, LO running | Switch-pair current, LO running (mA) | Load drop, LO running (V) | M1 VDS less VDSAT at rest (mV) | M1 least, LO running (mV) | Switch VDS less VDSAT at balance (mV) | On switch least, LO running (mV) | Gain (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.080 | 0.000 | 0.000 | 1.98 | 0.750 | 7 | 5 | -78 | -246 | 6.17 |
| 0.25 | 0.434 | 0.250 | 0.236 | 1.62 | 0.613 | 51 | 60 | 63 | -172 | 10.19 |
| 0.45 | 0.360 | 0.450 | 0.420 | 1.27 | 0.484 | 85 | 101 | 192 | -88 | 12.03 |
| 0.6 | 0.313 | 0.600 | 0.558 | 1.00 | 0.378 | 114 | 136 | 292 | -5 | 12.44 |
| 0.72 | 0.278 | 0.720 | 0.669 | 0.76 | 0.289 | 143 | 171 | 372 | 73 | 12.05 |
| 0.85 | 0.240 | 0.850 | 0.790 | 0.49 | 0.188 | 185 | 221 | 455 | 166 | 10.85 |

At balance with the LO at rest the switches are in triode at the share 0, and saturated from a share of about 0.14. With the LO running the on switch is in triode at the shares 0, 0.25, 0.45 and 0.6, and saturated from a share of about 0.61. M1 at balance with the LO at rest is in saturation at every share, by at least 7 mV. With the LO running M1 is in saturation at every share, by at least 5 mV. The gain peaks at 12.44 dB at a share of 0.6.

## Cex sizing

Each point replaces both Cex of cells/gm.spice by a cap_cmim of the given side (none at zero), and re-tunes Lg of cells/thetamix.spice so that the differential input reactance at 5.4 GHz at typ equals that of the design (8 um with 3.6 nH). A first sparam run of each point with the design's Lg gives its reactance X, and the change of Lg a side is the difference of X over 2 omega, which is exact for a series inductor. The coil's Q stays 10, so its resistance grows with Lg. The modified cells are copies under build/porting/cells, and the existing sparam, conversion and noise benches run on them. Zero stands for the transconductor without Cex.

| Cex side (um) | Lg (nH) | X before re-tuning (ohm) | S11 typ (dB) | S11 slow_hot (dB) | NF typ (dB) | NF slow_hot (dB) | Gain typ (dB) | Gain slow_hot (dB) | RF at the pins, typ (mV) | RF-stage noise factor, typ | IF-side noise factor, typ |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 5.260 | -97.0 | -12.9 | -13.5 | 8.31 | 9.39 | 11.12 | 9.43 | 5.83 | 2.16 | 2.44 |
| 5 | 4.442 | -41.5 | -17.2 | -19.4 | 8.35 | 9.52 | 11.62 | 9.88 | 5.37 | 2.08 | 2.57 |
| 6.5 | 4.022 | -13.0 | -20.4 | -21.7 | 8.45 | 9.70 | 11.87 | 10.08 | 5.10 | 2.11 | 2.69 |
| 8 (design) | 3.600 | 15.7 | -22.1 | -19.0 | 8.63 | 9.99 | 12.12 | 10.25 | 4.80 | 2.21 | 2.88 |
| 9.5 | 3.202 | 42.7 | -19.2 | -15.3 | 8.90 | 10.38 | 12.33 | 10.36 | 4.48 | 2.42 | 3.13 |
| 11 | 2.842 | 67.1 | -15.7 | -12.5 | 9.25 | 10.87 | 12.51 | 10.41 | 4.17 | 2.73 | 3.46 |

The gain is the project's, IF voltage over the differential voltage at the RF pins, so it follows the pin voltage as well as the transconductor. The two noise factors are the noise bench's parts of the noise factor, each over the source's own noise in the signal band: the RF stage's internal noise folded to IF, and the noise that arises at IF (loads, quad, sense and buffer).

The design itself is not exactly resonant at 5.4 GHz: its differential input reactance there is 15.7 ohm at typ, and every point keeps that reactance. At typ the best S11 is -22.1 dB at 8 um and the lowest NF is 8.31 dB at 0 um, against -22.1 dB and 8.63 dB at the design's 8 um. At slow_hot the best S11 is -21.7 dB at 6.5 um and the lowest NF is 9.39 dB at 0 um, against -19.0 dB and 9.99 dB at the design's 8 um. At typ the RF stage's own noise factor is least at 5 um (2.08), while the IF-side part, referred to the input through the transconductor, grows steadily with Cex (2.44 to 3.46). The noise bench's own transient agrees with the conversion bench's gain within 0.001 dB at typ.

## Runs

| Step | Command | Exit status | Processor time (s) |
|---|---|---|---|
| stack | `signoff sim build/porting/config/stack.toml study_stack --schematic --corner typ,slow_hot,slow_cold -j 2 --out build/porting/runs/stack` | 0 | 52 |
| bleed | `signoff sim build/porting/config/bleed.toml study_bleed --schematic --corner typ,slow_cold -j 2 --out build/porting/runs/bleed --at share=0,0.25,0.45,0.6,0.72,0.85` | 0 | 206 |
| tune_cex_0 | `signoff sim build/porting/config/tune_cex_0.toml sparam --schematic --corner typ -j 2 --out build/porting/runs/tune/cex_0` | 0 | 2 |
| tune_cex_5 | `signoff sim build/porting/config/tune_cex_5.toml sparam --schematic --corner typ -j 2 --out build/porting/runs/tune/cex_5` | 0 | 1 |
| tune_cex_6.5 | `signoff sim build/porting/config/tune_cex_6.5.toml sparam --schematic --corner typ -j 2 --out build/porting/runs/tune/cex_6.5` | 0 | 1 |
| tune_cex_8 | `signoff sim build/porting/config/tune_cex_8.toml sparam --schematic --corner typ -j 2 --out build/porting/runs/tune/cex_8` | 0 | 2 |
| tune_cex_9.5 | `signoff sim build/porting/config/tune_cex_9.5.toml sparam --schematic --corner typ -j 2 --out build/porting/runs/tune/cex_9.5` | 0 | 2 |
| tune_cex_11 | `signoff sim build/porting/config/tune_cex_11.toml sparam --schematic --corner typ -j 2 --out build/porting/runs/tune/cex_11` | 0 | 1 |
| cex_0 | `signoff sim build/porting/config/cex_0.toml sparam conversion noise --schematic --corner typ,slow_hot -j 2 --out build/porting/runs/cex/cex_0` | 0 | 55 |
| cex_5 | `signoff sim build/porting/config/cex_5.toml sparam conversion noise --schematic --corner typ,slow_hot -j 2 --out build/porting/runs/cex/cex_5` | 0 | 50 |
| cex_6.5 | `signoff sim build/porting/config/cex_6.5.toml sparam conversion noise --schematic --corner typ,slow_hot -j 2 --out build/porting/runs/cex/cex_6.5` | 0 | 47 |
| cex_8 | `signoff sim build/porting/config/cex_8.toml sparam conversion noise --schematic --corner typ,slow_hot -j 2 --out build/porting/runs/cex/cex_8` | 0 | 48 |
| cex_9.5 | `signoff sim build/porting/config/cex_9.5.toml sparam conversion noise --schematic --corner typ,slow_hot -j 2 --out build/porting/runs/cex/cex_9.5` | 0 | 50 |
| cex_11 | `signoff sim build/porting/config/cex_11.toml sparam conversion noise --schematic --corner typ,slow_hot -j 2 --out build/porting/runs/cex/cex_11` | 0 | 56 |

The runs took 9.5 processor minutes in all.

## Failures and missing figures

Every run passed and every figure is present.
